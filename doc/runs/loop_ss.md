# Loop benches at ss

## 1. Runs

Both loop benches and the one-band-off run of design review R17 were run stand-alone at ss (1.14 V, 105 C, wcs
passives) on 2026-12-22, with the pump of spice/cp.sp before its rework for the static offset. Every figure is a
schematic figure.

    CORNER=ss BENCH_WORKERS=1 python3 benches/loop.py --tail filter --n 31 --plot doc/plots/lock_ss_filter.png
    CORNER=ss BENCH_WORKERS=2 python3 benches/loop.py --tail fallback --n 30 --plot doc/plots/lock_ss_fallback.png
    CORNER=ss BENCH_WORKERS=1 python3 benches/loop.py --tail filter --n 31 --band-offset 1 --plot doc/plots/lock_r17_ss_filter.png

The filter run used commit b7c295a (07:17 to 07:46 UTC), the other two commit d42c2c1 (from 07:51 and 07:56
UTC). Each printed every figure and exited with status 0.

## 2. Figures

The figures as printed are listed below. The third column presets the band one code above pll_top's nearest.

| figure | filter, N = 31 | fallback, N = 30 | filter, band +1 (R17) | limit |
|---|---|---|---|---|
| band_shift | 0 | 0 | 0 | |
| landing_band | 1 | 3 | 2 | |
| vtune_lock_v | 0.5463 | 0.5140 | 0.6768 | |
| locked | 1 | 1 | 1 | 1 min |
| settle_us | 2.944 | 2.920 | never (cap of 4 us) | |
| lock_err_ps | 22.96 | 22.82 | **43.52** | 25 |
| count_err | 0 | 0 | 0 | 0 |
| correction_mv | 4.576 | 6.241 | 4.859 | 0.5 min |
| step_err_pct | **191.72** | **183.47** | **176.84** | 20 |
| core-minutes | 29.0 | 26.5 | 27.6 | |
| wall minutes | 29.1 (one worker) | 18.8 (two workers) | 27.8 (one worker) | |

In filter mode the settling run undershoots to -2.27 ns 0.26 us after the pump is enabled, against -0.40 ns in
the model, and step_err is set there. The cause was not investigated. With the band one code off, the loop
locks near the top of the landing range and never comes within 25 ps in 4 us, as R17 predicted.
