# TSPC bench at ff

## 1. Run

    CORNER=ff BENCH_WORKERS=1 python3 benches/tspc.py

The run started on 2026-12-22 at 04:46 UTC and exited with status 0 after 906 s of wall time, one ngspice
process at a time on a machine shared with other benches. The corner is ff models at 1.26 V and -40 C with bcs
resistors and capacitors, from the stand-alone header of `benches/spicerun.py`. Every figure is a schematic
figure of three div23_tspc cells as cells 2 to 4.

A first run at ff (03:50 UTC), whose window opened after three MODOUT2 edges, exited with status 1 on start-up
edges at P[3:1] = 000 and 100 (`doc/notes/tspc-01-bench-start-up-edges.md`).

A pulse of 40 ps edges (0 to vdd) drives cell 2's FIN through 300 ohm, about the on-resistance of cell 1's FO
driver. MODOUT2 carries 5 fF for cell 1's MODIN and FO4 2 fF. Each run starts from 0 V with vdd on (the
dynamic nodes have no DC point) and lasts 12 output periods at 50 steps a FIN period. FIN edges are counted
between MODOUT2 rising edges over 8 output periods, from the first edge after 3 output periods of time. The
sweep runs P[3:1] = 111 from 1.5 to 5.0 GHz, all eight codes run at 2.3 GHz, 000 and 111 at 0.5 GHz, and 111
again at 2.3 GHz with 150 ps edges. Delays, edges, power and the input charge come from a run at 2.0 GHz with
P[3:1] = 111.

## 2. Results

With P[3:1] = 111 the cells divide by 15 at every sweep point up to fmax = 5.00 GHz (the top of the sweep),
every code divides by 8 + P[3:1] at 2.3 GHz, and the slow-edge run passes. With the pulse straight on FIN (the
record of commit a834173), fmax read 5.00 GHz and FIN to MODOUT2 rising 83.6 ps. The figures of the 2.0 GHz run are listed below.

| figure | value |
|---|---|
| power of the three cells (uW) | 245.8 |
| FIN input capacitance, charge a rising edge over vdd (fF) | 22.74 |
| power of the FIN driver for that charge (uW) | 72.2 |
| FIN rising to FO2 rising (ps) | 80.0 |
| FIN rising to MODOUT2 rising, falling (ps) | 86.4, 102.9 |
| MODOUT2 high time (ps) | 516.1 |
| FO2 10-90 % rise, fall (ps) | 81.3, 72.8 |
| MODOUT2 10-90 % rise, fall (ps) | 69.4, 38.5 |
| MODOUT2 levels (V) | -0.032, 1.291 |

## 3. Output as printed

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
power_uw = 245.8
fin_cap_ff = 22.74
fin_driver_power_uw = 72.2
d_fin_fo2_ps = 80.0
d_fin_modout2_rise_ps = 86.4
d_fin_modout2_fall_ps = 102.9
modout2_width_ps = 516.1
fo2_rise_fall_10_90_ps = 81.3 72.8
mod2_rise_fall_10_90_ps = 69.4 38.5
modout2_levels_v = -0.032 1.291
```
