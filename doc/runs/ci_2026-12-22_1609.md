# CI run on a clean clone, 2026-12-22 16:09 UTC

## 1. Run

    git clone /work/main /tmp/ci && cd /tmp/ci && HOME=/tmp/ci-home bash .ci/run     # HOME empty

The run used commit 81a0f93 and ran from 16:09 to 16:54 UTC on 8 cores. A crossing run of the pump-side
benches with two ngspice processes shared the machine for the whole run. Later commits change only documents,
run records and plots. make test passed (532 tests). The signoff run ended SIGNOFF OPEN (exit 0) and `.ci/run`
exited 0 after 45 minutes of wall time and 259.3 core-minutes, over the 240 aimed at and under the 480 ceiling.
The lock check was N/A because the clone had no ../shared beside it.

## 2. Results

The spec check passed 30 of 41 items, and both faults were caught (271 s). Every miss is on the pending list:
quad_err 7.02 deg and duty_max 52.66 % (quadgen as first sized), and the rows of the noise, spur and flow
benches, which are not built yet. The figures of every corner are listed below, as each bench printed them.
All are schematic figures, and bw, pm and lock come from the model.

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
| lock_err_filter / _fallback (ps) | <= 25 | 18.40 / 16.56 | 19.04 / 22.73 | 19.74 / 18.91 |
| step_err_filter / _fallback (%) | <= 20 | 7.11 / 5.80 | 4.73 / 9.61 | 5.35 / 5.46 |
| count_err_filter / _fallback | 0 | 0 / 0 | 0 / 0 | 0 / 0 |
| correction_filter / _fallback (mV) | >= 0.5 | 0.829 / 4.207 | 4.029 / 6.246 | 5.606 / 6.911 |
| power_filter / _fallback (mW) | <= 50 at tt | 11.77 / 11.95 | (9.93 / 10.14) | (13.54 / 13.81) |
| quad_err (deg, 20 mismatch samples) | <= 2 at ss | | **7.02** (pending) | |
| duty_min / duty_max (%, 20 samples) | 48 to 52 at ss | | 48.81 / **52.66** (pending) | |
| logic_failures, logic_calfail, logic_reset_x | 0, 1, 0 | 0, 1, 0 (once) | | |

The loop benches landed in band 2 / 4 at tt, 1 / 3 at ss and 2 / 5 at ff (filter / fallback), with VTUNE
settling between 0.514 and 0.636 V. The settling run at ss in fallback mode reached its cap of 4 us after the
pump was enabled without holding within 20 ps, and its last microsecond gave the 22.73 ps above. Every other
settling run stopped once its error had held within 20 ps for a microsecond.

## 3. Bench times

Each bench's own cost is given below, as its command log printed it under signoff, with every bench and corner
running side by side on 8 cores beside the crossing run. The quad bench runs 20 samples at ss alone, and
signoff printed no per-sample cost for it. The wall times of the vco and quad benches are read from the modification times of
each run folder's command files (`command.log.cmd` written at the start, `command.log` at the end).

| bench | tt core-min | ss core-min | ff core-min | wall (min, a corner) | budget (core-min a corner) |
|---|---|---|---|---|---|
| vco | 10.2 | 10.1 | 10.8 | 10.8 to 11.3 | 10 |
| quad (20 samples at ss) | | not printed | | 0.9 to 1.3 a sample, 20.4 in all | 12 in all |
| loop_filter | 25.6 | 28.5 | 27.3 | 19 to 23 (settling run) | 12 |
| loop_fallback | 27.9 | 30.8 | 27.7 | 19 to 25 (settling run) | 12 |
| model | 8.7 | 8.8 | 8.9 | 10.4 to 10.7 | 8 |
| logic (once) | 0.7 | | | 1.0 | 2 |

The benches above add up to 226 core-minutes. The remaining 33 core-minutes are the quad bench's 20 samples,
make test, the two faults and signoff itself. The loop benches cost 168 core-minutes against 197 in the run of
09:44 UTC (`doc/runs/ci_2026-12-22.md`), because the settling run no longer waits 1 us in BIAS.
