# loop-14: at ss_cold the loop bench stops in an operating point in both modes

**Seen.** The loop bench was run at ss_cold in both modes on commit 461b9f7 (replica-loop bias held at 0.42
vdd, FO stage on a VBN tail, solver aid in every deck), with the commands of `doc/runs/crossings_loop.md`.

- Fallback (N = 30) placed the band on the VCO alone (band 3, 3.7693 GHz at VMID), passed the whole-chip
  operating point, and stopped in the deck that measures the VTUNE load by .ac (`ac/ac.sp`). That deck alters
  the held VCP and solves the operating point again before each .ac point. One of those solves failed ("source
  stepping failed", "Transient op failed, timestep too small"), and the .ac reported trouble with node
  xtop.xbias.vn, the bias block's diode that feeds both amplifiers' tails through a 51 kohm rppd.
- Filter (N = 31) placed the band (band 1, 3.8785 GHz at VMID) and then failed dynamic gmin, true gmin and source
  stepping in the whole-chip operating point. Its transient operating point ran for 30 minutes without ending
  and was stopped.

**Cause.** Not traced. Both decks hold the solver aid (`spicerun.OP_AID`). On the same commit the pll_top
open-loop deck in band 2 converged at ss_cold in 66 s, VBN_CML at 0.768 V
(`CORNER=ss_cold python3 benches/top_op.py --op-only`, filter, N = 31, VCP at VMID), so the failing points depend
on the band and on the held VCP.

**Fix.** Not made. The 0.6 pF on the bias block's node vn (note bias-05), which mended the whole-chip point at ff, came after these runs, and the runs at ss_cold were not repeated with it. The next step is `benches/top_op.py` at ss_cold with and without the aid, to find the node
that stops the whole-chip point, then a .nodeset of the bias block's nodes from its own operating point for
every whole-chip deck and each re-solve after an `alter`.
