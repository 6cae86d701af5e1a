# cmos-02: div23_tspc divided by 4 instead of 3 above 2.8 GHz at ss

**Seen.** Second cut (three flops, MODIN sampled at FO's rising edge), `benches/tspc.py` at ss: fmax 2.70 GHz;
at 2.8-3.0 GHz the chain gave 16 instead of 15, with cell 2 holding FO low for two extra periods.

**Cause.** The MODOUT flop reads X1, the stage-1 node of FO's flop (X1 = !FO & !SW, the next value of FO). At ss
FO rises slowly (about 150 ps 10-90 %, it clocks cell 3) and the 0.6 um NMOS that pulls X1 down as FO rises left
X1 still high at the next FIN edge, so MODOUT stayed high a second period and SW (MODOUT & P) swallowed twice. A
narrow SW output stage (slow SW fall) delayed X1's rise after the swallow as well.

**Fix.** X1's NMOS (FO and SW inputs) 0.6 -> 1.2 um, its 3-stack PMOS 1.5 -> 2 um, SW's output NMOS
0.8 -> 1.5 um. fmax at ss 3.0 GHz (the goal is 2.3 GHz) at 217 uW for the three cells at tt.
