# Loop plan from the measured VCO gain (model/loop_plan.py)

- Date: 2026-12-21. Input: the VCO gain measured by the vco bench (benches/vco.py, schematic; final runs of
  the VCO at tt, ss, ff, doc/runs/vco_*.md): Kvco 317-431 MHz/V on the tuning segment where each channel lands
  (3.75 GHz: 317-376 MHz/V; 3.875 GHz: 366-431 MHz/V; both modes, three corners). Design value 370 MHz/V, the
  geometric centre of that range; Icp = 150 uA (code 1). (A first sizing, from the first-cut VCO's 215-330 MHz/V,
  gave R1 = 7.39 kohm, C1 = 81.5 pF; the VCO's final varactor raised Kvco and the filter was sized again,
  doc/notes/loop-04-kvco-moved.md.)
- Sizing: `python3 model/loop_plan.py --kvco 370e6 --fc 1.48e6 --c3 0.6e-12` (aimed 5 % above 1.41 MHz, since
  C2 and C3 pull the crossover down) gave R1 = 5.19 kohm, C1 = 115.9 pF, C2 = 3.74 pF; R3 = 17.6 kohm with
  C3 = 0.6 pF kept from the first cut (pole at 15 MHz). These are the values of spice/lf.sp.
- Check of the values in spice/lf.sp, linear G(s) with the PFD's half-period delay:

`python3 model/loop_plan.py --kvco 370e6 --r1 5194 --c1 115.9e-12 --c2 3.74e-12 --r3 17.6e3 --c3 0.6e-12`

```
R1 = 5194 ohm, C1 = 1.159e-10 F, C2 = 3.74e-12 F, R3 = 1.76e+04 ohm, C3 = 6e-13 F
fz = 2.644e+05 Hz, fp3 = 1.507e+07 Hz, C1/C2 = 31.0
N = 30, Kvco x 0.8: fc = 1.187 MHz, PM = 62.1 deg
N = 30, Kvco x 1.0: fc = 1.459 MHz, PM = 60.9 deg
N = 30, Kvco x 1.2: fc = 1.725 MHz, PM = 59.1 deg
N = 31, Kvco x 0.8: fc = 1.152 MHz, PM = 62.1 deg
N = 31, Kvco x 1.0: fc = 1.415 MHz, PM = 61.1 deg
N = 31, Kvco x 1.2: fc = 1.674 MHz, PM = 59.5 deg
```

- Not covered here: the VCO's own load on VTUNE (it adds to C3 and lowers the third pole), the pump's current
  over the window (-11 .. +10 % at ff, doc/runs/pump_ff.md), Icp R1 over corners (-5.8 .. +6.9 %), and the
  measured Kvco's reach beyond +-20 % of 370 MHz/V (-14 % .. +16 % at the landing points, more across the
  window). The model bench (a later issue) judges bw and pm at every corner from block measurements.
