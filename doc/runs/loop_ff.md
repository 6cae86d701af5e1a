# Loop benches at ff

## 1. Runs

Both loop benches were run stand-alone at ff (1.26 V, -40 C, bcs passives) on 2026-12-22, on a machine shared
with other worktrees (load average 5 to 7 on 8 cores). Every pll_top deck carries the solver aid of
`doc/notes/loop-05-ff-operating-point.md`.

    CORNER=ff BENCH_WORKERS=1 python3 benches/loop.py --tail filter --n 31 --plot doc/plots/lock_ff_filter.png
    CORNER=ff BENCH_WORKERS=2 python3 benches/loop.py --tail fallback --n 30 --plot doc/plots/lock_ff_fallback.png

The filter run used commit b7c295a (06:51 to 07:16 UTC). The fallback run used commit d42c2c1 (07:36 to 07:53
UTC). Two earlier fallback runs at ff stopped in the staircase. In the first, the last FB edge had no VCO
edge after it (fixed in e52d110). In the second, that edge was then left out and one FB period was left to
count (fixed in d42c2c1, which runs the staircase 0.6 ns past its last window). Both runs printed every figure and exited with status 0. Every figure is a
schematic figure.

## 2. Figures

The figures as printed are listed below, measured as at tt (`doc/runs/loop_tt.md`).

| figure | filter, N = 31 | fallback, N = 30 | limit |
|---|---|---|---|
| f(VMID) on the VCO alone (GHz) | band 1: 3.9216, band 2: 3.8732 | band 5: 3.7516, band 6: 3.7125 | |
| f(VMID) of the placed band on pll_top (GHz) | 3.87940 at 0.6295 V | 3.75297 at 0.6303 V | |
| band_shift | 0 | 0 | |
| landing_band | 2 | 5 | |
| c_vtune_vco_pf, c_vtune_total_pf at 0.63 V | 1.6752, 2.2220 | 1.6751, 2.2219 | |
| r3_ohm | 3141.2 | 3141.2 | |
| FBC ahead of FB, FBC high (VCO cycles) | 12.78, 7.94 | 12.81, 7.93 | |
| vtune_lock_v | 0.6191 | 0.6217 | |
| kvco_lock_mhz_per_v | 395.90 | 355.67 | |
| divider_ratio | 31 | 30 | |
| lock flag up after the pump was enabled (us) | 2.056 | 2.056 | |
| locked | 1 | 1 | 1 min |
| settle_us | 1.520 | 1.464 | |
| settling run stopped after the pump was enabled (us) | 2.60 | 2.50 | |
| lock_err_ps | 22.13 | 23.20 | 25 |
| edge error at the end of the settling run (ps) | -15.9 | -16.3 | |
| vtune_settled_v | 0.6193 | 0.6220 | |
| ten cycles: VTUNE at the first compared edge (V), FB late (ps) | 0.6205, 91.4 | 0.6222, 97.9 | |
| count_err | 0 | 0 | 0 |
| correction_mv | 6.389 | 7.743 | 0.5 min |
| power_mw (not a row at ff) | 13.472 | 13.743 | |
| step_err_pct | **23.74** | **23.00** | 20 |

The lock transients are `doc/plots/lock_ff_filter.png` and `doc/plots/lock_ff_fallback.png`. As at tt, the
simulation undershoots further than the model after release (to -494 ps in filter mode and -467 ps in fallback
mode), and step_err is set there.

## 3. Cost

Each run kind's core-seconds come from its own ngspice processes.

| run kind | filter: core-s | fallback: core-s |
|---|---|---|
| band placement (2 bands, VCO alone) | 47 | 20 |
| whole-chip operating point | 12 | 16 |
| VTUNE load by .ac (9 points) | 56 | 65 |
| staircase on pll_top (40 to 41 ns) | 118 | 162 |
| settling run (from reset, 3649 and 3549 ns) | 719 | 769 |
| ten cycles on pll_top (104 ns) | 336 | 375 |
| block figures (pump, VFORCE, filter) | 181 | 161 |
| all | 1468 (24.5 core-min) | 1568 (26.1 core-min) |
| wall time | 24.8 min (one worker) | 17.1 min (two workers) |

## 4. Rerun with the trimmed pump and the filter started at VMID

Both benches were run again at ff at commit becb305 on 2026-12-22 from 15:49 UTC, with the pump trimmed at
L = 0.35 um (note cpfix-05), the filter started at VMID, a BIAS wait of 16 cycles, C1 passed to the model at
release (note model-04), and the settling run stopped once the error had held within 20 ps for a microsecond
with the lock flag up. Both exited with status 0.

    CORNER=ff BENCH_WORKERS=3 python3 benches/loop.py --tail filter --n 31 --plot doc/plots/lock_ff_filter.png
    CORNER=ff BENCH_WORKERS=3 python3 benches/loop.py --tail fallback --n 30 --plot doc/plots/lock_ff_fallback.png

The figures that changed are listed below. The band placement, staircase and VTUNE load read as in section 2.

| figure | filter, N = 31 | fallback, N = 30 | limit |
|---|---|---|---|
| settle_us | 1.288 | 1.288 | |
| settling run stopped after the pump was enabled (us) | 2.37 | 2.37 | |
| locked | 1 | 1 | 1 min |
| lock_err_ps | 19.74 | 18.91 | 25 |
| edge error at the end of the settling run (ps) | -8.5 | -8.3 | |
| count_err | 0 | 0 | 0 |
| correction_mv | 5.606 | 6.911 | 0.5 min |
| power_mw (not a row at ff) | 13.539 | 13.811 | |
| step_err_pct | 5.35 | 5.46 | 20 |
| core-minutes (settling run, core-s) | 26.4 (702) | 26.3 (692) | |

The step response now agrees with the model within 5.5 % in both modes, against 23 to 24 % before C1 was passed
at release. The lock transients are `doc/plots/lock_ff_filter.png` and `doc/plots/lock_ff_fallback.png`.
