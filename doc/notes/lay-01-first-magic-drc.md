# lay-01: the first draw of quadgen failed Magic's DRC

**Seen.** The first run of `layout/quadgen.tcl` reported 256 errors in Magic's own rule check: NW.e (N-well
overlap of the N-tap 0.1 um against 0.24), M2, M3 and M4 enclosure of via2 and via3 in one direction (V2.c1,
M3.c1, M4.c1), and M1.d (minimum area) on the generated MOS devices.

**Cause.** The well of the converter PMOS row started 0.1 um before its tap strip. The channel tracks, the M4
lines and the well-tap jumpers ended exactly on their end vias, with no metal past the cut. The generators
draw a gate contact at each end of every finger, and with `viagate 0` the unused bottom pads are 0.26 x
0.16 um of Metal1, below M1.d.

**Fix.** The well now extends 0.3 um past the tap on every side, every wire runs 0.15 um past its end via,
and each bottom gate pad is grown to 0.3 x 0.3 um away from the source and drain metal. Magic then found no
errors, and the kit's KLayout deck passed at the first signoff run.
