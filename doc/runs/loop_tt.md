# Loop benches at tt

## 1. Runs

Both loop benches were run under sign-off at tt (1.2 V, 25 C) from commit b7c295a on 2026-12-22, the filter
bench from 06:34 to 06:50 UTC with three workers and the fallback bench from 06:51 to 07:07 UTC with two workers
(`BENCH_WORKERS=2`) beside a stand-alone ff run. The machine was shared with other worktrees (load average 4 to
7 on 8 cores).

    signoff sim signoff/baztailpll.toml loop_filter --corner tt
    BENCH_WORKERS=2 signoff sim signoff/baztailpll.toml loop_fallback --corner tt

Each bench printed every figure and exited with status 0. Each `signoff sim` exited with status 1, because the
row step_err is missed in both modes. Every figure is a schematic figure. The runs under sign-off write no plot,
so `doc/plots/lock_tt_filter.png` and `lock_tt_fallback.png` still show the runs of commit 17a2e8a, before the
settling run carried the logic.

## 2. Figures

The figures as printed are listed below. Band placement is done on the VCO alone (`measure_fv` of
benches/vco.py, VTUNE behind the filter's R3 and C3), and the band is then checked on pll_top. The settling run
is the transistor bias, pfd, cp and lf with pll_ctrl by d_cosim, and the VCO and dividers as a phase
accumulator fitted on pll_top. The ten cycles are pll_top alone.

| figure | filter, N = 31 | fallback, N = 30 | limit |
|---|---|---|---|
| f(VMID) on the VCO alone (GHz) | band 1: 3.9073, band 2: 3.8532 | band 4: 3.7587, band 5: 3.7150 | |
| f(VMID) of the placed band on pll_top (GHz) | 3.85865 at 0.5997 V | 3.76051 at 0.6002 V | |
| band_shift (pll_top's nearest less the placed band) | 0 | 0 | |
| landing_band | 2 | 4 | |
| c_vtune_vco_pf, c_vtune_total_pf at 0.60 V | 1.5548, 2.1576 | 1.5547, 2.1576 | |
| r3_ohm | 3510.1 | 3510.1 | |
| staircase points | 3 | 3 | |
| FBC ahead of FB, FBC high (VCO cycles) | 12.31, 7.91 | 12.33, 7.90 | |
| vtune_lock_v | 0.6357 | 0.5723 | |
| kvco_lock_mhz_per_v | 480.63 | 367.31 | |
| divider_ratio | 31 | 30 | |
| pump enabled by pll_ctrl after reset (us) | 1.048 | 1.048 | |
| lock flag up after the pump was enabled (us) | 2.056 | 2.056 | |
| locked | 1 | 1 | 1 min |
| settle_us (every edge within 25 ps from then on) | 1.784 | 1.976 | |
| settling run stopped after the pump was enabled (us) | 2.80 | 3.00 | |
| lock_err_ps | 24.73 | 23.79 | 25 |
| edge error at the end of the settling run (ps) | -19.4 | -13.0 | |
| vtune_settled_v | 0.6358 | 0.5723 | |
| ten cycles: VTUNE at the first compared edge (V) | 0.6370 | 0.5730 | |
| ten cycles: FB late at the first compared edge (ps) | 86.3 | 93.3 | |
| count_err | 0 | 0 | 0 |
| correction_mv | 2.399 | 4.939 | 0.5 min |
| power_mw | 11.708 | 11.895 | 50 |
| step_err_pct | **37.93** | **40.78** | 20 |

The settling run stops once the edge error has held within 25 ps for 1 us and the lock flag has been up for
0.1 us, so lock_err is the error at the start of that microsecond. The loop is still creeping towards its
static offset there, which reads -19.4 ps (filter) and -13.0 ps (fallback) at the end of the run.

The model (`model/lock.py`, step_response with the block figures of the same run) settles without the
simulation's undershoot. In filter mode the simulation crosses zero 0.19 us after release and reaches -164 ps,
while the model is still 337 ps late at that time. The largest difference is 379 ps, 38 % of the 1 ns step, at
0.22 us after release.

## 3. Cost

Each run kind's core-seconds come from its own ngspice processes.

| run kind | filter: simulated | filter: core-s | fallback: simulated | fallback: core-s |
|---|---|---|---|---|
| band placement (2 bands, VCO alone) | 88 ns | 56 | 32 ns | 20 |
| whole-chip operating point | | 18 | | 11 |
| VTUNE load by .ac (9 points) | | 25 | | 23 |
| staircase on pll_top | 40 ns | 110 | 40 ns | 113 |
| settling run (from reset) | 3849 ns | 757 | 4049 ns | 755 |
| ten cycles on pll_top | 104 ns | 306 | 105 ns | 303 |
| block figures (pump, VFORCE, filter) | | 163 | | 145 |
| all | | 1435 (23.9 core-min) | | 1369 (22.8 core-min) |
| wall time | | 16.0 min | | 15.5 min |

## 4. Rerun with the trimmed pump and the filter started at VMID

Both benches were run again at tt at commit 4c4b629 on 2026-12-22 from 16:59 UTC, with the pump trimmed at
L = 0.35 um (note cpfix-05), the filter started at VMID, a BIAS wait of 16 cycles, C1 passed to the model at
release (note model-04), and the settling run stopped once the error had held within 20 ps for a microsecond
with the lock flag up. Both exited with status 0 and printed the same figures as the CI run of 16:09 UTC
(`doc/runs/ci_2026-12-22_1609.md`, commit 81a0f93, whose circuits and benches are the same).

    CORNER=tt BENCH_WORKERS=3 python3 benches/loop.py --tail filter --n 31 --plot doc/plots/lock_tt_filter.png
    CORNER=tt BENCH_WORKERS=3 python3 benches/loop.py --tail fallback --n 30 --plot doc/plots/lock_tt_fallback.png

The figures are listed below.

| figure | filter, N = 31 | fallback, N = 30 | limit |
|---|---|---|---|
| landing_band | 2 | 4 | |
| vtune_lock_v | 0.6357 | 0.5723 | |
| kvco_lock_mhz_per_v | 480.58 | 367.30 | |
| settle_us | 1.248 | 1.672 | |
| settling run stopped after the pump was enabled (us) | 2.37 | 2.87 | |
| locked | 1 | 1 | 1 min |
| lock_err_ps | 18.40 | 16.56 | 25 |
| edge error at the end of the settling run (ps) | +4.8 | -7.4 | |
| count_err | 0 | 0 | 0 |
| correction_mv | 0.829 | 4.207 | 0.5 min |
| power_mw | 11.766 | 11.954 | 50 |
| step_err_pct | 7.11 | 5.80 | 20 |
| core-minutes | 26.3 | 28.5 | |
| wall minutes (three workers) | 15.7 | 18.5 | |

The lock transients are `doc/plots/lock_tt_filter.png` and `doc/plots/lock_tt_fallback.png`.

## 5. Rerun with the solver aid and KLU

The filter bench was run again at tt on 2026-12-23 from 20:21 UTC with the solver aid in every deck of the bench
(commit 791d537) and KLU in its transient decks (commit 4ca181a, whose code the run used). It ran with one
worker beside other benches on the shared machine and exited with status 0.

    SIGNOFF_DIR=/tmp/runs/loop/tt_filter_klu CORNER=tt BENCH_WORKERS=1 python3 benches/loop.py --tail filter --n 31

The figures are compared below with the CI run of 14:06 UTC (`doc/runs/ci_2026-12-23_1406.md`, commit
e46e0a8, no aid in the pump figures or the settling run, default solver). Every figure is a schematic figure,
except that the CI run simulated quadgen's extracted netlist and this run its schematic.

| figure | CI, 14:06 UTC | aid and KLU | limit |
|---|---|---|---|
| locked | 1 | 1 | 1 min |
| lock_err_ps | 19.63 | 19.56 | 25 |
| step_err_pct | 6.78 | 6.90 | 20 |
| count_err | 0 | 0 | 0 |
| correction_mv | 1.027 | 0.950 | 0.5 min |
| core-minutes | 27.1 | 25.3 | |

lock_err moved by 0.07 ps and step_err by 0.12 % of the step, and every row keeps its judgement. The correction
fell by 0.08 mV. No run separates the shares of the aid, KLU and quadgen's netlist in that change. The run stopped 2.27 us after the pump was enabled with settle_us
1.144, vtune_lock_v 0.6323 and kvco_lock_mhz_per_v 477.43. Its costs by part are in note loop-07.
