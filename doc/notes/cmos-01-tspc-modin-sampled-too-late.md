# cmos-01: div23_tspc swallowed twice a cycle at ss (MODIN sampled one FIN period after it moved)

**Seen.** First cut of `spice/div23_tspc.sp` (two TSPC flops: `FO <- !FO & !(MODOUT & P)`,
`MODOUT <- FO & MODIN`, MODIN sampled at the FIN edge where FO falls). Three cells as cells 2-4, P[3:1] = 111,
40 ps bench clock at 2.3 GHz (the deck of `benches/tspc.py`, ss): cell 2 divided by 3 twice in a cycle,
the chain gave 16 (counts 3, 13 between MODOUT2 edges) instead of 15. tt and ff were right.

**Cause.** In that logic MODIN is sampled one FIN period after the FO rising edge that makes the next cell change
its MODOUT. After a divide-by-3 period the next sample comes one FIN period after FO rises, so FIN -> FO (about
140 ps at ss) + the next cell's FIN -> MODOUT (about 140 ps) + setup exceeded one 435 ps period: the old (high)
MODIN was sampled again.

**Fix.** Changed the cell's logic so MODIN is sampled at the FIN edge that *raises* FO (`MODOUT <- (!FO & !SW) &
MODIN`, with a third flop `SW <- MODOUT & P` holding the swallow for the next edge). The next cell's MODOUT then
changes two or three FIN periods before it is sampled and holds for both cells' delays after it. The chain logic
was checked in a behavioural model for 3 and 4 cells, all P (N = 2^n + P), then on transistors: 15 at 2.3 GHz at
ss, tt, ff.
