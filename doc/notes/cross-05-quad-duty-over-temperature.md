# cross-05: quadgen's duty leaves 50 +-2 % at ss_cold without mismatch

**Seen.** The quad bench's nominal sample reads a duty of 52.98 % on all four outputs at ss_cold (ss devices, wcs
passives, 1.14 V, -40 C), against 50.46 % at ss with the same bench. With 20 mismatch samples the duty runs from
50.60 to 56.79 % and the quadrature error reaches 10.15 deg. Over the seven corners and crossings the nominal duty
spans 48.75 % (ff_hot_low) to 52.98 % (ss_cold), which leaves no room for the mismatch spread of 0.3 to 1.2 %
sigma (schematic figures, `doc/runs/crossings_quad.md`). With the bias block's own currents at ss_cold the nominal duty rises to
53.41 %.

**Cause.** The master-slave divider is exact, at 50.00 % on its differential crossing at every corner. Each
output buffer takes one side of the latch (mn for IP) through a coupling capacitor into a self-biased inverter,
so it switches at that side's mean, where the resistive-load CML wave sits at 52 to 52.5 %. Two inverters and
the output driver follow, and the driver's PMOS was made narrower to bring the duty near 50 % at ss
(`doc/notes/cml-05-quad-duty-and-start.md`). The trim balances rise and fall times that depend on each stage's
overdrive at mid-supply. At ss_cold the self-biased 3/6 um stage carries 13.5 uA at its trip point against
42.4 uA at ss, with 55 mV of overdrive (`doc/notes/cross-04-divider-fo-at-ss-cold.md`). Traced along buffer i1,
the chain adds 3.5 points of duty at ss and 5.5 points at ss_cold, mostly in its first two stages.

**Mend, proposed.** The converters should fire on the differential crossing, as the architecture places them,
so that each buffer starts from the divider's exact 50 %. A differential first stage fed by mp and mn (or sp and
sn), with its current set by a VBN tail and a PMOS mirror load, does not depend on Vth against half the supply.
The inverters behind it should then be balanced for equal rise and fall at tt rather than trimmed at one corner.
The quad bench must then show the nominal duty at ss_cold, ss and ff_hot_low within a few tenths of 50 % before
the mismatch rows are judged. The same converter serves the divider's FO (cross-04).

**Made.** Each latch now drives a CML preamplifier on a VBN tail, AC-coupled into one self-biased inverter per
output (`spice/quadgen.sp` at a49be4a), so the output edge follows the preamplifier's differential swing. On
the schematic the nominal duty is 49.34 % at ss_cold, 49.55 % at ss and 49.49 % at tt, and 20 mismatch samples
at ss_cold stay within 49.19 to 49.49 % (`doc/runs/quad_converter_ss.md`, sections 4 and 7). ff_hot_low was
not rerun. The divider's FO converter is unchanged (cross-04).
