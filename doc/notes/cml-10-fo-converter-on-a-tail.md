# cml-10: the differential FO converter closed a DC loop and exposed a hold state of div23_cml

**Seen.** The FO converter of div23_cml was rebuilt as a differential stage on a VBN tail (note cross-04). Its
pair takes q1p and q1n, PMOS diodes load both sides, and a PMOS mirror and an NMOS mirror drive the output xo
from rail to rail. Three problems came up in the design runs, which were made on versions that were not kept.

1. With xo DC-coupled into the four inverters, pll_top's operating point (`benches/top_op.py --op-only`) did
   not converge at tt, ss and ss_cold, and the divider bench's decks converged or failed from one deck to the
   next at every corner.
2. With xo AC-coupled, every operating point converged, but at tt and N = 31 the divider bench found no FB
   edge. The operating point had put the cell in the state Q1 low, Q2 high, Qo high and MS high, and the cell
   stayed there.
3. With a tail of half or three quarters of a unit (50 or 75 uA) the cell took 2.55 or 2.60 mW at tt, but at
   ss_cold it did not divide at 4.27 GHz. At 50 uA xo swung only 0.32 to 0.86 V and FB stayed low. At 75 uA,
   with the bias block's 68 uA unit tail current and tank amplitude there, it counted 33 for 31.

**Cause.** (1) FO clocks the MS flop, whose output enters FF3, which feeds FF2 and FF1 and so Q1 again. With the
clock balanced at DC every latch is half transparent. DC-coupled, this ring holds the converter's gain, four
inverters and the flop's dynamic nodes, which only the solver aid's 10 Gohm defines, so Newton finds no stable
path. The self-biased inverter of the old converter cut the ring with its coupling capacitor. (2) With MS high
and P high, Q1 low and Q2 and Qo high, the next state of every latch equals its present state. D1 = NOR(Q1, Q2)
is low, D2 = Qo AND P is high and D3 = NOT Q1 AND MS is high, and MS is renewed only on a rising FO, which needs a
rising Q1. The state is reached only from power-up. In the divide-by-three cycle that MS high normally gives, the
three states change each input period. The old converter left FO at mid-supply in the operating point, so the
bench did not meet the state, although the logic had it. (3) The output slews at twice the tail current into
about 15 fF, so a 234 ps half period at 4.27 GHz needs the whole unit tail when the bias block gives 68 % of it.

**Fix.** The converter is AC-coupled through 150 fF into the self-biased inverter f1, with 20 kohm of feedback
in place of 100 kohm. The full swing on xo overdrives f1, and the coupling settles within a few nanoseconds of
the start, so FB's phase is steady in the bench's window. A divide-by-three period moves xf by under 0.1 V of its
1.1 V swing. f2 is sized to trip below f1, so FO rests low while Q1 stands still. A weak PMOS (0.3/10 um, about
0.5 uA) pulls the MS flop's node tq high while FO is low, so MS falls and the cell leaves the hold state. It moves
tq by about 25 mV/ns, which is negligible within an FO half period. The tail is one unit (100 uA), and the cell's
power at tt rises from 2.44 to about 2.64 mW. The figures are in `doc/runs/divider_tt.md`,
`doc/runs/divider_ss.md`, `doc/runs/divider_ff.md` and `doc/runs/crossings_divider.md` section 5.

The hold state is a property of the cell's logic and is now left through the pull-up rather than removed. Adding
NOT Q2 to D3 would remove it, but the cell leaves Q2 out of D3 for timing (the FF3 comment in the cell), so that
change needs its own review.
