# CI run on a clean clone, 2026-12-24 01:14 UTC

## 1. Run

    git clone /work/main /tmp/ci && cd /tmp/ci && HOME=/tmp/ci-home bash .ci/run     # HOME empty

The run used 8 cores at commit e8ede25: the design of the run of 2026-12-23 22:18 UTC
(`doc/runs/ci_2026-12-23_2218.md`) with the bias block's 0.6 pF on vn (note bias-05) and the noise model that
reads each sampled node through the band of the stage it drives (note noise-03). Three `top_op.py` operating
points at ss_cold and, from 01:58 UTC, two loop bench runs at ss_cold (one ngspice each) ran beside it, so its
wall time is longer than the machine alone would give. The lock check was N/A, because the clone had no
../shared beside it.

| started | commit | verdict | exit | wall | core-minutes |
|---|---|---|---|---|---|
| 01:14 | e8ede25 | baztailpll SIGNOFF PASS, quadgen SIGNOFF PASS | 0 | 68 min | 427.0 |

make test passed (802 tests), `make div2-layout` drew and extracted quadgen, the spec check of baztailpll passed
41 of 41 items in 3200 s, and its three faults were caught in 735 s. quadgen's configuration passed drc, lvs,
pex, its two spec items and its layout fault. The 427.0 core-minutes are the user and system time of every child
of `.ci/run` (bash's `times`), and do not include the runs beside it. They are over the 240 aimed at and under
the 480 ceiling.

The landing's own CI run on commit 94f94d3, the last of 2026-12-23, failed after 3934 s (65 minutes, 402.6
core-minutes): 39 of 41 items, rj_filter and rj_fallback without a value at ss, where the noise bench stopped on
segment fo_f1 (note noise-03). The run above is the first on the mend.

## 2. Results

The rows, each at its worst figure a corner with its margin, are in the README's section 3 and in
`doc/datasheet.md` section 7, both written by `doc/datasheet.py` from this run's values files. Every row is
met; the stretch row pn_gain, which gates nothing, is missed at every corner (-3.527 dB at tt, -2.774 at ss,
-2.666 at ff) and is on the pending list under the project's own key. The rows that gave no value in the run of
22:18 UTC are listed below.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| rj_filter (ps rms, model estimate) | 0.5362 | 0.7479 | 0.3924 | 1.5 |
| rj_fallback (ps rms, model estimate) | 0.5172 | 0.7333 | 0.3807 | 2.0 |
| lock_err_filter / _fallback (ps) | 19.10 / 16.97 | 17.77 / 19.89 | 17.89 / 15.39 | 25 |
| correction_filter / _fallback (mV) | 1.169 / 3.659 | 4.712 / 5.999 | 5.590 / 6.547 | at least 0.5 |
| step_err_filter / _fallback (%) | 7.02 / 5.72 | 5.52 / 10.67 | 5.39 / 5.83 | 20 |

The faults were caught as follows.

| fault | configuration | caught by |
|---|---|---|
| logic-vwin-counter-short | baztailpll | logic_failures: 15 at tt |
| lf_r3_decimal | baztailpll | pm_filter: 35.21 deg at ff |
| cp_sink_leg_decimal | baztailpll | ref_spur: -31.77 dBc at tt |
| quadgen_load_spacing | quadgen | drc |

## 3. Bench costs

Each bench's cost as its command log printed it (vco: bench_core_s, model: model_core_s, noise: noise_core_s,
spur: spur_core_s, flow: flow_core_s, loop benches: the cost of all runs, logic: child CPU). The quad bench
prints no cost of its own.

| bench | tt core-min | ss core-min | ff core-min |
|---|---|---|---|
| vco | 10.4 | 10.1 | 10.8 |
| model | 9.2 | 9.0 | 9.5 |
| noise | 21.4 | 21.0 | 21.2 |
| spur | 4.6 | 4.4 | 5.0 |
| loop_filter | 27.2 | 28.6 | 30.7 |
| loop_fallback | 28.9 | 31.2 | 30.5 |
| flow (once) | 3.8 | | |
| logic (once) | 1.0 | | |

These add up to 318.5 core-minutes. The remaining 108.5 are the quad bench's 20 samples at ss, the faults'
runs, quadgen's configuration, make test and the layout, whose shares were not measured one by one. The same
benches printed less in the run of 2026-12-23 14:06 UTC (vco 8.6 to 9.3, noise 17.0 to 17.8). This run shared
the machine with the runs of section 1; what part of the rise they caused was not measured.

The next run, at 02:24 UTC on commit 48e4f34 with the bias block's nodeset in the pll_top decks, is
`doc/runs/ci_2026-12-24_0224.md`.
