# vco-05: a VTUNE staircase behind R3-C3 settles too slowly for the bench

**Seen.** The plan was one start-up a band and mode with VTUNE stepped through the window edges and VMID, read once
each step had settled. With VTUNE behind the loop filter's R3-C3, as in the loop (doc/notes/loop-02), a 0.35 V step
of VCP (tt, band 3, filter) came within 1 MHz of its final frequency only after 152 ns towards the high edge and
208 ns towards the low edge, and at the low edge it still read 1.8 MHz above the separate runs after 250 ns
(doc/runs/vco_staircase_tt.md). A staircase settled that far would need about 8 us a corner, some 80 core-minutes
at the bench's 0.6 core-seconds a simulated nanosecond.

**Cause.** R3 (17.6 kOhm) drives C3 and the varactors' own load on VTUNE, about 2 pF at the low edge, so VTUNE
follows VCP with a time constant of 40 to 50 ns. The step also kicks the AC-coupled gates of slices B to D through
the varactors, and they recover through their 30 kOhm and the decoupled taps of the bias divider, which adds a tail
of well over 100 ns. The loop's VCO sees the same tail, so a small part of a fast VTUNE move arrives late.

**Fix.** The bench runs every point from its own DC point, where VTUNE, the slice gates and the taps already sit at
their values. A 0.32 pC differential kick at t = 0 starts the tank near its final amplitude, the frequency and the
mean VTUNE are read over whole cycles in the last 4 ns (22 ns runs in filter mode, 8 ns in fallback), and a run
whose two 2 ns halves differ by more than 1 MHz or 2 % of amplitude runs again for 34 ns. The varactors' rectified
current lifts the mean VTUNE up to 11 mV above VCP in that time, so each frequency is referred to its target VTUNE
along the band's own slope. Runs from rest at the two limiting points (band 0 at the high edge, band 7 at the low
edge) check this in every bench run (`rest_agree_*_mhz`, within 0.6 MHz at tt, ss and ff), and 120 ns runs from
rest agree within 0.25 MHz at all three points of band 3 (doc/runs/vco_staircase_tt.md). The bench simulates 880 ns
a corner in 48 short runs and 4 runs from rest.
