# CI run on a clean clone, 2026-12-23 06:36 UTC

## 1. Run

    git clone /work/main /tmp/ci && cd /tmp/ci && HOME=/tmp/ci-home bash .ci/run     # HOME empty

The run used 8 cores with nothing else running on the machine, at commit 005414a, the first with every row,
cell and fault of the specification built. The lock check was N/A, because the clone had no ../shared beside it.

| started | commit | verdict | exit | wall | core-minutes |
|---|---|---|---|---|---|
| 06:36 | 005414a | baztailpll SIGNOFF OPEN, quadgen SIGNOFF PASS | 0 | 60 min | 372.8 |

make test passed (767 tests), `make div2-layout` drew and extracted quadgen, the spec check of baztailpll passed
40 of 41 items in 2777 s, and its three faults were caught in 675 s. quadgen's configuration passed drc, lvs,
pex, its one row and its layout fault. The 372.8 core-minutes are the user and system time of every child of
`.ci/run` (bash's `times`). They are over the 240 aimed at and under the 480 ceiling.

A run of the same kind at 05:25 UTC on commit ec1c0ff, with other work on the machine, took 65 minutes and
352.6 core-minutes. Its noise bench stopped at ss because no measured VCO point lay on each side of the lock
point (fixed in 4330e90), so rj_filter and rj_fallback had no value there. Every other item of that run passed or
was on the pending list, and all four faults were caught.

## 2. Results

The rows, each at its worst figure a corner with its margin, are in the README's section 3 and in
`doc/datasheet.md` section 7, both written by `doc/datasheet.py` from this run's values files. The one row
missed is quad_err (2.6316 deg at ss, sample 15, on the pending list). The stretch row pn_gain, which gates
nothing, is missed at every corner (-3.527 dB at tt, -2.774 at ss, -2.666 at ff) and is on the pending list
under the project's own key. The new rows came out as follows.

| row | tt | ss | ff | limit |
|---|---|---|---|---|
| rj_filter (ps rms, model estimate) | 0.551 | 0.797 | 0.404 | 1.5 |
| rj_fallback (ps rms, model estimate) | 0.532 | 0.783 | 0.393 | 2.0 |
| pn_gain (dB, stretch) | -3.527 | -2.774 | -2.666 | 3 or more |
| ref_spur (dBc at the VCO) | -82.01 | -85.93 | -81.25 | -40 |
| flow rows (once) | route 0, setup 1.725 / 3.001 ns, hold 0.209 / 0.053 ns at slow / fast, pulse width 0 | | | 0 or more |

The rj figures at ss are higher than the stand-alone run's (0.768 and 0.753 ps, `doc/runs/noise_ss.md`), which
held quadgen's schematic, because the bench under signoff holds its extraction.

The faults were caught as follows.

| fault | configuration | caught by |
|---|---|---|
| logic-vwin-counter-short | baztailpll | logic_failures, 17 at tt |
| lf_r3_decimal | baztailpll | pm_filter, 34.8 to 38.1 deg at the three corners |
| cp_sink_leg_decimal | baztailpll | ref_spur, -34.6 to -31.9 dBc at the three corners |
| quadgen layout fault | quadgen | drc |

## 3. Bench costs

Each bench's cost as its command log printed it (vco: bench_core_s, model: model_core_s, noise: noise_core_s,
spur: spur_core_s, flow: flow_core_s, loop benches: the cost of all runs, logic: child CPU). The quad bench
prints no cost of its own.

| bench | tt core-min | ss core-min | ff core-min | wall min a corner |
|---|---|---|---|---|
| vco | 9.2 | 8.9 | 9.4 | |
| model | 7.9 | 7.7 | 7.9 | 8.4 |
| noise | 17.1 | 16.9 | 16.4 | 9.6 to 15.4 |
| spur | 3.7 | 3.6 | 3.8 | 4.5 to 4.7 |
| loop_filter | 24.5 | 29.3 | 27.9 | |
| loop_fallback | 27.0 | 31.9 | 28.6 | |
| flow (once) | 7.1 | | | 4.3 |
| logic (once) | 0.7 | | | 0.7 |

These add up to 289.3 core-minutes. The remaining 83.5 are the quad bench's 20 samples at ss, the faults' runs
(the model at three corners for lf_r3_decimal, the spur bench at three corners for cp_sink_leg_decimal, the
logic bench once), quadgen's configuration, make test and the layout, whose shares were not measured one by
one. The noise bench's part is 6.1 to 6.7 core-minutes of ISF kicks and .noise of the VCO (noise_vco_core_s)
and 10.2 to 10.6 of the other blocks' .noise and the divider and quadgen edge runs (noise_own_core_s).

## 4. Repeat on the final commit

The same command ran again from 07:56 UTC on commit 3f93cb5, after the README, the datasheet generator and its
tests, the run records and the pending list had changed. It ended with baztailpll SIGNOFF OPEN (spec 40 of 41
items, the miss quad_err), quadgen SIGNOFF PASS, all four faults caught, make test 768 passed, and exit status 0,
in 53 minutes of wall time and 333.3 core-minutes. Its values file of baztailpll is identical to the first run's
byte for byte, so the README's results stand for both. The lower core time came with the machine to itself for
the whole run; the share of each bench was not read.
