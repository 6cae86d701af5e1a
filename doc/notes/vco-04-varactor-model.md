# vco-04: the varactors stay on the kit's RF model

**Decision.** Every varactor cell in `spice/vco.sp` is an sg13_lv_nmos instance with `rfmode=1`. The RF model
carries the gate access resistance that sets the varactor's Q, and that resistance is fixed per instance, so the 62
cells cannot be merged into fewer, wider ones without lowering Q (doc/notes/vco-02). Those 62 instances cost about
half of the VCO bench's simulation time. The quasi-static model (`rfmode=0`) would halve it, but it drops the gate
resistance and reads a tank that is not there.

**Measured.** One deck was run both ways: band 3 at VMID, filter mode, tt, VTUNE behind R3-C3, from a preset
amplitude over 22 ns, and the rest-point .ac of the bench (`CORNER=tt BENCH_WORKERS=2 python3 benches/vco.py --run
varactor`, 2026-12-22 01:52 UTC, schematic). The single cell is the slices' 10 um device at 3.8 GHz with its gate
at VDD.

The following table gives the figures of both models.

| figure | rfmode=1 | rfmode=0 |
|---|---|---|
| cell C at VTUNE 0.25 / 0.60 / 0.95 V (fF) | 32.9 / 29.5 / 11.9 | 31.7 / 28.5 / 11.7 |
| cell Q at VTUNE 0.25 / 0.60 / 0.95 V | 24.8 / 22.9 / 42.7 | 253 / 282 / 687 |
| tank Rp,diff at the rest point (ohm) | 175.2 | 183.7 |
| f (GHz) | 3.8050 | 3.8160 |
| differential amplitude (V) | 0.355 | 0.375 |
| ngspice core-seconds for 22 ns | 12.7 | 6.2 |

With `rfmode=0` the VCO runs 11 MHz fast and its amplitude reads 6 % high, which moves the amplitude against the
pair's Vth (design review R9) and the tank loss that the phase-noise estimate uses. The bench time is bought back
elsewhere (doc/notes/vco-05-staircase-too-slow.md), so the RF model stays.
