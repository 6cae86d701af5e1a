# CI run on a clean clone, 2026-12-23 14:06 UTC

## 1. Run

    git clone /work/main /tmp/ci && cd /tmp/ci && HOME=/tmp/ci-home bash .ci/run     # HOME empty

The run used 8 cores at commit e46e0a8, the first with quadgen's preamplifier converters drawn (netlist a49be4a,
layout 0927fb9). The whole-transistor settling run (`make loop FULL=1`, one ngspice) ran beside it on a ninth
process, and its time is not in the figures below. The lock check was N/A, because the clone had no ../shared
beside it.

| started | commit | verdict | exit | wall | core-minutes |
|---|---|---|---|---|---|
| 14:06 | e46e0a8 | baztailpll SIGNOFF PASS, quadgen SIGNOFF PASS | 0 | 66 min | 399.2 |

make test passed (771 tests), `make div2-layout` drew and extracted quadgen, the spec check of baztailpll passed
41 of 41 items in 3124 s, and its three faults were caught in 687 s. quadgen's configuration passed drc, lvs,
pex, its spec items and its layout fault. The 399.2 core-minutes are the user and system time of every child of
`.ci/run` (bash's `times`). They are over the 240 aimed at and under the 480 ceiling.

## 2. Results

The rows, each at its worst figure a corner with its margin, are in the README's section 3 and in
`doc/datasheet.md` section 7, both written by `doc/datasheet.py` from this run's values files. Every row is
met. quad_err, missed in the runs before, is 1.4789 deg at ss (sample 15), duty_min 48.7476 % and duty_max
49.1245 %, the same figures as `doc/runs/quad_extracted_ss.md`. The stretch row pn_gain, which gates nothing, is
missed at every corner (-3.527 dB at tt, -2.774 at ss, -2.666 at ff) and is on the pending list under the
project's own key. The rows that moved against the run of 06:36 UTC (`doc/runs/ci_2026-12-23.md`) are listed
below.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| rj_filter (ps rms, model estimate) | 0.542 | 0.775 | 0.400 | 1.5 |
| rj_fallback (ps rms, model estimate) | 0.523 | 0.760 | 0.389 | 2.0 |
| lock_err_filter / _fallback (ps) | 19.63 / 18.28 | 18.67 / 24.43 | 16.83 / 15.40 | 25 |
| power_filter / _fallback (mW) | 21.01 / 21.11 | | | 50 at tt |
| div2_quad_err, quadgen alone (deg) | 0.1284 | 0.1514 | 0.0919 | 2 |

The power rose by 3.9 mW with quadgen's preamplifiers and output inverters.

The faults were caught as follows.

| fault | configuration | caught by |
|---|---|---|
| logic-vwin-counter-short | baztailpll | logic_failures |
| lf_r3_decimal | baztailpll | pm_filter |
| cp_sink_leg_decimal | baztailpll | ref_spur |
| quadgen_load_spacing | quadgen | drc |

## 3. Bench costs

Each bench's cost as its command log printed it (vco: bench_core_s, model: model_core_s, noise: noise_core_s,
spur: spur_core_s, flow: flow_core_s, loop benches: the cost of all runs, logic: child CPU). The quad bench
prints no cost of its own.

| bench | tt core-min | ss core-min | ff core-min |
|---|---|---|---|
| vco | 8.9 | 8.6 | 9.3 |
| model | 7.8 | 7.7 | 7.9 |
| noise | 17.8 | 17.5 | 17.0 |
| spur | 3.6 | 3.5 | 3.8 |
| loop_filter | 27.1 | 31.5 | 30.0 |
| loop_fallback | 29.7 | 33.0 | 30.6 |
| flow (once) | 6.8 | | |
| logic (once) | 0.5 | | |

These add up to 302.5 core-minutes. The remaining 96.7 are the quad bench's 20 samples at ss, the faults' runs,
quadgen's configuration, make test and the layout, whose shares were not measured one by one. The quad bench
alone took 43 core-minutes in its `signoff sim` run on the same extraction (`doc/runs/quad_extracted_ss.md`),
whose netlist holds 392 one-finger instances. The former quadgen's share was not measured.
