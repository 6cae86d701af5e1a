# tspc-01: the TSPC bench counted start-up glitches as output periods at ff

**Seen.** After cell 2's FIN was given a 300 ohm source resistance, `CORNER=ff python3 benches/tspc.py` failed
P[3:1] = 000 and 100 at 2.3 GHz with counts of 4, 8, 8, 8, 8, 8, 8 and 4, 12, 12, 12, 12, 12, 12. Every other
point passed at every corner, and the steady counts were right.

**Cause.** Each run starts from 0 V with vdd on, because the dynamic nodes have no DC point. At ff the chain gave
two short MODOUT2 pulses within the first FIN period and two divide-by-four periods before it settled (MODOUT2
rose at 0.51, 0.60, 1.75, 5.75 and 9.75 FIN periods, then every 8). The window opened after the third MODOUT2
edge, so it took in the last start-up interval.

**Fix.** The window opens after three output periods of time (3 x (8 + P[3:1]) FIN periods), whatever the edges
did before, and the same eight edges give the counts, the power window and the MODOUT2 width. A test feeds two
glitches ahead of the first edge and expects the same figures as without them.
