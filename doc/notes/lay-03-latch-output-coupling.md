# lay-03: one latch output coupled to the other latch's output

**Seen.** On the first layout (commit 6fa01df, former netlist) the div2 bench gave a quadrature error of
5.69 deg at ss with no mismatch, against 0.002 deg for the schematic. The spacings were ip>qp 92.38, qp>in
84.31, in>qn 95.36 and qn>ip 87.95 deg. The extraction held 7.66 fF between mp and sn, while mn-sp, mp-sp
and mn-sn were 1.85, 1.86 and 1.59 fF.

**Cause.** The four latch output tracks lay side by side in the order mn, mp, sn, sp, with grounded tracks
only at the two ends of the group. The master's mp therefore ran beside the slave's sn over the 57 um between
the latches. The master's differential output took about 6 fF of coupling from the slave's, and the slave's
the same from the master's, which moves the crossings of one phase towards the other.

**Fix.** A grounded track now lies between every two latch output tracks, and between the two clock tracks,
so no output track has another signal beside it. What coupling remains comes from the M2 stubs and tile inputs
that cross the group, and every net crosses the others alike. In the redrawn layout the couplings between the
latches are mp-sp 3.86, mn-sp 3.69, mp-sn 3.63 and mn-sn 3.33 fF. The imbalance that reaches each latch's
differential output, (C(mp,sp) - C(mp,sn)) - (C(mn,sp) - C(mn,sn)) and the same for the slave, fell from
6.06 fF to 0.13 fF, and it is now equal for the master and the slave.

The same check on the converter inputs found 0.50 fF from xi1 to xq2, between the first MIM of one pair and
the xi tab of the other pair. A grounded TopMetal1 and Metal5 strip now stands between the pairs and at both
outer ends, so the I and Q converters are translated copies with the same neighbours. The remaining
xi1-xi2 and xq1-xq2 couplings (0.50 fF each) lie within a pair.
