# Run: quadgen layout, drc, lvs, pex and div2

The layout of the resized `spice/quadgen.sp` is drawn by `layout/quadgen.tcl` with the kit's Magic device
generators, finished by `layout/finish_gds.py` (EXTBlock over the rppd bodies, Rppd.d) and extracted by
`signoff extract`. The schematic has no wire-load capacitors, because extraction supplies them. The verdicts,
the latch-output capacitances and the div2 figures of the final layout are from commit 25980aa, 2026-12-22
22:00 to 22:10 UTC, where the latch tails carry 1.2 mA into 470 ohm loads (doc/notes/lay-04). The other
figures are from layout commit cce2f9b, 21:34 UTC, whose latches drew 800 uA into 700 ohm, unless a row names
another commit.

    make div2-layout
    signoff run signoff/quadgen.toml --only drc,lvs,pex
    signoff sim signoff/quadgen.toml div2 --corner tt      # and ss, ff
    CORNER=ss python3 benches/div2.py                      # schematic, and tt, ff
    $PYTHON_EXE layout/net_caps.py build/extracted/quadgen.spice NET ... --couplings 0.04
    $PYTHON_EXE layout/finish_gds.py build/layout/quadgen.gds --plot doc/plots/quadgen_layout.png --width 640

## 1. Verdicts

The drawn checks of `signoff/quadgen.toml` gave the following verdicts. Lock, lef and the spec row were not
run.

| check | verdict | note |
|---|---|---|
| drc | PASS | kit KLayout deck; density and antenna rules not run by signoff |
| lvs | PASS | Magic extraction matched by netgen against the resized netlist |
| pex | PASS | capacitance only (parasitics = "c") |
| div2 at tt, ss, ff | met | 0.22, 0.19 and 0.21 deg on the extraction of 25980aa (section 5); cce2f9b did not divide at ss |

The block measures 117.7 x 124.7 um. The figures of the run are listed below.

| figure | value |
|---|---|
| quadgen.area_um2 | 14673 |

## 2. Floorplan

The block has three bands. The clock coupling and bias parts are at the bottom, the two latches in the middle
and the four converters on top.

The bottom band holds the bias MIM (XCcb) at the centre with the two clock MIMs (XCckp, XCckn) either side of
it. The clock and divider resistors stand at the two ends as vertical rppd segments in series (XRckp and
XRckn two of 19 um, XRcb1 two of 15 um, XRcb2 three of 26.667 um). The top plate of each clock MIM feeds its
clock track through one Metal4 line, 17 um left (gckp) and right (gckn) of the block centre.

The master and the slave latch stand side by side, 31.2 um apart and centred on the block. Each latch is four
rows: tail, clock pair, data and cross-coupled pairs, loads. The clock devices are two four-finger instances a
side in the order sample, hold, hold, sample, and the eight pair instances are ABBA (d1 d2 d2 d1 x2 x1 x1 x2).
The clock tracks (gckn, gckp) and the latch output tracks (mn, mp, sn, sp) run across both latches with a
grounded track beside every one of them, so no clock or output track runs beside another signal. Every M2
stub to these groups is carried to the far side of its group, so each net crosses the others alike.

The converters are two cross-coupled pairs (i2 and i1, then q2 and q1), each tile being a PMOS row, a channel,
an NMOS row, the first coupling MIM (20 x 20 um) and the second (16 x 16 um) above it, with both 38 um
feedback resistors up the left side. The I pair is a translated copy of the Q pair. The two output tracks of a
pair span both of its tiles between grounded tracks. Grounded Metal4 lines run the full height at both edges of
every tile, and grounded TopMetal1 and Metal5 strips stand left of each pair and right of the last tile, so the
MIM plates of one pair never face those of the other. The outputs leave on Metal4 at the top edge.

![quadgen layout](../plots/quadgen_layout.png)

## 3. Per-net capacitance

The total extracted capacitance of each net, coupling included, is listed below for the first layout
(commit 6fa01df, former netlist) and for this one.

| nets | 6fa01df (fF) | cce2f9b (fF) |
|---|---|---|
| mn, mp, sn, sp | 36.06, 36.38, 36.11, 36.27 | 59.58, 59.18, 59.71, 59.05 (25980aa: 59.68, 59.82, 60.08, 59.40) |
| clocks at the latches (CKP, CKN before; gckp, gckn now) | 19.59, 19.58 | 31.22, 31.11 |
| CKP, CKN (pins, now on the clock MIMs) | | 9.08, 9.08 |
| ckb | | 20.18 |
| tlm, tls | 13.66, 13.66 | 24.40, 24.42 (25980aa: 25.66, 25.68) |
| slm, sls | 17.73, 17.73 | 28.81, 28.81 |
| hlm, hls | 16.13, 16.13 | 26.61, 26.65 |
| xi2, xi1, xq2, xq1 | 8.55, 8.53, 8.53, 8.48 | 15.07, 15.85, 15.08, 15.85 |
| yi2, yi1, yq2, yq1 | | 16.15, 16.14, 16.15, 16.14 |
| ai2, ai1, aq2, aq1 | 8.04, 8.03, 8.02, 8.03 | 30.98, 30.95, 30.97, 30.95 |
| bi2, bi1, bq2, bq1 | 7.61, 7.61, 7.61, 7.62 | 24.42, 24.42, 24.42, 24.42 |
| IN, IP, QN, QP | 9.62, 9.62, 9.62, 9.68 | 50.42, 50.37, 50.42, 50.36 |

The latch outputs carry about 59 fF each, against 36 fF before. The larger devices of the resized netlist
and the wider converter tiles lengthen the output tracks to 85 um, and the grounded tracks between them add
their share. The converter nets of the I and Q pairs agree within 0.02 fF, and the four latch outputs within
0.66 fF. Within a pair the first tile's xi is 0.78 fF lighter than the second's, equally in both pairs.

## 4. Coupling between signal nets

The couplings between signal nets of different latches or converters are listed below.
The couplings inside one converter chain (for example xi1 and yi1, 2.18 fF) and between a latch output and
its own converter's input are the same in all four tiles and are left out.

| nets | 6fa01df (fF) | cce2f9b (fF) |
|---|---|---|
| mn-mp, sn-sp | 8.85, 8.82 | 6.65, 6.56 |
| mp-sn | 7.66 | 3.63 |
| mn-sp | 1.85 | 3.69 |
| mp-sp | 1.86 | 3.86 |
| mn-sn | 1.59 | 3.33 |
| IP-IN, QP-QN | | 9.79, 9.79 |
| xi1-xi2, xq1-xq2 | 0.28 (xi1-xi2) | 0.50, 0.50 |
| xi1-xq2 | 0.28 (xq2-xi1) | below 0.04 |

The imbalance that reaches a latch's differential output, (C(mp,sp) - C(mp,sn)) - (C(mn,sp) - C(mn,sn)) for
the master and the same for the slave, is -0.13 fF for both latches now, against -6.06 fF before
(doc/notes/lay-03). IP-IN and QP-QN are the two output tracks of a pair, which run side by side over both
tiles and carry opposite phases.

## 5. div2 bench

The div2 bench drives the block alone, with no mismatch, from a 3.875 GHz CML source. The source is cmlbuf a
fully switched, 0.4 V a side open-circuit behind 810 ohm, a wave with 60 ps edges that starts at its mean. It
gave the following on the extraction of commit 25980aa (`signoff sim signoff/quadgen.toml div2`, all three
corners in one run). The row div2_quad_err asks for at most 2 deg.

| corner | quad_err (deg) | ip>qp | qp>in | in>qn | qn>ip | duty (%) | quadgen power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0.2159 | 90.108 | 89.805 | 90.011 | 90.075 | 49.27 to 49.30 | 7.501 |
| ss | 0.1904 | 90.084 | 89.829 | 90.022 | 90.064 | 48.98 to 48.99 | 5.815 |
| ff | 0.2094 | 90.117 | 89.814 | 89.967 | 90.102 | 49.41 to 49.44 | 9.405 |

The schematic with the same source (`CORNER=C python3 benches/div2.py`, commit 25980aa) gives 0.0982, 0.1069
and 0.0654 deg at tt, ss and ff, with duty cycles of 49.58 to 49.60, 49.55 to 49.57 and 49.70 % and 6.287,
5.048 and 7.767 mW. The layout adds about 0.1 deg to the block's own quadrature error at every corner, with
qp>in the shortest spacing, and 1.3 mW at tt.

The former div2 source was a pulse of 0.21 V a side behind 810 ohm, which started one clock side at each level
and gave quadgen about half of cmlbuf's real drive (doc/notes/lay-04). With it, and with latches of 800 uA into
700 ohm, the bench gave the figures below.

| netlist | corner | quad_err (deg) | ip>qp | qp>in | in>qn | qn>ip | fout (GHz) |
|---|---|---|---|---|---|---|---|
| extracted, cce2f9b | tt | not measured (ip: 11 rising, 10 falling edges after 23.23 ns, about 20 expected) | | | | | |
| extracted, cce2f9b | ss | not measured (ip: no edges after 23.23 ns) | | | | | |
| extracted, cce2f9b | ff | 14.83 | 83.711 | 96.119 | 83.143 | 96.734 | 1.9372 |
| schematic | tt | 17.85 | 77.360 | 102.637 | 77.331 | 102.667 | 1.93923 |
| schematic | ss | 22.16 | 73.395 | 106.872 | 73.370 | 106.623 | 1.93966 |
| schematic | ff | 11.57 | 82.523 | 97.621 | 82.351 | 97.647 | 1.93866 |
| extracted, 6fa01df (former netlist) | ss | 5.69 | 92.38 | 84.31 | 95.36 | 87.95 | 1.9375 |

## 6. Not done

No dummy devices are drawn at the row ends. The innermost pair instances of the two latches are 7.4 um apart
centre to centre, so a dummy one pair pitch (3.4 um) beyond each would need the latches 2.8 um further apart,
which lengthens every latch output track. The latch-output load was not brought under about 59 fF, because the tracks must reach the four
tile inputs across the block width.
