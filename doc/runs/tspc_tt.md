# tspc at tt

- Command (from /work/main): `CORNER=tt BENCH_WORKERS=2 python3 benches/tspc.py`
- Corner: tt (stand-alone header of benches/spicerun.py), schematic spice/div23_tspc.sp (three instances, cells 2-4)
- Run: 2026-12-21T19:14:15Z to 2026-12-21T19:17:32Z (UTC), exit status 0
- ngspice-45, trap, 50 steps a FIN period; runs in build/bench/tt/tspc/.

Summary: with P[3:1] = 111 the three cells divide by 15 (FIN edges between MODOUT2 rising edges) at every sweep point from 1.5 GHz to fmax = 4.20 GHz; all eight codes give 8 + P[3:1] = 8..15 at 2.3 GHz, 000 and 111 also at 0.5 GHz; 111 also at 2.3 GHz with 150 ps input ramps. Three TSPC cells alone cannot give 16 (16..31 needs cell 1 in front: N = 30 and 31 both use P[3:1] = 111, i.e. 15 here). Power of the three cells at 2.0 GHz input: 217.1 uW.

Output, as printed:

```
corner = tt  vdd = 1.2  temp = 25
  fin  1.50 GHz P[3:1]=111: pass
  fin  1.60 GHz P[3:1]=111: pass
  fin  1.70 GHz P[3:1]=111: pass
  fin  1.80 GHz P[3:1]=111: pass
  fin  1.90 GHz P[3:1]=111: pass
  fin  2.00 GHz P[3:1]=111: pass
  fin  2.10 GHz P[3:1]=111: pass
  fin  2.20 GHz P[3:1]=111: pass
  fin  2.30 GHz P[3:1]=111: pass
  fin  2.40 GHz P[3:1]=111: pass
  fin  2.50 GHz P[3:1]=111: pass
  fin  2.60 GHz P[3:1]=111: pass
  fin  2.70 GHz P[3:1]=111: pass
  fin  2.80 GHz P[3:1]=111: pass
  fin  2.90 GHz P[3:1]=111: pass
  fin  3.00 GHz P[3:1]=111: pass
  fin  3.10 GHz P[3:1]=111: pass
  fin  3.20 GHz P[3:1]=111: pass
  fin  3.30 GHz P[3:1]=111: pass
  fin  3.40 GHz P[3:1]=111: pass
  fin  3.50 GHz P[3:1]=111: pass
  fin  3.60 GHz P[3:1]=111: pass
  fin  3.70 GHz P[3:1]=111: pass
  fin  3.80 GHz P[3:1]=111: pass
  fin  3.90 GHz P[3:1]=111: pass
  fin  4.00 GHz P[3:1]=111: pass
  fin  4.10 GHz P[3:1]=111: pass
  fin  4.20 GHz P[3:1]=111: pass
  fin  4.30 GHz P[3:1]=111: FAIL counts [16, 16, 16, 16, 16, 16, 16], expected 15
  fin  4.40 GHz P[3:1]=111: FAIL counts [16, 16, 16, 16, 16, 16, 16], expected 15
  fin  4.50 GHz P[3:1]=111: FAIL counts [12, 8, 16, 12, 8, 16, 12], expected 15
  fin  4.60 GHz P[3:1]=111: FAIL counts [16, 16, 16, 16, 16, 16, 16], expected 15
  fin  4.70 GHz P[3:1]=111: FAIL counts [4, 4, 10, 4, 5, 9, 4], expected 15
  fin  4.80 GHz P[3:1]=111: FAIL counts [4, 4, 4, 4, 4, 4, 4], expected 15
  fin  4.90 GHz P[3:1]=111: FAIL counts [5, 5, 9, 5, 5, 9, 5], expected 15
  fin  5.00 GHz P[3:1]=111: FAIL counts [5, 13, 5, 18, 17, 5, 13], expected 15
fmax_ghz = 4.20
  fin 0.50 GHz P[3:1]=000: expected 8, counts [8] pass
  fin 0.50 GHz P[3:1]=111: expected 15, counts [15] pass
  fin 2.30 GHz P[3:1]=000: expected 8, counts [8] pass
  fin 2.30 GHz P[3:1]=001: expected 9, counts [9] pass
  fin 2.30 GHz P[3:1]=010: expected 10, counts [10] pass
  fin 2.30 GHz P[3:1]=011: expected 11, counts [11] pass
  fin 2.30 GHz P[3:1]=100: expected 12, counts [12] pass
  fin 2.30 GHz P[3:1]=101: expected 13, counts [13] pass
  fin 2.30 GHz P[3:1]=110: expected 14, counts [14] pass
  fin 2.30 GHz P[3:1]=111: expected 15, counts [15] pass
  fin 2.30 GHz P[3:1]=111 with 150 ps edges: pass
power_uw = 217.1
fin_cap_ff = 22.93
fin_driver_power_uw = 66.0
d_fin_fo2_ps = 101.2
d_fin_modout2_rise_ps = 110.9
d_fin_modout2_fall_ps = 136.3
modout2_width_ps = 525.3
fo2_rise_fall_10_90_ps = 111.1 84.3
mod2_rise_fall_10_90_ps = 98.1 50.6
modout2_levels_v = -0.039 1.236
```
