# tspc at ff

- Command (from /work/main): `CORNER=ff BENCH_WORKERS=2 python3 benches/tspc.py`
- Corner: ff (stand-alone header of benches/spicerun.py), schematic spice/div23_tspc.sp (three instances, cells 2-4)
- Run: 2026-12-21T19:17:32Z to 2026-12-21T19:20:51Z (UTC), exit status 0
- ngspice-45, trap, 50 steps a FIN period; runs in build/bench/ff/tspc/.

Summary: with P[3:1] = 111 the three cells divide by 15 (FIN edges between MODOUT2 rising edges) at every sweep point from 1.5 GHz to fmax = 5.00 GHz (the top of the sweep); all eight codes give 8 + P[3:1] = 8..15 at 2.3 GHz, 000 and 111 also at 0.5 GHz; 111 also at 2.3 GHz with 150 ps input ramps. Three TSPC cells alone cannot give 16 (16..31 needs cell 1 in front: N = 30 and 31 both use P[3:1] = 111, i.e. 15 here). Power of the three cells at 2.0 GHz input: 246.5 uW.

Output, as printed:

```
corner = ff  vdd = 1.26  temp = -40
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
  fin  4.30 GHz P[3:1]=111: pass
  fin  4.40 GHz P[3:1]=111: pass
  fin  4.50 GHz P[3:1]=111: pass
  fin  4.60 GHz P[3:1]=111: pass
  fin  4.70 GHz P[3:1]=111: pass
  fin  4.80 GHz P[3:1]=111: pass
  fin  4.90 GHz P[3:1]=111: pass
  fin  5.00 GHz P[3:1]=111: pass
fmax_ghz = 5.00
  (fmax is the top of the sweep: the divider works at least to 5.00 GHz)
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
power_uw = 246.5
fin_cap_ff = 24.20
fin_driver_power_uw = 76.9
d_fin_fo2_ps = 78.2
d_fin_modout2_rise_ps = 83.6
d_fin_modout2_fall_ps = 101.5
modout2_width_ps = 517.9
fo2_rise_fall_10_90_ps = 81.4 71.0
mod2_rise_fall_10_90_ps = 69.0 38.3
modout2_levels_v = -0.037 1.295
```
