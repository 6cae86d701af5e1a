# cml-04: the divider bench had no operating point (TSPC loops; cmlbuf gate bias)

**Seen.** `benches/divider.py` deck (cmlbuf + div23_cml + 3 x div23_tspc): "Transient op failed, timestep too
small" at tt and ss; the cell alone converged. Later, after resizing, gmin and source stepping printed
"singular matrix: check node xbufd.vg" (or a node inside the cmlbuf's gate resistor), which spicerun.py counts as
an error, although source stepping then completed.

**Cause.** The TSPC cells are toggle loops of dynamic nodes with no unique DC solution (their own bench starts
them from 0 V with uic). Gmin stepping does not converge on the whole deck (high-gain self-biased inverters and
latches at their balanced points) and passes through singular matrices on the way.

**Fix.** In the bench only: cells 2-4 get their supply (and P1-P3) through a 200 ps ramp from 0 V, so the
operating point is taken with them off and they start during the first nanoseconds (the checked window starts
two FB periods later); `.options gminsteps=0` sends the operating point from Newton straight to source stepping,
which converges without warnings (a `.nodeset` on the cmlbuf's gate bias also worked but named another block's
internal nodes, so it was dropped). The DC-coupled
stand-in clock starts at its peak so the masters hold at the operating point. Also the bench's VBN loop (unit
tail held at 100 uA with its drain at 0.3 V) first used a bare controlled source and stopped the transient at
12 ns ("timestep too small, node nrep"): 1 nF on the drain and 1 kohm/1 pF at VBN put its crossover near 8 MHz.
