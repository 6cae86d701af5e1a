# Divider bench at ss

## 1. Run

    SIGNOFF_DIR=/tmp/runs/divider/ss CORNER=ss BENCH_WORKERS=1 python3 benches/divider.py

The run was made from the root of the worktree with the tree as committed in 343fa58. It started on 2026-12-23
at 20:59 UTC and ended without a failure message (its status was not recorded) after 1215 s of wall time, one ngspice process at a time on a
machine shared with other benches. The corner is ss models at 1.14 V and 105 C with wcs resistors and capacitors, from the stand-alone header of `benches/spicerun.py`.
Every figure is a schematic figure.

A sine on each tank side (0.1731 V, the corner's fundamental from `doc/runs/quad_tank.md`) drives cmlbuf
through 87.7 ohm, the tank's resistance a side. Cmlbuf clocks div23_cml, and cells 2 to 4 are div23_tspc. FBC
is cell 4's MODOUT through sg13g2_inv_1 and sg13g2_inv_2, with 1 fF between them and 40 fF on FBC as in
pll_top, and FB carries 30 fF. Cells 2 to 4 and the two inverters are powered through a 200 ps ramp, because
the TSPC loops have no unique operating point. Every deck carries the solver aid (`spicerun.OP_AID`). Each
point is a transient of 7.5 FB periods at 50 steps an input period. Counts, levels and FBC are read over the
three FB periods after the second. FBC's lead is FB's rising edge less the last FBC rising edge before it, both
at vdd/2, and its high time runs from that edge to FBC's next falling edge. The fastest band (4.106 GHz) is the
top of band 0 over the tuning window in the vco bench records, and the margin point (4.311 GHz) is 1.05 times
that. fmax is the last 0.2 GHz sweep point at which it and every lower point divide right for both N.

## 2. Results

Both ratios are right at every listed point, including the margin point, and the divider works up to
fmax = 4.800 GHz. The first failing sweep point is 5.0 GHz, where N = 30 counts 11, 45 and 11. At 3.875 GHz and
N = 31 the clock at div23_cml has a common mode of 0.7038 V and 0.1564 V a side, div23_cml takes 1.921 mW, and
quadgen's clock common mode from its own cmlbuf is 0.7047 V.

The next table compares the run with the bench's last record, made on 2026-12-22 with the self-biased FO
converter (`git show 3539a89:doc/runs/divider_ss.md`).

| figure | FO converter on a VBN tail | self-biased converter |
|---|---|---|
| fmax (GHz)                                 | 4.800 | 4.400 |
| div23_cml power at 3.875 GHz, N = 31 (mW)  | 1.921 | 1.734 |
| FBC high, least at 3.875 GHz (ns)          | 2.0340 | 2.0337 |
| FBC ahead of FB at 3.875 GHz (ns)          | 3.025 to 3.030 | 2.995 to 3.000 |
| clock swing a side at div23_cml (V)        | 0.1564 | 0.1562 |

FBC's figures at each point, in steady division, are listed below.

| input (GHz) | N | FBC high (ns) | FBC ahead of FB (ns) | in input periods |
|---|---|---|---|---|
| 3.750 | 30 | 2.102 | 3.145 | 11.80 |
| 3.750 | 31 | 2.105 | 3.150 | 11.81 |
| 3.875 | 30 | 2.034 | 3.025 | 11.72 |
| 3.875 | 31 | 2.037 | 3.029 to 3.030 | 11.74 |
| 4.106 | 30 | 1.919 | 2.823 | 11.59 |
| 4.106 | 31 | 1.922 | 2.827 | 11.61 |
| 4.311 | 30 | 1.828 | 2.662 | 11.47 |
| 4.311 | 31 | 1.830 | 2.665 | 11.49 |
| 4.400 | 30 | 1.791 | 2.597 | 11.43 |
| 4.400 | 31 | 1.793 | 2.600 | 11.44 |

## 3. Output as printed

```
drive_amp_v = 0.1731
drive_r_ohm = 87.7
# 3.750GHz N=30: counts [30, 30, 30], FB -0.018..1.166 V, FBC high 2.102 ns, ahead of FB 3.145..3.145 ns (11.80..11.80 input periods)
# 3.750GHz N=31: counts [31, 31, 31], FB -0.018..1.166 V, FBC high 2.105 ns, ahead of FB 3.150..3.150 ns (11.81..11.81 input periods)
# 3.875GHz N=30: counts [30, 30, 30], FB -0.018..1.165 V, FBC high 2.034 ns, ahead of FB 3.025..3.025 ns (11.72..11.72 input periods)
# 3.875GHz N=31: counts [31, 31, 31], FB -0.018..1.166 V, FBC high 2.037 ns, ahead of FB 3.029..3.030 ns (11.74..11.74 input periods)
# 3.875GHz N=31 (with quadgen): counts [31, 31, 31], FB -0.018..1.166 V, FBC high 2.037 ns, ahead of FB 3.029..3.030 ns (11.74..11.74 input periods)
# 4.106GHz N=30: counts [30, 30, 30], FB -0.018..1.164 V, FBC high 1.919 ns, ahead of FB 2.823..2.823 ns (11.59..11.59 input periods)
# 4.106GHz N=31: counts [31, 31, 31], FB -0.018..1.165 V, FBC high 1.922 ns, ahead of FB 2.827..2.827 ns (11.61..11.61 input periods)
# 4.311GHz N=30: counts [30, 30, 30], FB -0.018..1.163 V, FBC high 1.828 ns, ahead of FB 2.662..2.662 ns (11.47..11.47 input periods)
# 4.311GHz N=31: counts [31, 31, 31], FB -0.018..1.163 V, FBC high 1.830 ns, ahead of FB 2.665..2.665 ns (11.49..11.49 input periods)
# 4.400GHz N=30: counts [30, 30, 30], FB -0.018..1.162 V, FBC high 1.791 ns, ahead of FB 2.597..2.597 ns (11.43..11.43 input periods)
# 4.400GHz N=31: counts [31, 31, 31], FB -0.018..1.163 V, FBC high 1.793 ns, ahead of FB 2.600..2.600 ns (11.44..11.44 input periods)
divides_3750mhz = 1
divides_3875mhz = 1
divides_4400mhz = 1
divides_margin = 1   (4.311 GHz, 1.05 x the fastest band)
fbc_high_min_ns_3875 = 2.0340
fbc_ahead_min_ns_3875 = 3.0254
fbc_ahead_max_ns_3875 = 3.0295
fbc_high_min_ns_fastest = 1.9194
fbc_ahead_min_ns_fastest = 2.8229
fbc_ahead_max_ns_fastest = 2.8267
fastest_band_ghz = 4.106
# first failing sweep point 5.00 GHz: counts [11, 45, 11] (expected 30)
fmax_ghz = 4.800
cm_div_v = 0.7038
swing_div_v = 0.1564
p_div_cml_mw = 1.921
# FO levels -0.041..1.211 V, FB levels -0.018..1.166 V
cm_quad_v = 0.7047
```
