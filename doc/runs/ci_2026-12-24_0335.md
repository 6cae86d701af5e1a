# CI run on a clean clone, 2026-12-24 03:35 UTC

## 1. Run

    git clone /work/main /tmp/ci3 && cd /tmp/ci3 && HOME=/tmp/ci3-home bash .ci/run     # HOME empty

The run used 8 cores at commit 579f2c0. Its design and benches are those of the run of 02:24 UTC at 48e4f34
(`doc/runs/ci_2026-12-24_0224.md`); the commits between change documents, a docstring and a string constant of
`benches/spicerun.py`. No other simulation ran beside it. The lock check was N/A, because the clone had no
../shared beside it.

| started | commit | verdict | exit | wall | core-minutes |
|---|---|---|---|---|---|
| 03:35 | 579f2c0 | baztailpll SIGNOFF PASS, quadgen SIGNOFF PASS | 0 | 76 min | 475.9 |

make test passed (805 tests), `make div2-layout` drew and extracted quadgen, the spec check of baztailpll passed
41 of 41 items in 3479 s, and its three faults were caught in 884 s. quadgen's configuration passed drc, lvs,
pex, its two spec items and its layout fault. Both values files are the same, figure for figure, as those of the
run of 02:24 UTC, so the README's results and the datasheet, written from that run, stand for this one.

The 475.9 core-minutes are the user and system time of every child of `.ci/run` (bash's `times`). They are
under the 480 ceiling by 4.1 and far over the 240 aimed at. The same design took 421.6 core-minutes at 02:24 UTC
on this machine, with nothing beside it either. What made this run 54 core-minutes dearer was not measured; its
loop benches took most of it (section 3).

## 2. Faults

| fault | configuration | caught by |
|---|---|---|
| logic-vwin-counter-short | baztailpll | logic_failures: 15 at tt |
| lf_r3_decimal | baztailpll | pm_filter: 35.21 deg at ff |
| cp_sink_leg_decimal | baztailpll | ref_spur: -31.77 dBc at tt |
| quadgen_load_spacing | quadgen | drc |

## 3. Bench costs

Each bench's cost as its command log printed it (vco: bench_core_s, model: model_core_s, noise: noise_core_s,
spur: spur_core_s, flow: flow_core_s, loop benches: the cost of all runs, logic: child CPU), with the run of
02:24 UTC in brackets. The quad bench prints no cost of its own.

| bench | tt core-min | ss core-min | ff core-min |
|---|---|---|---|
| vco | 10.0 (10.3) | 9.6 (10.0) | 10.3 (10.8) |
| model | 8.7 (9.0) | 8.6 (8.9) | 8.8 (9.2) |
| noise | 19.7 (19.4) | 19.5 (19.2) | 20.4 (18.1) |
| spur | 4.2 (3.6) | 4.2 (3.4) | 4.6 (4.1) |
| loop_filter | 32.6 (28.3) | 36.7 (29.9) | 38.0 (32.5) |
| loop_fallback | 35.2 (29.6) | 40.4 (33.1) | 39.1 (32.6) |
| flow (once) | 4.7 (4.0) | | |
| logic (once) | 1.1 (0.9) | | |

These add up to 356.4 core-minutes (316.9 at 02:24 UTC). The remaining 119.5 (104.7) are the quad bench's 20
samples at ss, the faults' runs, quadgen's configuration, make test and the layout, whose shares were not measured
one by one.
