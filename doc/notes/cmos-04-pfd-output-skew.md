# cmos-04: pfd UP/UPB skew 15-25 ps and slow output edges

**Seen.** First cuts of `spice/pfd.sp` (deck of `benches/pfd.py`, pe = 0): the split straight from the flop's Q
(inverter 1/0.5 um beside a transmission gate 0.6/0.4 um, then 3/1.5 um drivers into 20 fF) gave UP/UPB skew
15 ps at tt, 18-25 ps at ss, 10-11 ps at ff, always on the edge where UP falls. After an inverter was put after Q
and the gate resized, the skew was below 1 ps at tt but UP's 10-90 % edges were 97/87 ps at tt, 135/122 ps at ss.

**Cause.** The kit flop's Q edge is slow (about 100 ps at tt), and the gate's and the inverter's delays depend
on the input slope differently; the gate passes a rising edge through its PMOS, which was too narrow, so UP fell
late. The gate path also drives its output inverter through the gate's resistance, so UP's edges stay slower
than UPB's, and 3/1.5 um drivers were small for 20 fF plus their own drains.

**Fix.** An inverter (2/1 um) after each Q sharpens the edge the split sees; split inverter 2.2/1.2 um against a
gate of 2.2 um PMOS, 0.8 um NMOS, matched at tt, ss and ff (skew within 4 ps at every corner in scratch runs);
drivers 5/2.5 um. UP's edges remain slower than UPB's (the gate path), see doc/runs/pfd_<corner>.md.
