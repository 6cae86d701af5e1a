# CI run on a clean clone, 2026-12-24 20:29 UTC

## 1. Run

    git clone /work/main /work/ci4 && cd /work/ci4 && HOME=/tmp/ci4-home bash .ci/run     # HOME empty

The run used 8 cores at commit 8a5b9f0, the first with the locked quad rows over the supply and temperature
extremes (quad_err_pvt, duty_min_pvt, duty_max_pvt) and with the cuts of note ci-01. The clone lay beside
`../shared`, so the lock check ran and passed. A `make test` of the work tree (3.5 minutes) and one quad deck
(section 4) ran beside it.

| started | commit | verdict | exit | wall | core-minutes |
|---|---|---|---|---|---|
| 20:29 | 8a5b9f0 | baztailpll SIGNOFF FAIL, quadgen SIGNOFF FAIL | 1 | 121 min | 729.4 |

make test passed (883 tests), `make div2-layout` drew and extracted quadgen, and the lock check passed 2 of 2.
The spec check of baztailpll passed 41 of 44 items in 5650 s. The three new rows gave no value at two of their
eight points (ff, 105 C, 1.14 V and ff, 105 C, 1.26 V), where the quad bench ran past its time-out of 10 minutes:
every point measured its tank drive under one file lock, so the eight points measured their drives one after
another (21:09 to 21:15 UTC), and the last two had too little of their 10 minutes left for the two-part run.
Since commit b51200b each point measures its drive under a lock of its own and the bench's time-out is 20
minutes. quadgen's configuration, run beside the whole chip's, passed drc, lvs, pex and its layout fault, and
its div2 bench ran past its time-out of 5 minutes at all three corners while every bench of the whole chip was
starting; its time-out is 20 minutes since.

## 2. Results

Every row that gave a value is met, and against the run of 2026-12-24 03:35 UTC (`doc/runs/ci_2026-12-24_0335.md`)
only the following figures moved. The loop benches' figures are those of that run but step_err_filter at tt
(7.02 to 7.03 %, note loop-15) and at ff (5.41 to 5.42 %) and step_err_fallback at tt (5.72 to 5.71 %) and ss
(10.65 to 10.64 %).

| row | 03:35 UTC | this run | cause |
|---|---|---|---|
| rj_filter tt / ss / ff (ps) | 0.5362 / 0.7479 / 0.3924 | 0.5372 / 0.7492 / 0.3931 | tank drive measured at the point (note noise-04) |
| rj_fallback tt / ss / ff (ps) | 0.5172 / 0.7333 / 0.3807 | 0.5182 / 0.7345 / 0.3821 | as rj_filter |
| pn_gain tt / ss / ff (dB) | -3.527 / -2.774 / -2.666 | -3.536 / -2.774 / -2.468 | KLU in the VCO points (note noise-04) |
| quad_err, worst of 20 at ss (deg) | 1.479 | 1.4696 (sample 15) | drive measured at the point, two-part run (note cml-12) |
| duty_min, worst of 20 at ss (%) | 48.75 | 48.7405 (sample 6) | as quad_err |
| duty_max, worst of 20 at ss (%) | 49.12 | 49.1237 (sample 18) | as quad_err |
| ref_spur tt (dBc) | -82.64 | -82.6455 | KLU in the lock decks (note spur-02) |

The new rows at the six points that gave a value are listed below (quad bench, no mismatch, extracted quadgen).

| point | quad_err (deg) | duty_min (%) | duty_max (%) |
|---|---|---|---|
| ss, -40 C, 1.14 V | 0.0550 | 49.1096 | 49.1134 |
| ss, -40 C, 1.26 V | 0.0364 | 49.3649 | 49.3744 |
| ss, 105 C, 1.14 V | 0.0439 | 48.8892 | 48.8936 |
| ss, 105 C, 1.26 V | 0.0404 | 49.2979 | 49.3041 |
| ff, -40 C, 1.14 V | 0.0318 | 49.1412 | 49.1458 |
| ff, -40 C, 1.26 V | 0.0253 | 49.3229 | 49.3282 |
| ff, 105 C, 1.14 V | no value (time-out) | | |
| ff, 105 C, 1.26 V | no value (time-out) | | |

The faults were caught as follows. The pump fault's spur run at ss, 790 to 830 core-s a corner with the fault
in place against 343 to 425 without it, ran past the bench's time-out of 15 minutes, so signoff counted that
fault as not caught, although the two corners that finished caught it. Since that run the spur bench's time-out
is 30 minutes and the loop benches' 90, because the last loop bench (ss, fallback) took 55 of its 60 minutes.

| fault | configuration | caught by |
|---|---|---|
| logic-vwin-counter-short | baztailpll | logic_failures at tt |
| lf_r3_decimal | baztailpll | pm_filter: 35.21 deg at ff, 37.38 at ss, 36.50 at tt |
| cp_sink_leg_decimal | baztailpll | ref_spur -31.77 dBc at tt and -33.40 at ff; no value at ss (time-out) |
| quadgen_load_spacing | quadgen | drc |

The 729.4 core-minutes are the user and system time of every child of `.ci/run` (bash's `times`), over the 400
of the ceiling, and the 121 minutes of wall time are over the landing's 120 as well.

## 3. Bench costs

Each bench's cost as its command log printed it (vco: bench_core_s, model: model_core_s, noise: noise_core_s,
spur: spur_core_s, flow: flow_core_s, loop benches: the cost of all runs, quad: quad_core_s and drive_core_s
summed over its runs), with the run of 03:35 UTC in brackets.

| bench | tt core-min | ss core-min | ff core-min |
|---|---|---|---|
| vco | 20.0 (10.0) | 19.5 (9.6) | 20.7 (10.3) |
| model | 12.4 (8.7) | 12.4 (8.6) | 12.4 (8.8) |
| noise | 30.9 (19.7) | 31.3 (19.5) | 30.2 (20.4) |
| spur | 6.0 (4.2) | 5.7 (4.2) | 7.1 (4.6) |
| loop_filter | 48.1 (32.6) | 51.6 (36.7) | 56.3 (38.0) |
| loop_fallback | 50.7 (35.2) | 58.0 (40.4) | 54.0 (39.1) |
| quad, 20 samples | | 66.0 (about 94) | |
| quad, pvt points | | 28.5 at ss and ff, two points cut short (new) | |
| flow (once) | 8.3 (4.7) | | |

The machine was slower than in the morning. The same deck of quad sample 11 at ss (`/tmp/qalone/run.sp`, the
deck of the record of 08:46 UTC) took 376.7 core-s at 22:07 UTC beside the faults' runs, against 208.3 alone at
08:46 and 283 with 8 copies at once. Decks that no cut touched show the same rise: the loop bench's settling
run at tt, filter, simulated the same 2549 ns in 1332 core-s against 970 in the stand-alone run of note loop-15,
and the vco bench, unchanged, took 19.5 to 20.7 core-minutes against 9.6 to 10.3. This run's core-minutes
therefore do not compare with the morning's, and the cuts are judged in note ci-01 by runs under equal load.

The loop benches start last, because signoff takes the rows in the order of the locked limits file, where the
loop rows follow those of vco, model, noise, spur and quad. Their settling runs, about 30 minutes each of wall
time under this load, then set the end of the spec check.
