# Divider bench at ss

## 1. Run

    CORNER=ss BENCH_WORKERS=1 python3 benches/divider.py

The run started on 2026-12-22 at 05:33 UTC and exited with status 0 after 423 s of wall time, one ngspice
process at a time on a machine shared with other benches. The corner is ss models at 1.14 V and 105 C with wcs
resistors and capacitors, from the stand-alone header of `benches/spicerun.py`. Every figure is a schematic
figure.

A sine on each tank side (0.1731 V, the corner's fundamental from `doc/runs/quad_tank.md`) drives cmlbuf
through 87.7 ohm, the tank's resistance a side. Cmlbuf clocks div23_cml, and cells 2 to 4 are div23_tspc. FBC
is cell 4's MODOUT through sg13g2_inv_1 and sg13g2_inv_2, with 1 fF between them and 40 fF on FBC as in
pll_top, and FB carries 30 fF. Cells 2 to 4 and the two inverters are powered through a 200 ps ramp, because
the TSPC loops have no unique operating point. Each point is a transient of 7.5 FB periods at 50 steps an
input period. Counts, levels and FBC are read over the three FB periods after the second. FBC's offset is FB's
rising edge less the last FBC rising edge before it, both at vdd/2, and its high time runs from that edge to
FBC's next falling edge. The 3.875 GHz point is the top of the landing range, and the fastest band (4.106 GHz)
is the top of band 0 over the tuning window in the vco bench records. fmax is the last 0.2 GHz sweep point at
which it and every lower point divide right for both N.

## 2. Results

Both ratios are right at every listed point, and the divider works up to fmax = 4.400 GHz (4.400 GHz with the
former 0.4 V drive). At 3.875 GHz and N = 31 the clock at div23_cml has a common mode of 0.7038 V and 0.1562 V
a side, div23_cml takes 1.734 mW, and quadgen's clock common mode from its own cmlbuf is 0.7063 V.

FBC's figures at each point, in steady division, are listed below.

| input (GHz) | N | FBC high (ns) | FBC ahead of FB (ns) | in input periods |
|---|---|---|---|---|
| 3.750 | 30 | 2.102 | 3.114 | 11.68 |
| 3.750 | 31 | 2.105 | 3.119 | 11.70 |
| 3.875 | 30 | 2.034 | 2.994 to 2.995 | 11.60 |
| 3.875 | 31 | 2.037 | 3.000 | 11.62 |
| 4.106 | 30 | 1.919 | 2.792 | 11.47 |
| 4.106 | 31 | 1.923 | 2.799 | 11.49 |
| 4.400 | 30 | 1.790 | 2.566 | 11.29 |
| 4.400 | 31 | 1.800 | 2.579 | 11.35 |

## 3. Output as printed

```
drive_amp_v = 0.1731
drive_r_ohm = 87.7
# 3.750GHz N=30: counts [30, 30, 30], FB -0.025..1.169 V, FBC high 2.102 ns, ahead of FB 3.114..3.114 ns (11.68..11.68 input periods)
# 3.750GHz N=31: counts [31, 31, 31], FB -0.024..1.168 V, FBC high 2.105 ns, ahead of FB 3.119..3.119 ns (11.70..11.70 input periods)
# 3.875GHz N=30: counts [30, 30, 30], FB -0.024..1.168 V, FBC high 2.034 ns, ahead of FB 2.994..2.995 ns (11.60..11.60 input periods)
# 3.875GHz N=31: counts [31, 31, 31], FB -0.025..1.169 V, FBC high 2.037 ns, ahead of FB 3.000..3.000 ns (11.62..11.62 input periods)
# 3.875GHz N=31 (with quadgen): counts [31, 31, 31], FB -0.025..1.168 V, FBC high 2.037 ns, ahead of FB 3.000..3.000 ns (11.62..11.62 input periods)
# 4.106GHz N=30: counts [30, 30, 30], FB -0.025..1.168 V, FBC high 1.919 ns, ahead of FB 2.792..2.792 ns (11.47..11.47 input periods)
# 4.106GHz N=31: counts [31, 31, 31], FB -0.024..1.168 V, FBC high 1.923 ns, ahead of FB 2.799..2.799 ns (11.49..11.49 input periods)
# 4.400GHz N=30: counts [30, 30, 30], FB -0.024..1.168 V, FBC high 1.790 ns, ahead of FB 2.566..2.566 ns (11.29..11.29 input periods)
# 4.400GHz N=31: counts [31, 31, 31], FB -0.024..1.168 V, FBC high 1.800 ns, ahead of FB 2.579..2.579 ns (11.35..11.35 input periods)
divides_3750mhz = 1
divides_3875mhz = 1
divides_4400mhz = 1
fbc_high_min_ns_3875 = 2.0337
fbc_ahead_min_ns_3875 = 2.9945
fbc_ahead_max_ns_3875 = 2.9998
fbc_high_min_ns_fastest = 1.9190
fbc_ahead_min_ns_fastest = 2.7924
fbc_ahead_max_ns_fastest = 2.7988
fastest_band_ghz = 4.106
# first failing sweep point 4.60 GHz: only 5 FB rising edges
fmax_ghz = 4.400
cm_div_v = 0.7038
swing_div_v = 0.1562
p_div_cml_mw = 1.734
# FO levels -0.047..1.202 V, FB levels -0.025..1.169 V
cm_quad_v = 0.7063
```
