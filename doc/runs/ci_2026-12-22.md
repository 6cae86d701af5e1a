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
