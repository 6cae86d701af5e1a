# model-01: the loop filter left 39 to 46 deg of phase margin at the landing ends

**Seen.** The model, fed with block figures at tt, ss and ff, gave a phase margin of 39.4 to 46.2 deg over both
modes, N = 30 and 31 and both ends of the landing range, against the specification's 55 deg, and fc up to
2.12 MHz at ff (doc/runs/loop_plan.md, section 3).

**Cause.** The filter was sized for a gain of 370 MHz/V with C3 alone at the third pole. The varactors' sources
and drains sit on VTUNE and load it with 1.2 to 1.9 pF over the landing range, three times C3, so the pole of
R3 (17.6 kohm) fell to about 4 MHz and the capacitance at VCP above the zero grew by half. The gain measured at
the landing ends is 305 to 574 MHz/V, not a single design value.

**Fix.** R3 cut to 3.5 kohm so that the pole with the varactors' load sits near 15 fc, C2 at C1/45, the zero at
fc/5, and R1 centring every case's fc on 1.41 MHz. The model gives 1.005 to 1.99 MHz and at least 59 deg.
The fc margin is only about 0.5 % at each edge, because the VCO's gain varies by 1.9 times over the landing ranges (doc/notes/model-02-ss-cold-bandwidth.md).
