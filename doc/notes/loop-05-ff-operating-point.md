# loop-05: pll_top has no operating point at ff (-40 C)

**Seen.** The loop benches at ff (stand-alone runs of benches/loop.py, 21:00 UTC): the first open-loop run of
pll_top stops before the transient with "Timestep too small; initial timepoint: trouble with node
xtop.xbias.vp" after gmin and source stepping both fail. In an earlier run with a previous pump netlist, bands
1, 3 and 5 failed this way and bands 0, 2 and 4 did not. The blocks alone find their operating points at ff
(bias, pump and filter in the settling run; the vco bench; the divider bench).

**Cause.** Not found yet. Suspects: the bias's beta multiplier, whose zero-current state competes with the
running one while ngspice steps the sources of the whole chip, and the divider's TSPC cells, which have no DC
operating point of their own (the divider bench powers them through a ramp, doc/notes/cml-04).

**Tried.** `.options gminsteps=0`: the operating point passes, but the transient then crawls (no 44 ns run
finished in 10 minutes). `.nodeset` of every bias node from the bias's own operating point at ff: the solver
then stops on vbn instead. Neither is in the bench.

**State.** Open: the six ff items of lock_err, count_err and correction stand in signoff/pending with this
reason. Next: a supply ramp with the bias's start-up, or a start-up-free operating point of the TSPC cells.
