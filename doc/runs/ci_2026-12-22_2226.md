# CI runs on a clean clone, 2026-12-22 22:26 and 23:15 UTC

## 1. Runs

    git clone /work/main /tmp/ci && cd /tmp/ci && HOME=/tmp/ci-home bash .ci/run     # HOME empty

Both runs used 8 cores with nothing else running on the machine. The lock check was N/A in both, because the
clone had no ../shared beside it.

| started | commit | verdict | exit | wall | core-minutes |
|---|---|---|---|---|---|
| 22:26 | 9ddda03 | baztailpll SIGNOFF FAIL, quadgen SIGNOFF PASS | 1 | 39 min | 272.5 |
| 23:15 | 2d0f75b | baztailpll SIGNOFF OPEN, quadgen SIGNOFF PASS | 0 | 45 min | 299.6 |

The first run failed. Both loop benches stopped at ss with a d_cosim time reversal at the pump's enable, so
ten rows had no value at ss (note logic-05). Every other item passed or was on the pending list. The second run
differs from the first only in the loop bench, which makes a settling run that ends in a time reversal again
with other logic output ramps. In the second run make test passed (532 tests), all three faults were caught
(the two of baztailpll in 181 s, quadgen's layout fault by drc), and `.ci/run` exited 0. Its 299.6
core-minutes are over the 240 aimed at and under the 480 ceiling. The rise from 262.7 core-minutes
(`doc/runs/ci_2026-12-22_1746.md`) comes with the repeated settling runs at ss and the larger, extracted
quadgen in the loop benches' staircases and ten cycles. The share of each was not measured.

## 2. Results of the second run

The spec check of baztailpll passed 31 of 41 items, and every miss is on the pending list: quad_err and the
rows of the noise, spur and flow benches, which are not built yet. quadgen is the extracted netlist in every
bench that holds it, and every other block is its schematic. bw, pm and lock come from the model.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| vco_fmin_filter / _fallback (GHz) | <= 3.72 | 3.511 / 3.531 | 3.473 / 3.488 | 3.546 / 3.571 |
| vco_fmax_filter / _fallback (GHz) | >= 3.91 | 4.136 / 4.126 | 4.083 / 4.075 | 4.181 / 4.167 |
| vco_overlap_filter / _fallback (% of a step) | >= 20 | 428 / 430 | 319 / 324 | 575 / 562 |
| bw_filter (MHz, both ends of the landing range) | 1.0 to 2.0 | 1.084 to 1.748 | 1.034 to 1.548 | 1.129 to 1.990 |
| bw_fallback (MHz, both ends) | 1.0 to 2.0 | 1.053 to 1.590 | 1.017 to 1.432 | 1.073 to 1.811 |
| pm_filter / _fallback (deg) | >= 55 | 61.7 / 62.0 | 62.4 / 62.8 | 60.5 / 60.2 |
| lock_filter / _fallback (us) | <= 20 | 6.94 / 6.94 | 6.94 / 7.28 | 6.94 / 7.01 |
| locked_filter / _fallback | 1 | 1 / 1 | 1 / 1 | 1 / 1 |
| lock_err_filter / _fallback (ps) | <= 25 | 18.82 / 18.93 | 18.68 / 24.41 | 16.98 / 14.67 |
| step_err_filter / _fallback (%) | <= 20 | 6.74 / 6.69 | 5.76 / 10.50 | 5.51 / 5.20 |
| count_err_filter / _fallback | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| correction_filter / _fallback (mV) | >= 0.5 | 1.043 / 4.350 | 4.219 / 6.378 | 5.553 / 6.987 |
| power_filter / _fallback (mW) | <= 50 at tt | 17.14 / 17.24 | | |
| quad_err (deg, 20 mismatch samples, extracted quadgen) | <= 2 at ss | | **2.63** (pending, 4 of 20 outside) | |
| duty_min / duty_max (%, 20 samples, extracted quadgen) | 48 to 52 at ss | | 48.21 / 49.04 | |
| logic_failures, logic_calfail, logic_reset_x | 0, 1, 0 | 0, 1, 0 (once) | | |

Power at tt rose from 11.77 mW (`doc/runs/ci_2026-12-22_1609.md`) with the resized quadgen, which draws 7.5 mW
at tt alone (`doc/runs/quadgen_layout.md`). Both settling runs at ss ended in a time reversal with 200 ps ramps
and ran through with 300 ps.

## 3. Bench costs of the second run

Each bench's cost as its command log printed it (vco: bench_core_s, model: model_core_s, loop benches: the cost
of all runs). The quad and logic benches print no cost of their own.

| bench | tt core-min | ss core-min | ff core-min |
|---|---|---|---|
| vco | 9.7 | 9.5 | 10.1 |
| loop_filter | 25.9 | 31.5 | 30.5 |
| loop_fallback | 29.0 | 34.0 | 30.9 |
| model | 8.3 | 8.2 | 8.4 |

The ss loop costs include the settling runs that ended in a time reversal with 200 ps ramps.
