# CI run on a clean clone, 2026-12-22 17:46 UTC

## 1. Run

    git clone /work/main /tmp/ci2 && cd /tmp/ci2 && HOME=/tmp/ci2-home bash .ci/run     # HOME empty

The run used commit 384084c and ran from 17:46 to 18:25 UTC on 8 cores, with nothing else running on the
machine. Later commits change only documents and run records. make test passed (532 tests). The signoff run
ended SIGNOFF OPEN (exit 0), and `.ci/run` exited 0 after 38 minutes of wall time and 262.7 core-minutes, over
the 240 aimed at and under the 480 ceiling. The lock check was N/A because the clone had no ../shared beside it.

## 2. Results

The spec check passed 30 of 41 items, and both faults were caught (174 s). Every miss is on the pending list.
Every figure of every bench and corner is the same as in the run of 16:09 UTC (`doc/runs/ci_2026-12-22_1609.md`,
section 2, commit 81a0f93). The commits between the two change no circuit and no bench that CI runs, except
for comments, banners and the names of two measuring functions that the loop bench calls.

## 3. Bench times

Each bench's own cost is given below, as its command log printed it under signoff, with every bench and corner
running side by side on 8 cores. The wall times of the vco and quad benches are read from the modification
times of each run folder's command files (`command.log.cmd` written at the start, `command.log` at the end).
The quad bench prints no core time of its own.

| bench | tt core-min | ss core-min | ff core-min | wall (min, a corner) | budget (core-min a corner) |
|---|---|---|---|---|---|
| vco | 11.1 | 10.8 | 11.4 | 8.7 to 9.0 | 10 |
| loop_filter | 26.5 | 29.3 | 28.1 | 17.5 to 20.5 (settling run) | 12 |
| loop_fallback | 28.4 | 31.7 | 28.5 | 17.5 to 23.4 (settling run) | 12 |
| model | 9.3 | 9.2 | 9.5 | 8.2 to 8.8 | 8 |
| quad (20 samples at ss) | | not printed | | 0.7 to 1.0 a sample, 16.0 in all | 12 in all |
| logic (once) | 0.5 | | | 0.6 | 2 |

The benches with their own core time add up to 235 core-minutes. The remaining 28 core-minutes are the quad
bench's 20 samples, make test, the two faults and signoff itself. The loop benches take 173 core-minutes, about
2.4 times their budget (note loop-07).
