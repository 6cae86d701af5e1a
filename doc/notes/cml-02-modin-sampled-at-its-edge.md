# cml-02: div23_cml swallowed at the wrong time at ss: MODIN from cell 2 moved at the edge that sampled it

**Seen.** div23_cml sampling MODIN in the CML domain (FF3 master, NOR(Q1, Q2, not MODIN)) at the input edge that
raises FO; chain with three div23_tspc cells (`benches/divider.py` deck, ss, 3.75 GHz, N = 31): 30 counts at
tt in one version, 32-35 at ss in another; a version sampling MODIN on FO falling (TSPC on not FO) swallowed
twice a cycle at tt.

**Cause.** MODIN changes after FO rises, by the cell's CML-to-CMOS delay (0.6-1.0 input period) plus cell 2's
FIN -> MODOUT delay (0.7-1.1 input period at ss): about two input periods at ss, 3.75 GHz, which is the whole FO
period in divide-by-2. Sampled at the next edge that raises FO, MODIN was changing right there. Sampled on FO
falling there was only one input period minus both delays.

**Fix.** MODIN is registered in cell 2's own clock domain: a TSPC flop on FO rising (the edge cell 2 also uses)
gives MS, which is MODOUT; the hold margin is cell 2's own delay and the setup margin a whole FO period. FF3 then
samples not-MS (a CMOS-level override on its master) at the input edge that raises FO two input periods later;
MS moves 1.0-1.5 input periods after that edge's predecessor, inside the window. The swallow happens one FO
period later than in a textbook Vaucher cell, still once a chain cycle, so N is unchanged. MS is buffered from
the flop's own node (not through the loaded MODOUT driver), so it moves earlier.
