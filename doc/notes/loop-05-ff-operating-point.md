# loop-05: pll_top has no operating point at ff (-40 C)

**Seen.** The open-loop deck of `benches/loop.py` (pll_top, pump off, REF low, VCP held at VMID, 44 ns) fails
at ff before its transient starts. Gmin stepping, source stepping and the transient operating point all fail,
and ngspice ends with "Timestep too small; trouble with node xtop.xbias.vn" (earlier runs named xtop.xbias.vp).
The same deck runs at tt and ss. The blocks' own benches find their operating points at ff.

**Cause.** The divider chain, not the bias. When ngspice gives up, every node holds NaN and the node it names
is simply the first one in its list, which belongs to xbias because the bias is the first instance in pll_top.
With the bias replaced by ideal sources the deck still fails at ff, and the message then names a PFD flop node.
Operating points of cut-down copies of the deck at ff settle the question. These were scratch decks, not kept, in
which a removed block's outputs were tied through 1 kohm. The table below lists them.

| blocks in the deck at ff | operating point |
|---|---|
| all | fails (gmin, source stepping, transient) |
| all, bias replaced by ideal sources | fails |
| all but cmlbuf d and the four divider cells | converges in 3 s |
| all but the three div23_tspc cells | converges |
| all but cmlbuf d and div23_cml, FO1 held low | converges |
| cmlbuf d and the four divider cells, VBN from an ideal source, nothing else | fails |

In the operating point FO1, the first cell's CMOS output, sits at VDD, so cells 2 to 4 see FIN high. The clocked devices of every TSPC flop are then off, and their dynamic nodes have device leakage
as their only DC path. At -40 C in the ff corner that leakage is a few femtoamps, the matrix is close to
singular, and each solver step diverges. At 25 C and 105 C the leakage is orders of magnitude larger. With a
shunt on every node (below), the nodes that move when the shunt is changed from 10 to 20 Gohm are the ones held
by leakage alone. They are the TSPC stage-2 nodes (Y1 and Y3 of each cell, by 80-100 mV) with their stack nodes,
two nodes of div23_cml (by 75-106 mV), and the internal stack nodes of series gates in the PFD flops and the
pump's NOR gates. No node of the bias moves by 1 mV.

**Fix.** A solver aid, `spicerun.OP_AID` (`.options rshunt=1e10`, which puts 10 Gohm from every node to
ground), is added by `spicerun.deck(..., op_aid=True)`. At 1 V that is 0.1 nA, far below any bias current. It
droops a TSPC node of 1 fF by 0.4 mV in the 3 ns it holds, and it defines the floating nodes. With it, the
whole chip's operating point at ff converges in 13 s, and the open-loop run counts 31 at 3.881 GHz. The aid
moves no figure at tt or ss. The frequency moves by 4 ppm (about 15 kHz, or 37 uV of VTUNE at 400 MHz/V), and
the supply power moves by 0.0002 mW (`doc/runs/top_op_tt.md`, `top_op_ss.md`, `top_op_ff.md`). The bias block
is unchanged.

**Not done.** The benches of pll_top (`benches/loop.py`) must pass `op_aid=True` to `spicerun.deck` for the
aid to take effect. The circuit alternative would give the TSPC cells' dynamic nodes a weak DC path in
`spice/div23_tspc.sp`. That was not tried, because it would change the cell's timing, and its figures belong
to its own bench.
