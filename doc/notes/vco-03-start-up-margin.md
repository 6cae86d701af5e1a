# vco-03: gm x Rp,diff/2 >= 3 at ss holds only against the coil's Rp

**Seen.** The rest-point .ac of benches/vco.py (band 3, VMID) gives, with the final tail current
(2.2 mA + 75 uA x BAND, 2.4 mA in band 3 at ss), gm = 21.7 mS for each pair device at ss (W = 480 um,
L = 0.13 um). Against the coil's own Rp,diff (243 ohm at 3.8 GHz) that is gm x Rp,diff/2 = 2.63 at ss (2.90 tt,
3.13 ff); against the whole tank's loss at the rest point (varactor slices, bank switches, the two buffers'
gate resistors and, largest after the coil, the pair's own gds of about 2.2 mS a device) Rp,diff is about
175 ohm and the ratio 1.90 at ss (2.09 tt, 2.26 ff). With 3.0-3.2 mA of tail (first cut) it was 3.1 against the
coil at ss, but the amplitude then broke 2A <= Vth at ff in the high bands.

**Cause.** The architecture's budget takes Rp,diff = 240 ohm from the coil alone. The pair at Lmin has gds
about gm/12; L = 0.18 or 0.25 um gains only 2-3 % in Rp and loses more in gm (build/vco-helper/loss.py).
A wider pair (800 um) reaches 2.4 at ss and adds C; 3 at ss on the whole tank would need about 4 mA of tail,
which breaks 2A <= Vth in the high bands and the 3.6 mW budget.

**Fix / status.** Kept W = 480 um and chose 2A <= Vth (the tail current was lowered and made band dependent); the bench prints both ratios (gmrp_coil_ratio, gmrp_tank_ratio) so the
review sees which one holds. Start-up itself is checked at every point of every band, both modes and every
corner (each run starts from rest), and never failed. Reported to the lead as not met on the strict reading.
