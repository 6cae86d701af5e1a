# Loop plan from the measured VCO gain (model/loop_plan.py)

- Date: 2026-12-21. Input: the VCO gain measured by the vco bench at tt (benches/vco.py, schematic,
  doc/runs/vco_tt.md, first-cut run of 18:44 UTC): Kvco 215-330 MHz/V over the eight bands at their landing
  points in both modes (band 3 filter at 3.875 GHz: about 280 MHz/V; band 5 fallback at 3.75 GHz: about
  215 MHz/V). Design value 260 MHz/V, the geometric centre of that range; Icp = 150 uA (code 1).
- Sizing: `python3 model/loop_plan.py --kvco 260e6 --fc 1.48e6` (aimed 5 % above 1.41 MHz, since C2 and C3 pull
  the crossover down) gave R1 = 7.39 kohm, C1 = 81.5 pF, C2 = 2.63 pF; R3 = 17.6 kohm with C3 = 0.6 pF kept from
  the first cut (pole at 15 MHz). These are the values of spice/lf.sp.
- Check of the values in spice/lf.sp, linear G(s) with the PFD's half-period delay:

`python3 model/loop_plan.py --kvco 260e6 --r1 7392 --c1 81.5e-12 --c2 2.63e-12 --r3 17.6e3 --c3 0.6e-12`

```
R1 = 7392 ohm, C1 = 8.15e-11 F, C2 = 2.63e-12 F, R3 = 1.76e+04 ohm, C3 = 6e-13 F
fz = 2.642e+05 Hz, fp3 = 1.507e+07 Hz, C1/C2 = 31.0
N = 30, Kvco x 0.8: fc = 1.182 MHz, PM = 61.6 deg
N = 30, Kvco x 1.0: fc = 1.452 MHz, PM = 60.4 deg
N = 30, Kvco x 1.2: fc = 1.715 MHz, PM = 58.5 deg
N = 31, Kvco x 0.8: fc = 1.147 MHz, PM = 61.7 deg
N = 31, Kvco x 1.0: fc = 1.409 MHz, PM = 60.6 deg
N = 31, Kvco x 1.2: fc = 1.665 MHz, PM = 58.9 deg
```

- Not covered here: the VCO's own load on VTUNE (it adds to C3 and lowers the third pole), the pump's current
  over the window, and Kvco beyond +-20 % of 260 MHz/V (the measured band-to-band spread reaches about -17 %
  and +27 %). The model bench (a later issue) judges bw and pm at every corner from block measurements.
