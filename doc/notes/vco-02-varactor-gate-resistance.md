# vco-02: one wide rf-mode varactor device had a Q of 14

**Seen.** The first varactor slices were single sg13_lv_nmos devices with rfmode=1, W = 80 um, L = 0.25 um (24
fingers). The tank's loss at the rest point (band 3, VMID, tt, .ac at 3.8 GHz) gave Rp,diff = 147 ohm against 243
ohm for the coil alone; without the varactor it was 177 ohm. A small-signal sweep of one device (a scratch run, not
kept) showed Q falling with the device's total width, not with its finger width: W = 10 um, 3 fingers: Q about 25
at Cmax; W = 20 um, 6 fingers of the same width: Q about 14.

**Cause.** The kit's rf model (sg13g2_lv_nmos_psp_rf) adds a fixed gate access resistance per instance (rgo = 40
ohm, plus rshg = 3 ohm/sq), so a wide device puts its whole capacitance behind about 40 ohm.

**Fix.** Each slice side is built of separate W = 10 um (3 x 3.3 um) cells, each with its own gate strap, as it
would be drawn; Rp,diff at the rest point rose to 173 ohm. The split is noted beside the devices in spice/vco.sp.
The vco bench's varactor run measures one such cell at Q = 22.9 at VMID, tt (doc/notes/vco-04-varactor-model.md).
