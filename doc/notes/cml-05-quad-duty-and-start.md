# cml-05: quadgen's duty was 52.2 % at ss, and the noise-free divider started late

**Seen.** `benches/quad.py` first cut, ss: duty 52.19-52.48 % on all four outputs (row limit 52 %); quad error
16.7 deg from the first measured cycles (mean spacings were within 0.5 deg of 90).

**Cause.** (1) Duty: the CML wave itself has 52.7 % at its mean (slow resistive rise at ss), the self-biased first
stage takes it to 51 %, and the output driver (4/8 um on 20 fF + 4 fF) added +1.8 % at ss: its PMOS was strong
for the load at 105 C. Weak cross-coupled inverters between the complementary second stages made it worse
(+0.4 %): the error is the same on IP and IN, not a complementary one. (2) Start: the simulation starts the
divide-by-2 at its balanced operating point, and at ss it stays there for about nine output periods before
toggling; the first three periods are irregular.

**Fix.** (1) Output driver PMOS 8 -> 6 um (no cross-coupling): duty 50.1 % at ss, 49.3 % at tt (nominal, no
mismatch). (2) The bench ignores the first 16 output periods.
