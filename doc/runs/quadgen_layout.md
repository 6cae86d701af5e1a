# Run: quadgen layout, drc, lvs, pex and div2

The layout of `spice/quadgen.sp` as of commit a49be4a, with a CML preamplifier after each latch and one AC-coupled
self-biased inverter in each converter, is drawn by `layout/quadgen.tcl` with the kit's Magic device generators.
It is finished by `layout/finish_gds.py` (EXTBlock over the rppd bodies, Rppd.d) and extracted by `signoff
extract`. The schematic has no wire-load capacitors, because extraction supplies them. Every figure below is from
layout commit 0fd7ada, run on 2026-12-23 between 13:40 and 13:55 UTC, unless a row names another commit. The
schematic figures are from commit 386d9ad, whose `spice/` and `benches/` equal those of 0fd7ada.

    make div2-layout
    BENCH_WORKERS=2 signoff run signoff/quadgen.toml
    BENCH_WORKERS=2 signoff sim signoff/quadgen.toml div2 --corner ss     # and tt, ff
    CORNER=ss BENCH_WORKERS=2 python3 benches/div2.py                     # schematic, and tt, ff
    $PYTHON_EXE layout/net_caps.py build/extracted/quadgen.spice NET ... --couplings 0.04
    $PYTHON_EXE layout/finish_gds.py build/layout/quadgen.gds --plot doc/plots/quadgen_layout.png --width 640

## 1. Verdicts

`signoff run signoff/quadgen.toml` ended in SIGNOFF PASS with the verdicts below.

| check | verdict | note |
|---|---|---|
| lock | PASS | 2 of 2 items |
| drc | PASS | kit KLayout deck; density and antenna rules not run by signoff |
| lvs | PASS | Magic extraction matched by netgen against `spice/quadgen.sp` |
| pex | PASS | capacitance only (parasitics = "c") |
| spec (div2_quad_err) | met | 0.1284, 0.1514 and 0.0919 deg at tt, ss and ff (section 5) |
| faults | PASS | quadgen_load_spacing caught by drc, EXTB.b at (61.55, 33.6) |
| lef, rebuilt, goals | N/A | nothing to judge for this block |

The block measures 123.1 x 123.0 um. The figures of the run are listed below.

| figure | value |
|---|---|
| quadgen.area_um2 | 15143 |
| quadgen.wiring_fF | 945 |

## 2. Floorplan

The block has four bands. From the bottom they hold the clock coupling and bias parts, the two latches, the two
preamplifiers and the four converters. The first two bands are drawn as before and are described here only where
they changed.

The bottom band holds the bias MIM (XCcb) at the centre with the two clock MIMs (XCckp, XCckn) either side of it.
The clock and divider resistors stand at the two ends as vertical rppd segments in series (XRckp and XRckn two of
19 um, XRcb1 two of 15 um, XRcb2 three of 26.667 um).

The master and the slave latch stand side by side, 31.2 um apart and centred on the block, each in four rows
(tail, clock pair, data and cross-coupled pairs, loads) with its pairs ABBA. The clock tracks and the latch output
tracks (mn, mp, sn, sp) run across both latches with a grounded track beside every one of them. The output tracks
now end at the outermost preamplifier input riser and latch load, 11.4 and 91.35 um from the left edge.

Each preamplifier sits midway between the inputs of its two converters, pm under the I pair and ps under the Q
pair. ps is pm moved by one pair pitch (59.0 um), so both are drawn alike. A preamplifier is one row, centred on
the pair ABBA (XMpm1, XMpm2, XMpm2, XMpm1), with a load 9 um either side and a five-finger half of the tail 14.1
um either side. The loads and drains of the output that feeds the left converter (pmp, psp) lie left of the centre
and those of the other output right of it. The inputs rise on Metal4 from the latch output tracks 7.5 um either
side of the centre, and both risers cross both input tracks. The two outputs run on Metal3 between grounded
tracks, each spanning from the input of the left converter to that of the right one. Every output thus reaches its
converter 14.75 um from the preamplifier centre and is crossed by the same stubs. VBN reaches the preamplifier
band through one Metal4 line at the left edge, and a substrate tap strip runs under its VSS track
(doc/notes/lay-05).

The four converter tiles (i2, i1, q2, q1 from the left, outputs IN, IP, QN, QP) are translated copies, 2.7 um
apart. Each tile holds, from the bottom, a channel for its own x and output, the PMOS half b (20 fingers), the VDD
rail with its well tap, the PMOS half a (20 fingers) and the keeper PMOS, a channel, the NMOS (16 fingers) and the
keeper NMOS, the VSS rail and the 20 x 20 um coupling MIM. The feedback resistor (0.5 x 38 um) runs up the left
side with the input and x lines. The two output tracks of a pair span both of its tiles between grounded tracks.
Grounded Metal4 lines run the full height at both edges of every tile, and a grounded TopMetal1 and Metal5 strip
stands left of every tile and right of the last, so every MIM plate and tab has the same neighbours. The outputs
leave on Metal4 at the top edge. The tile VDD rail joins the latch VDD rail through Metal4 at both block edges.

![quadgen layout](../plots/quadgen_layout.png)

## 3. Per-net capacitance

The total extracted capacitance of each net, coupling included, is listed below.

| nets | fF |
|---|---|
| mn, mp, sn, sp | 49.90, 50.63, 50.40, 50.20 |
| gckp, gckn | 31.53, 31.42 |
| CKP, CKN (pins, on the clock MIMs) | 9.09, 9.09 |
| ckb | 20.75 |
| tlm, tls | 25.66, 25.68 |
| slm, sls | 28.81, 28.81 |
| hlm, hls | 26.62, 26.65 |
| tpm, tps | 23.86, 23.86 |
| pmp, pmn, psp, psn | 28.10, 28.04, 28.10, 28.02 |
| xi2, xi1, xq2, xq1 | 29.37, 29.38, 29.38, 29.38 |
| IN, IP, QN, QP | 68.41, 68.41, 68.41, 68.40 |

The latch outputs carry about 50 fF, against 59.4 to 60.1 fF on the layout of the former netlist (commit 25980aa),
because they now reach only the preamplifiers. The four preamplifier outputs agree within 0.08 fF, and the
converter nets within 0.01 fF.

## 4. Coupling between signal nets

The couplings between signal nets of different latches, preamplifiers or converters are listed below. Those inside
one converter (for example IP and xi1, 5.21 fF) are the same in all four tiles and are left out.

| nets | fF |
|---|---|
| mn-mp, sn-sp | 6.62, 6.61 |
| mp-sp | 4.13 |
| mp-sn | 3.93 |
| mn-sp | 3.63 |
| mn-sn | 3.36 |
| mn-pmp, mp-pmn (sn-psp, sp-psn alike) | 1.30, 1.40 |
| pmp-pmn, psp-psn | 0.68, 0.68 |
| IP-IN, QP-QN | 9.19, 9.19 |
| any I net with any Q net | below 0.04 |

The imbalance that reaches a latch's differential output, (C(mp,sp) - C(mp,sn)) - (C(mn,sp) - C(mn,sn)) for the
master and the same for the slave, is -0.07 fF for both latches. mp-pmn exceeds mn-pmp by 0.10 fF, because in the
ABBA row three drain columns of pmn face a gate stub of mp and only two of pmp face one of mn.

## 5. div2 bench

The div2 bench drives the block alone, with no mismatch, from a 3.875 GHz CML source (cmlbuf a fully switched, 0.4
V a side open-circuit behind 810 ohm). The row div2_quad_err asks for at most 2 deg. The extraction of commit
0fd7ada gave the following in `signoff run` and again in `signoff sim ... div2 --corner C` at each corner.

| corner | quad_err (deg) | ip>qp | qp>in | in>qn | qn>ip | duty (%) | quadgen power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0.1284 | 90.073 | 89.909 | 90.099 | 89.918 | 49.00 | 11.305 |
| ss | 0.1514 | 90.088 | 89.872 | 90.089 | 89.950 | 48.95 to 48.97 | 8.629 |
| ff | 0.0919 | 90.058 | 89.942 | 90.063 | 89.937 | 49.36 to 49.37 | 15.119 |

The schematic with the same source gave the figures below.

| corner | quad_err (deg) | ip>qp | qp>in | in>qn | qn>ip | duty (%) | quadgen power (mW) |
|---|---|---|---|---|---|---|---|
| tt | 0.0879 | 90.055 | 89.946 | 90.038 | 89.961 | 49.46 to 49.47 | 10.459 |
| ss | 0.1013 | 90.066 | 89.946 | 90.047 | 89.940 | 49.49 to 49.50 | 8.077 |
| ff | 0.0642 | 90.038 | 89.966 | 90.036 | 89.959 | 49.75 to 49.76 | 14.135 |

The layout adds 0.03 to 0.05 deg to the block's own quadrature error and lowers the duty cycle by 0.4 to 0.5
points. It draws 0.85 mW more than the schematic at tt.

The first draw (commit 386d9ad) had the grounded TopMetal1 strips only at the two ends of each pair, with both
tiles of a pair side by side. The right tile of a pair then faced a strip and the left one faced its partner, so
pmn and psn carried 0.55 to 0.58 fF and xi1 and xq1 0.82 fF more than their partners. IP and QP came about 0.2 deg
after their places against IN and QN, and `signoff run` gave the figures below.

| corner | quad_err (deg) | ip>qp | qp>in | in>qn | qn>ip |
|---|---|---|---|---|---|
| tt | 0.2440 | 90.082 | 89.784 | 90.105 | 90.028 |
| ss | 0.3135 | 90.110 | 89.708 | 90.091 | 90.090 |
| ff | 0.1951 | 90.078 | 89.830 | 90.082 | 90.010 |

## 6. Not done

No dummy devices are drawn at the row ends. The extraction holds no wire resistance, so the equal track from each
preamplifier output to its converter is drawn but not simulated. Mismatch was not simulated, and the quad bench of
baztailpll, which judges the quadrature and duty rows with mismatch on this extraction, was not run. Density and
antenna rules were not run.
