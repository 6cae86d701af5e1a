# bias-05: the whole-chip operating point at ff fails on the tails' diode node

**Seen.** In the CI run on a clean clone of 2026-12-23 22:18 UTC (commit e2ce5aa), both loop benches at ff
stopped in their first deck, pll_top's operating point with the extracted quadgen (`op/op.sp`, band 2, VCP at
VMID). Dynamic gmin, true gmin and source stepping failed, the transient operating point ended with "timestep
too small", and ngspice named node xtop.xbias.vn, the diode that sets both amplifiers' tails in the bias block.
The same deck with quadgen's schematic converged in 53 s (`CORNER=ff python3 benches/top_op.py --op-only`).

**Cause.** Not traced beyond the node. vn is a high-impedance node with 2 fF of wire load and a diode fed
through 51 kohm, and it sets the tails of both amplifiers, so in the transient operating point it can move far
faster than the nodes it biases. The variants below show that a capacitor on vn, or the lower held drop of
vdd/3, lets the point converge.

**Fix.** A 0.6 pF cap_cmim on vn (XCVN). Copies of the failing deck were run once each with ngspice on
2026-12-23 between 23:09 and 23:11 UTC, one core each.

| variant of the failing deck | result | time | VBN_CML (V) |
|---|---|---|---|
| as failed in CI | transient operating point fails | over 8 min | |
| replica held at vdd/3 | converges | 70 s | 0.672 |
| 0.6 pF on vn | converges | 66 s | 0.719 |
| both | converges | 80 s | 0.672 |

The 0.6 pF variant lands on the point that top_op gives with quadgen's schematic (VBN_CML 0.7190 V), so the cap
is kept and the held drop stays at 0.42 vdd. The same CI run's noise bench failed at ff in its divider deck for
cmlbuf d, on node fo1 (the bias block is in that deck too). A copy of that deck failed again alone and converged
with the 0.6 pF on vn (`doc/runs/ci_2026-12-23_2218.md`, section 4).
