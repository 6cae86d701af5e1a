# vco-03: gm x Rp,diff/2 >= 3 at ss holds only against the coil's Rp

**Seen.** The rest-point .ac of benches/vco.py at ss gives gm = 25-26 mS for each pair device
(W = 480 um, L = 0.13 um, about 1.4 mA each). Against the coil's own Rp,diff (243 ohm at 3.8 GHz) that is
gm x Rp,diff/2 = 3.1; against the whole tank's loss at the rest point (varactor slices, bank switches, the two
buffers' gate resistors and, largest after the coil, the pair's own gds of about 2.2 mS a device) Rp,diff is
about 172 ohm and the ratio 2.2.

**Cause.** The architecture's budget takes Rp,diff = 240 ohm from the coil alone. The pair at Lmin has gds
about gm/12; L = 0.18 or 0.25 um gains only 2-3 % in Rp and loses more in gm (build/vco-helper/loss.py).
A wider pair (800 um) reaches 2.4 at ss and adds C; 3 at ss on the whole tank would need about 4 mA of tail,
which breaks 2A <= Vth in the high bands and the 3.6 mW budget.

**Fix / status.** Kept W = 480 um; the bench prints both ratios (gmrp_coil_ratio, gmrp_tank_ratio) so the
review sees which one holds. Start-up itself is checked at every point of every band, both modes and every
corner (each run starts from rest), and never failed. Reported to the lead as not met on the strict reading.
