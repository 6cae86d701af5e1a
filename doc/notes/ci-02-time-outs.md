# ci-02: three benches ran past their time-outs in CI

**Seen.** In the CI run of 2026-12-24 20:29 UTC (`doc/runs/ci_2026-12-24_2029.md`) both configurations ended in
SIGNOFF FAIL on time-outs alone. The quad bench gave no value for the pvt rows at ff, 105 C and both supplies
(10 minutes). The spur bench at ss did not finish under the pump fault (15 minutes), so that fault, caught at tt
and ff, was not counted. quadgen's div2 bench did not finish at any corner (5 minutes).

**Cause.** The quad bench's shared drive file had one lock for every point, so the eight pvt points measured
their drives one after another, from 21:09 to 21:15 UTC, and the last two had too little of their 10 minutes
left for the two-part run. The spur bench takes 790 to 830 core-s a corner with the pump fault in place against
343 to 425 without it. The div2 bench started beside every bench of the whole chip, on a machine that ran the
reference deck of the record 1.3 times slower than in the morning.

**Fix.** Each point measures its drive under a lock of its own, and the file's lock is held only to read and write
it (`tank.shared_drive`, test `test_a_point_measures_holding_its_own_lock_only`). The time-outs are 20 minutes
for quad and div2, 30 for spur and 90 for the loop benches, whose slowest run took 55 of its 60. No CI has run
since.
