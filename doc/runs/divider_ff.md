# Divider bench at ff

## 1. Run

    CORNER=ff BENCH_WORKERS=1 python3 benches/divider.py

The run started on 2026-12-22 at 05:40 UTC and exited with status 0 after 1203 s of wall time, one ngspice
process at a time on a machine shared with other benches. The corner is ff models at 1.26 V and -40 C with bcs
resistors and capacitors, from the stand-alone header of `benches/spicerun.py`. Every figure is a schematic
figure.

A sine on each tank side (0.2146 V, the corner's fundamental from `doc/runs/quad_tank.md`) drives cmlbuf
through 87.5 ohm, the tank's resistance a side. Cmlbuf clocks div23_cml, and cells 2 to 4 are div23_tspc. FBC
is cell 4's MODOUT through sg13g2_inv_1 and sg13g2_inv_2, with 1 fF between them and 40 fF on FBC as in
pll_top, and FB carries 30 fF. Cells 2 to 4 and the two inverters are powered through a 200 ps ramp, because
the TSPC loops have no unique operating point. Each point is a transient of 7.5 FB periods at 50 steps an
input period. Counts, levels and FBC are read over the three FB periods after the second. FBC's offset is FB's
rising edge less the last FBC rising edge before it, both at vdd/2, and its high time runs from that edge to
FBC's next falling edge. The 3.875 GHz point is the top of the landing range, and the fastest band (4.216 GHz)
is the top of band 0 over the tuning window in the vco bench records. fmax is the last 0.2 GHz sweep point at
which it and every lower point divide right for both N.

## 2. Results

Both ratios are right at every listed point, and the divider works up to fmax = 6.800 GHz (7.000 GHz with the
former 0.4 V drive). At 3.875 GHz and N = 31 the clock at div23_cml has a common mode of 0.8757 V and 0.1826 V
a side, div23_cml takes 3.019 mW, and quadgen's clock common mode from its own cmlbuf is 0.8765 V.

FBC's figures at each point, in steady division, are listed below.

| input (GHz) | N | FBC high (ns) | FBC ahead of FB (ns) | in input periods |
|---|---|---|---|---|
| 3.750 | 30 | 2.117 | 3.415 | 12.81 |
| 3.750 | 31 | 2.118 | 3.417 | 12.81 |
| 3.875 | 30 | 2.048 | 3.294 | 12.77 |
| 3.875 | 31 | 2.049 | 3.297 | 12.77 |
| 4.216 | 30 | 1.881 | 3.002 | 12.66 |
| 4.216 | 31 | 1.882 | 3.005 | 12.67 |
| 4.400 | 30 | 1.801 | 2.864 | 12.60 |
| 4.400 | 31 | 1.803 | 2.866 | 12.61 |

## 3. Output as printed

```
drive_amp_v = 0.2146
drive_r_ohm = 87.5
# 3.750GHz N=30: counts [30, 30, 30], FB -0.024..1.290 V, FBC high 2.117 ns, ahead of FB 3.415..3.415 ns (12.81..12.81 input periods)
# 3.750GHz N=31: counts [31, 31, 31], FB -0.025..1.291 V, FBC high 2.118 ns, ahead of FB 3.417..3.417 ns (12.81..12.81 input periods)
# 3.875GHz N=30: counts [30, 30, 30], FB -0.025..1.291 V, FBC high 2.048 ns, ahead of FB 3.294..3.294 ns (12.77..12.77 input periods)
# 3.875GHz N=31: counts [31, 31, 31], FB -0.024..1.291 V, FBC high 2.049 ns, ahead of FB 3.297..3.297 ns (12.77..12.77 input periods)
# 3.875GHz N=31 (with quadgen): counts [31, 31, 31], FB -0.025..1.291 V, FBC high 2.049 ns, ahead of FB 3.297..3.297 ns (12.77..12.77 input periods)
# 4.216GHz N=30: counts [30, 30, 30], FB -0.025..1.291 V, FBC high 1.881 ns, ahead of FB 3.002..3.002 ns (12.66..12.66 input periods)
# 4.216GHz N=31: counts [31, 31, 31], FB -0.025..1.291 V, FBC high 1.882 ns, ahead of FB 3.005..3.005 ns (12.67..12.67 input periods)
# 4.400GHz N=30: counts [30, 30, 30], FB -0.025..1.291 V, FBC high 1.801 ns, ahead of FB 2.864..2.864 ns (12.60..12.60 input periods)
# 4.400GHz N=31: counts [31, 31, 31], FB -0.025..1.291 V, FBC high 1.803 ns, ahead of FB 2.866..2.866 ns (12.61..12.61 input periods)
divides_3750mhz = 1
divides_3875mhz = 1
divides_4400mhz = 1
fbc_high_min_ns_3875 = 2.0477
fbc_ahead_min_ns_3875 = 3.2943
fbc_ahead_max_ns_3875 = 3.2967
fbc_high_min_ns_fastest = 1.8807
fbc_ahead_min_ns_fastest = 3.0023
fbc_ahead_max_ns_fastest = 3.0047
fastest_band_ghz = 4.216
# first failing sweep point 7.00 GHz: counts [31, 31, 31] (expected 30)
fmax_ghz = 6.800
cm_div_v = 0.8757
swing_div_v = 0.1826
p_div_cml_mw = 3.019
# FO levels -0.047..1.324 V, FB levels -0.024..1.291 V
cm_quad_v = 0.8765
```
