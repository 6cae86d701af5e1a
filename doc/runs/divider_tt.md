# Divider bench at tt

## 1. Run

    SIGNOFF_DIR=/tmp/runs/divider/tt CORNER=tt BENCH_WORKERS=1 python3 benches/divider.py

The run was made from the root of the worktree with the tree as committed in 1b68171. It started on 2026-12-23
at 20:30 UTC and exited with status 0 after 1706 s of wall time, one ngspice process at a time on a
machine shared with other benches. The corner is tt models at 1.2 V and 25 C with typical resistors and capacitors, from the stand-alone header of `benches/spicerun.py`.
Every figure is a schematic figure.

A sine on each tank side (0.1931 V, the corner's fundamental from `doc/runs/quad_tank.md`) drives cmlbuf
through 87.6 ohm, the tank's resistance a side. Cmlbuf clocks div23_cml, and cells 2 to 4 are div23_tspc. FBC
is cell 4's MODOUT through sg13g2_inv_1 and sg13g2_inv_2, with 1 fF between them and 40 fF on FBC as in
pll_top, and FB carries 30 fF. Cells 2 to 4 and the two inverters are powered through a 200 ps ramp, because
the TSPC loops have no unique operating point. Every deck carries the solver aid (`spicerun.OP_AID`). Each
point is a transient of 7.5 FB periods at 50 steps an input period. Counts, levels and FBC are read over the
three FB periods after the second. FBC's lead is FB's rising edge less the last FBC rising edge before it, both
at vdd/2, and its high time runs from that edge to FBC's next falling edge. The fastest band (4.165 GHz) is the
top of band 0 over the tuning window in the vco bench records, and the margin point (4.373 GHz) is 1.05 times
that. fmax is the last 0.2 GHz sweep point at which it and every lower point divide right for both N.

## 2. Results

Both ratios are right at every listed point, including the margin point, and the divider works up to
fmax = 6.600 GHz. The first failing sweep point is 6.8 GHz, where FB gives only five rising edges. At 3.875 GHz
and N = 31 the clock at div23_cml has a common mode of 0.7825 V and 0.1771 V a side, div23_cml takes
2.639 mW, and quadgen's clock common mode from its own cmlbuf is 0.7831 V.

The next table compares the run with the bench's last record, made on 2026-12-22 with the self-biased FO
converter (`git show 3539a89:doc/runs/divider_tt.md`).

| figure | FO converter on a VBN tail | self-biased converter |
|---|---|---|
| fmax (GHz)                                 | 6.600 | 6.000 |
| div23_cml power at 3.875 GHz, N = 31 (mW)  | 2.639 | 2.442 |
| FBC high, least at 3.875 GHz (ns)          | 2.0388 | 2.0389 |
| FBC ahead of FB at 3.875 GHz (ns)          | 3.192 to 3.196 | 3.168 to 3.171 |
| clock swing a side at div23_cml (V)        | 0.1771 | 0.1755 |

The cell takes 0.197 mW more than before, which puts it 0.14 mW above the 2.5 mW aimed at (note cml-10 gives
the smaller tails that were tried). FBC's lead on FB grows
by 24 ps.

FBC's figures at each point, in steady division, are listed below.

| input (GHz) | N | FBC high (ns) | FBC ahead of FB (ns) | in input periods |
|---|---|---|---|---|
| 3.750 | 30 | 2.108 | 3.312 | 12.42 |
| 3.750 | 31 | 2.110 | 3.315 | 12.43 |
| 3.875 | 30 | 2.039 | 3.192 | 12.37 |
| 3.875 | 31 | 2.041 | 3.196 | 12.38 |
| 4.165 | 30 | 1.895 | 2.941 | 12.25 |
| 4.165 | 31 | 1.897 | 2.944 | 12.26 |
| 4.373 | 30 | 1.804 | 2.781 | 12.16 |
| 4.373 | 31 | 1.806 | 2.784 to 2.785 | 12.18 |
| 4.400 | 30 | 1.792 | 2.762 | 12.15 |
| 4.400 | 31 | 1.795 | 2.765 | 12.17 |

## 3. Output as printed

```
drive_amp_v = 0.1931
drive_r_ohm = 87.6
# 3.750GHz N=30: counts [30, 30, 30], FB -0.018..1.229 V, FBC high 2.108 ns, ahead of FB 3.312..3.312 ns (12.42..12.42 input periods)
# 3.750GHz N=31: counts [31, 31, 31], FB -0.018..1.229 V, FBC high 2.110 ns, ahead of FB 3.315..3.315 ns (12.43..12.43 input periods)
# 3.875GHz N=30: counts [30, 30, 30], FB -0.017..1.229 V, FBC high 2.039 ns, ahead of FB 3.192..3.192 ns (12.37..12.37 input periods)
# 3.875GHz N=31: counts [31, 31, 31], FB -0.018..1.229 V, FBC high 2.041 ns, ahead of FB 3.196..3.196 ns (12.38..12.38 input periods)
# 3.875GHz N=31 (with quadgen): counts [31, 31, 31], FB -0.017..1.229 V, FBC high 2.041 ns, ahead of FB 3.196..3.196 ns (12.38..12.38 input periods)
# 4.165GHz N=30: counts [30, 30, 30], FB -0.018..1.229 V, FBC high 1.895 ns, ahead of FB 2.941..2.941 ns (12.25..12.25 input periods)
# 4.165GHz N=31: counts [31, 31, 31], FB -0.018..1.229 V, FBC high 1.897 ns, ahead of FB 2.944..2.944 ns (12.26..12.26 input periods)
# 4.373GHz N=30: counts [30, 30, 30], FB -0.018..1.229 V, FBC high 1.804 ns, ahead of FB 2.781..2.781 ns (12.16..12.16 input periods)
# 4.373GHz N=31: counts [31, 31, 31], FB -0.018..1.229 V, FBC high 1.806 ns, ahead of FB 2.784..2.785 ns (12.18..12.18 input periods)
# 4.400GHz N=30: counts [30, 30, 30], FB -0.018..1.229 V, FBC high 1.792 ns, ahead of FB 2.762..2.762 ns (12.15..12.15 input periods)
# 4.400GHz N=31: counts [31, 31, 31], FB -0.018..1.229 V, FBC high 1.795 ns, ahead of FB 2.765..2.765 ns (12.17..12.17 input periods)
divides_3750mhz = 1
divides_3875mhz = 1
divides_4400mhz = 1
divides_margin = 1   (4.373 GHz, 1.05 x the fastest band)
fbc_high_min_ns_3875 = 2.0388
fbc_ahead_min_ns_3875 = 3.1922
fbc_ahead_max_ns_3875 = 3.1956
fbc_high_min_ns_fastest = 1.8950
fbc_ahead_min_ns_fastest = 2.9409
fbc_ahead_max_ns_fastest = 2.9443
fastest_band_ghz = 4.165
# first failing sweep point 6.80 GHz: only 5 FB rising edges
fmax_ghz = 6.600
cm_div_v = 0.7825
swing_div_v = 0.1771
p_div_cml_mw = 2.639
# FO levels -0.041..1.268 V, FB levels -0.018..1.229 V
cm_quad_v = 0.7831
```
