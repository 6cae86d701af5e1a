# Divider bench at tt

## 1. Run

    CORNER=tt BENCH_WORKERS=1 python3 benches/divider.py

The run started on 2026-12-22 at 03:01 UTC and exited with status 0 after 985 s of wall time, one ngspice
process at a time on a machine shared with other benches. The corner is tt models at 1.2 V and 25 C with
typical resistors and capacitors, from the stand-alone header of `benches/spicerun.py`. Every figure is a
schematic figure.

A sine on each tank side (0.1931 V, the corner's fundamental from `doc/runs/quad_tank.md`) drives cmlbuf
through 87.6 ohm, the tank's resistance a side. Cmlbuf clocks div23_cml, and cells 2 to 4 are div23_tspc. FBC
is cell 4's MODOUT through sg13g2_inv_1 and sg13g2_inv_2, with 1 fF between them and 40 fF on FBC as in
pll_top, and FB carries 30 fF. Cells 2 to 4 and the two inverters are powered through a 200 ps ramp, because
the TSPC loops have no unique operating point. Each point is a transient of 7.5 FB periods at 50 steps an
input period. Counts, levels and FBC are read over the three FB periods after the second. FBC's lead is FB's
rising edge less the last FBC rising edge before it, both at vdd/2, and its high time runs from that edge to
FBC's next falling edge. The fastest band is the top of band 0 over the tuning window in the vco bench records
(4.165 GHz). fmax is the last 0.2 GHz sweep point at which it and every lower point divide right for both N.

## 2. Results

Both ratios are right at every listed point. The divider works up to fmax = 6.000 GHz. At 3.875 GHz and N = 31
the clock at div23_cml has a common mode of 0.7824 V and 0.1755 V a side, div23_cml takes 2.442 mW, and
quadgen's clock common mode from its own cmlbuf is 0.7837 V.

FBC's figures at each point are listed below, in lock-like steady division.

| input (GHz) | N | FBC high (ns) | FBC ahead of FB (ns) | in VCO periods |
|---|---|---|---|---|
| 3.750 | 30 | 2.108 | 3.289 | 12.33 |
| 3.750 | 31 | 2.109 | 3.291 | 12.34 |
| 3.875 | 30 | 2.039 | 3.168 | 12.28 |
| 3.875 | 31 | 2.041 | 3.171 | 12.29 |
| 4.165 | 30 | 1.895 | 2.917 | 12.15 |
| 4.165 | 31 | 1.897 | 2.920 | 12.16 |
| 4.400 | 30 | 1.792 | 2.738 | 12.05 |
| 4.400 | 31 | 1.794 | 2.741 | 12.06 |

## 3. Output as printed

```
drive_amp_v = 0.1931
drive_r_ohm = 87.6
# 3.750GHz N=30: counts [30, 30, 30], FB -0.025..1.230 V, FBC high 2.108 ns, ahead of FB 3.289..3.289 ns (12.33..12.33 input periods)
# 3.750GHz N=31: counts [31, 31, 31], FB -0.025..1.230 V, FBC high 2.109 ns, ahead of FB 3.291..3.291 ns (12.34..12.34 input periods)
# 3.875GHz N=30: counts [30, 30, 30], FB -0.025..1.230 V, FBC high 2.039 ns, ahead of FB 3.168..3.168 ns (12.28..12.28 input periods)
# 3.875GHz N=31: counts [31, 31, 31], FB -0.025..1.231 V, FBC high 2.041 ns, ahead of FB 3.171..3.171 ns (12.29..12.29 input periods)
# 3.875GHz N=31 (with quadgen): counts [31, 31, 31], FB -0.025..1.230 V, FBC high 2.041 ns, ahead of FB 3.171..3.171 ns (12.29..12.29 input periods)
# 4.165GHz N=30: counts [30, 30, 30], FB -0.025..1.230 V, FBC high 1.895 ns, ahead of FB 2.917..2.917 ns (12.15..12.15 input periods)
# 4.165GHz N=31: counts [31, 31, 31], FB -0.025..1.231 V, FBC high 1.897 ns, ahead of FB 2.920..2.920 ns (12.16..12.16 input periods)
# 4.400GHz N=30: counts [30, 30, 30], FB -0.025..1.230 V, FBC high 1.792 ns, ahead of FB 2.738..2.738 ns (12.05..12.05 input periods)
# 4.400GHz N=31: counts [31, 31, 31], FB -0.025..1.230 V, FBC high 1.794 ns, ahead of FB 2.741..2.741 ns (12.06..12.06 input periods)
divides_3750mhz = 1
divides_3875mhz = 1
divides_4400mhz = 1
fbc_high_min_ns_3875 = 2.0389
fbc_lead_min_ns_3875 = 3.1684
fbc_lead_max_ns_3875 = 3.1711
fbc_high_min_ns_fastest = 1.8950
fbc_lead_min_ns_fastest = 2.9172
fbc_lead_max_ns_fastest = 2.9200
fastest_band_ghz = 4.165
# first failing sweep point 6.20 GHz: counts [38, 38, 38] (expected 31)
fmax_ghz = 6.000
cm_div_v = 0.7824
swing_div_v = 0.1755
p_div_cml_mw = 2.442
# FO levels -0.047..1.268 V, FB levels -0.025..1.231 V
cm_quad_v = 0.7837
```
