# loop-07: CI takes over an hour against its 30-minute aim

**Seen.** The CI run on a clean clone (2026-12-21 21:29 UTC): the loop benches took 41-42 minutes a corner and
the vco bench had done 61 of its 112 start-ups after 35 minutes (budgets of the architecture: 6 and 3 minutes a
corner). The first configuration's time-outs (20, then 60 minutes for the vco bench) were too short for it.

**Cause.** The benches' work, not their settings: the vco bench starts the oscillator from rest 112 times
(each 50-80 ns at 60 steps a cycle); each loop bench runs the whole chip open-loop 8 times (44 ns) and three
more times for the ten cycles (56, 56 and 136 ns), at 50 steps a VCO cycle, besides the settling run; signoff
runs the three corners of every bench side by side on 8 cores, so about 60 ngspice runs share them.

**Fix so far.** Time-outs set from the measured need (110 minutes for the vco and loop benches), the loop
benches cut from 14 open-loop runs to 8. **Open:** one start-up a band and mode with VTUNE stepped (the vco
bench's staircase agreed with separate runs within 1.1 MHz, doc/runs/vco_tt.md) would cut the vco bench about
seven-fold; the loop bench's open-loop runs can share one start-up per band in the same way.
