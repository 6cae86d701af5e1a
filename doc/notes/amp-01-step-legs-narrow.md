# amp-01: the trim table came out compressed at ss_cold

**Seen.** The first cut of `spice/ampcal.sp` (commit 62ab41a) sized every step leg of the trim at its share of
the base leg's width, for IREF_OUT / IREF_IN = 0.75 x 1.117^code. Its calibration run at ss_cold
(`CORNER=ss_cold BENCH_WORKERS=2 python3 benches/vco.py --run ampcal`, schematic) read 100.7, 110.7, 122.1 and
134.9 uA of IREF_OUT at codes 4 to 7 with 100 uA on IREF_IN, against 116.8 to 162.7 uA by design. The steps were
1.09 to 1.10 and code 7 reached only 1.35 times IREF_IN, so filter mode at ss_cold ended at code 7 with 2A at
0.83 Vth. With the 85 uA that the bias may give there, code 7 would have left it near 0.7 Vth.

**Cause.** The step legs are 0.7 to 1.4 um wide at L = 2 um, the base leg has 3 um fingers and the input diode
4 um fingers. At ss_cold the mirror runs near weak inversion (IREF_IN sits at 0.46 V), where the narrow legs'
higher threshold costs them a large part of their current, so each step fell short by 15 to 25 %. A switch
drop on the legs that the input diode did not have took a further 3 %.

**Fix.** The input diode got an always-on switch of its own width, like the base leg's, and every step leg was
widened to 1.3 times its share of the width. The code-table run
(`CORNER=<corner> python3 benches/vco.py --run ampcal-table`, schematic) then reads steps of 1.118 to 1.123 at
ss_cold (0.725 to 1.611 times IREF_IN) and 1.123 to 1.131 at tt (0.776 to 1.792). Only the monotonic order of
the table and its step size matter to the calibration, so the remaining spread of the table over the corners is
left in.
