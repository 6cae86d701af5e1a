# TSPC bench at tt

## 1. Run

    CORNER=tt BENCH_WORKERS=1 python3 benches/tspc.py

The run started on 2026-12-22 at 05:17 UTC and exited with status 0 after 971 s of wall time, one ngspice
process at a time on a machine shared with other benches. The corner is tt models at 1.2 V and 25 C with
typical resistors and capacitors, from the stand-alone header of `benches/spicerun.py`. Every figure is a
schematic figure of three div23_tspc cells as cells 2 to 4.

A pulse of 40 ps edges (0 to vdd) drives cell 2's FIN through 300 ohm, about the on-resistance of cell 1's FO
driver. MODOUT2 carries 5 fF for cell 1's MODIN and FO4 2 fF. Each run starts from 0 V with vdd on (the
dynamic nodes have no DC point) and lasts 12 output periods at 50 steps a FIN period. FIN edges are counted
between MODOUT2 rising edges over 8 output periods, from the first edge after 3 output periods of time. The
sweep runs P[3:1] = 111 from 1.5 to 5.0 GHz, all eight codes run at 2.3 GHz, 000 and 111 at 0.5 GHz, and 111
again at 2.3 GHz with 150 ps edges. Delays, edges, power and the input charge come from a run at 2.0 GHz with
P[3:1] = 111.

## 2. Results

With P[3:1] = 111 the cells divide by 15 at every sweep point up to fmax = 4.10 GHz, every code divides by 8 +
P[3:1] at 2.3 GHz, and the slow-edge run passes. With the pulse straight on FIN (the record of commit
a834173), fmax read 4.20 GHz and FIN to MODOUT2 rising 110.9 ps. The figures of the 2.0 GHz run are listed below.

| figure | value |
|---|---|
| power of the three cells (uW) | 216.5 |
| FIN input capacitance, charge a rising edge over vdd (fF) | 21.64 |
| power of the FIN driver for that charge (uW) | 62.3 |
| FIN rising to FO2 rising (ps) | 103.4 |
| FIN rising to MODOUT2 rising, falling (ps) | 113.9, 137.9 |
| MODOUT2 high time (ps) | 523.8 |
| FO2 10-90 % rise, fall (ps) | 111.2, 85.9 |
| MODOUT2 10-90 % rise, fall (ps) | 97.9, 50.6 |
| MODOUT2 levels (V) | -0.035, 1.235 |

## 3. Output as printed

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
  fin  4.20 GHz P[3:1]=111: FAIL counts [16, 16, 16, 16, 16, 16, 16], expected 15
  fin  4.30 GHz P[3:1]=111: FAIL counts [16, 16, 16, 16, 16, 16, 16], expected 15
  fin  4.40 GHz P[3:1]=111: FAIL counts [16, 16, 16, 16, 16, 16, 16], expected 15
  fin  4.50 GHz P[3:1]=111: FAIL counts [16, 16, 16, 16, 16, 16, 16], expected 15
  fin  4.60 GHz P[3:1]=111: FAIL counts [4, 14, 4, 14, 4, 14, 4], expected 15
  fin  4.70 GHz P[3:1]=111: FAIL counts [4, 4, 4, 4, 4, 4, 4], expected 15
  fin  4.80 GHz P[3:1]=111: FAIL counts [13, 5, 5, 5, 9, 5, 5], expected 15
  fin  4.90 GHz P[3:1]=111: FAIL counts [16, 5, 17, 16, 5, 13, 5], expected 15
  fin  5.00 GHz P[3:1]=111: FAIL only 5 MODOUT2 rising edges after settling
fmax_ghz = 4.10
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
power_uw = 216.5
fin_cap_ff = 21.64
fin_driver_power_uw = 62.3
d_fin_fo2_ps = 103.4
d_fin_modout2_rise_ps = 113.9
d_fin_modout2_fall_ps = 137.9
modout2_width_ps = 523.8
fo2_rise_fall_10_90_ps = 111.2 85.9
mod2_rise_fall_10_90_ps = 97.9 50.6
modout2_levels_v = -0.035 1.235
```
