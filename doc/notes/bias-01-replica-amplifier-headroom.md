# bias-01: the first VBN_CML replica loop held 134 mV instead of 240 mV

**Seen.** The first replica loop held one div23_cml load (rppd 1 x 8.8 um, 2.33 kohm) at VDD / 5 from a
five-part rhigh divider, so its amplifier's inputs sat near 0.96 V. In the pump bench's bias run at tt
(`benches/pump.py --bias-only`, schematic) the drop across the replica was 134 mV instead of 240 mV, the unit tail
carried 61 uA, and 2 uA stepped into VBN_CML moved it by 75 mV, so the loop had almost no gain.

**Cause.** The amplifier is an NMOS pair on a PMOS mirror. Its input range ends near VDD - Vsg(PMOS) + Vth(NMOS).
With the 2 / 1 um mirror devices at 6 uA, Vsg was 0.64 V, so the diode side sat at 0.56 V, 27 mV above the pair's
common source, and the input device on that side worked in the linear region.

**Fix.** The replica load is now a 4 kohm rppd of the CML loads' width (1 x 15.2 um), held at VDD / 3 from three
equal rhigh parts, which puts the inputs near 0.8 V. The mirror devices are 8 / 1 um for a lower Vsg. At tt the
drop is 399.9 mV against 400 mV, and 2 uA moves VBN_CML by 10 mV (`doc/runs/crossings_bias.md`).
