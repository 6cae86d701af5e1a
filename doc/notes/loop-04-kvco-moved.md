# loop-04: the loop filter was sized on a VCO gain that later moved by half

**Seen.** The filter was first sized from the first-cut VCO table (Kvco 215-330 MHz/V, design value 260 MHz/V:
R1 = 7.39 kohm, C1 = 81.5 pF). The VCO's final varactor (four slices at staggered bias) raised Kvco to
317-431 MHz/V at the landing points, which would have put fc near 2 MHz, at the row's edge.

**Cause.** The loop was sized before the VCO was final; the gain is a property of the varactor's slicing, which
changed after the squegging fix and the bias-level rework.

**Fix.** Sized again from the VCO's final runs at the three corners (design value 370 MHz/V: R1 = 5.19 kohm,
C1 = 115.9 pF, C2 = 3.74 pF; doc/runs/loop_plan.md). The loop bench prints the Kvco it measures at the landing
point at each corner, so the next change shows.
