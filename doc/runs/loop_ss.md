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

## 3. Rerun with the trimmed pump and the filter started at VMID

Both benches were run again at ss on 2026-12-22 with the make-before-break pump and its down-side trim at
L = 0.35 um (note cpfix-05), the filter started at VMID, a BIAS wait of 16 cycles and C1 passed to the model at
release (note model-04). The filter run used the netlists and bench of commit 3d68c44 (15:22 UTC, from the working
tree that became that commit, which differed in one comment of spice/cp.sp). The fallback run used commit def989a
(15:38 UTC), which ramps the logic's outputs over 200 ps after a d_cosim time reversal ended its first attempt
at the pump's enable (note logic-04). At both commits the settling run stopped once the error had held within
25 ps for a microsecond with the lock flag up. Both exited with status 0.

    CORNER=ss BENCH_WORKERS=3 python3 benches/loop.py --tail filter --n 31 --plot doc/plots/lock_ss_filter.png
    CORNER=ss BENCH_WORKERS=3 python3 benches/loop.py --tail fallback --n 30 --plot doc/plots/lock_ss_fallback.png

The figures as printed are listed below. The edge error at the end comes from `settle_errors_<mode>.txt` of the
run folder.

| figure | filter, N = 31 | fallback, N = 30 | limit |
|---|---|---|---|
| landing_band | 1 | 3 | |
| vtune_lock_v | 0.5463 | 0.5140 | |
| kvco_lock_mhz_per_v | 427.60 | 364.84 | |
| lock flag up after the pump was enabled (us) | 2.056 | 2.056 | |
| locked | 1 | 1 | 1 min |
| settle_us | 2.048 | 2.768 | |
| settling run stopped after the pump was enabled (us) | 3.07 | 3.87 | |
| lock_err_ps | 24.38 | 23.69 | 25 |
| edge error at the end of the settling run (ps) | -9.5 | -18.0 | |
| count_err | 0 | 0 | 0 |
| correction_mv | 4.029 | 6.246 | 0.5 min |
| power_mw (not a row at ss) | 9.933 | 10.139 | |
| step_err_pct | 4.75 | 9.61 | 20 |
| core-minutes (settling run, core-s) | 23.8 (712) | 29.2 (1005) | |

Both modes now meet every row at ss. The largest error of the judged microsecond falls at its start, on the
slow end of the settling, so the bench now stops only once the error has held within 20 ps (commit becb305).
The lock transients are `doc/plots/lock_ss_filter.png` and `doc/plots/lock_ss_fallback.png`.

## 4. Fallback with the solver aid, KLU and the trim at L = 0.17 um

lock_err_fallback read 24.43 ps at ss in the CI run of 2026-12-23 14:06 UTC. The fallback bench was run again at
ss with the solver aid (commit 791d537) and then with KLU and the DNB copy's trim XMDD4P at L = 0.17 um (commit
cef84de, note cpfix-06). The commands, figures and the pump's offsets are in `doc/runs/lock_err_ss_attempts.md`.
The second run read lock_err 19.02 ps, count_err 0, correction 6.090 mV and step_err 10.01 %. The filter bench
was not run at ss with the new trim.
