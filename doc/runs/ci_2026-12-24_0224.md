# CI run on a clean clone, 2026-12-24 02:24 UTC

## 1. Run

    git clone /work/main /tmp/ci2 && cd /tmp/ci2 && HOME=/tmp/ci2-home bash .ci/run     # HOME empty

The run used 8 cores at commit 48e4f34: the design of the run of 01:14 UTC (`doc/runs/ci_2026-12-24_0114.md`)
with every pll_top deck that sets no nodes of its own started from the bias block's own operating point as a
`.nodeset` (commit 31819e9, note loop-14). In the loop benches that is the whole-chip operating point, which
every later deck takes its nodes from. No other simulation ran beside it. The lock check was N/A, because the
clone had no ../shared beside it.

| started | commit | verdict | exit | wall | core-minutes |
|---|---|---|---|---|---|
| 02:24 | 48e4f34 | baztailpll SIGNOFF PASS, quadgen SIGNOFF PASS | 0 | 66 min | 421.6 |

make test passed (805 tests), `make div2-layout` drew and extracted quadgen, the spec check of baztailpll passed
41 of 41 items in 2995 s, and its three faults were caught in 751 s. quadgen's configuration passed drc, lvs,
pex, its two spec items and its layout fault. The 421.6 core-minutes are the user and system time of every child
of `.ci/run` (bash's `times`). They are over the 240 aimed at and under the 480 ceiling.

## 2. Results

The rows, each at its worst figure a corner with its margin, are in the README's section 3 and in
`doc/datasheet.md` section 7, both written by `doc/datasheet.py` from this run's values files. Every row is
met; the stretch row pn_gain, which gates nothing, is missed at every corner (-3.527 dB at tt, -2.774 at ss,
-2.666 at ff) and is on the pending list under the project's own key. Against the run of 01:14 UTC only the loop
benches' figures at ss and ff moved, because their whole-chip point now starts from the bias block's point; at tt
every figure is the same.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| lock_err_filter (ps) | 19.10 (19.10) | 17.50 (17.77) | 18.01 (17.89) | 25 |
| lock_err_fallback (ps) | 16.97 (16.97) | 19.62 (19.89) | 15.35 (15.39) | 25 |
| correction_filter / _fallback, ff (mV) | | | 5.568 / 6.528 (5.590 / 6.547) | at least 0.5 |

The figures of the run of 01:14 UTC are in brackets. The whole-chip operating point took 13 to 47 core-seconds
a run.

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
| vco | 10.3 | 10.0 | 10.8 |
| model | 9.0 | 8.9 | 9.2 |
| noise | 19.4 | 19.2 | 18.1 |
| spur | 3.6 | 3.4 | 4.1 |
| loop_filter | 28.3 | 29.9 | 32.5 |
| loop_fallback | 29.6 | 33.1 | 32.6 |
| flow (once) | 4.0 | | |
| logic (once) | 0.9 | | |

These add up to 316.9 core-minutes. The remaining 104.7 are the quad bench's 20 samples at ss, the faults'
runs, quadgen's configuration, make test and the layout, whose shares were not measured one by one.

The next run, at 03:35 UTC on commit 579f2c0, gave the same values and took 475.9 core-minutes
(`doc/runs/ci_2026-12-24_0335.md`).
