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

**First look.** Both decks hold the solver aid (`spicerun.OP_AID`). On the same commit the pll_top
open-loop deck in band 2 converged at ss_cold in 66 s, VBN_CML at 0.768 V
(`CORNER=ss_cold python3 benches/top_op.py --op-only`, filter, N = 31, VCP at VMID), so the failing points depend
on the band and on the held VCP.

**Cause.** On commit e8ede25 (with the 0.6 pF on vn) `benches/top_op.py --op-only` at ss_cold failed in band 1
filter (N = 31) with and without the solver aid, and in band 3 fallback (N = 30), each on a bias block node
(xtop.xbias.rl or xtop.xbias.vn) after gmin and source stepping. The bias block alone at ss_cold solves at once.
A copy of the band 1 filter deck, edited by hand and not kept, with a `.nodeset` of the bias block's eleven
inner nodes, VBN_CML and VMID taken from that point, converged in 44 s.

**Fix.** Every pll_top deck whose body sets no nodes of its own now carries that `.nodeset`, from one operating
point of the bias block alone a process and corner (`bias_nodeset` in `benches/spicerun.py`, commit 31819e9);
the decks that follow the whole-chip point keep their nodesets from it. `top_op.py --op-only` at ss_cold then
converged in band 1 filter (51 s) and band 3 fallback (48 s). The loop bench at ss_cold then got further in
both modes and still gave no figure (`doc/runs/crossings_loop.md` section 5): fallback passed the whole-chip
point and the VTUNE-load deck and stopped in its staircase transient ("timestep too small", node vtune, at
50.8 ns); filter passed the staircase and the divider check (ratio 31) and stopped in its ten-cycle run, whose
first compared FB edge came 78.4 ps late where the run placed it 100 ps late, 21.6 ps off against the bench's 20 ps
(`START_TOL_S` in `benches/loop.py`). Neither is traced yet.
