# CI run on a clean clone, 2026-12-22

## 1. Run

    git clone /work/main /tmp/ci && cd /tmp/ci && HOME=/tmp/ci-home-empty bash .ci/run

The run used commit 69bb172 and ran from 09:44 to 10:27 UTC. Later commits change only documents, run records
and the pending list. make test passed. The signoff run ended SIGNOFF FAIL (exit 1) after 43 minutes of wall
time and 289.7 core-minutes, over the 240 aimed at and under the 480 ceiling. The lock check was N/A because
the clone had no ../shared beside it.

## 2. Results

The spec check passed 27 of 41 items, and both faults were caught. One miss was not on the pending list at
that commit: lock_err_fallback gave 33.31 ps at ss (19.95 ps least, limit 25 ps). This was the first loop run
with the make-before-break pump, and it is now on the pending list. Every other miss was already on the list:
quad_err 7.02 deg, duty_max 52.66 %, step_err_filter 24.4 to 191.7 %, step_err_fallback 23.6 to 184.3 %, and
the rows of the noise, spur and flow benches, which are not built yet.

## 3. Bench times

Each bench's own cost is given below, as its command log printed it under signoff, with every bench and corner
running side by side on 8 cores. The quad bench runs 20 samples at ss alone, and signoff printed no per-sample
cost for it.

| bench | tt core-min | ss core-min | ff core-min | wall (min, a corner) | budget (core-min a corner) |
|---|---|---|---|---|---|
| vco | 11.3 | 11.0 | 11.6 | 8.8 to 9.2 | 10 |
| loop_filter | 29.1 | 35.5 | 32.1 | 19.9 to 27.1 (settling run) | 12 |
| loop_fallback | 32.7 | 35.5 | 32.1 | 21.2 to 26.6 (settling run) | 12 |
| model | 9.6 | 9.4 | 9.8 | 8.7 | 8 |
| logic (once) | 0.6 | | | 0.7 | 2 |

The spec check took 2400 s and the two faults 180 s.
