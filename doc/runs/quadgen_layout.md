# Run: quadgen layout, drc, lvs and pex

The layout is drawn by `layout/quadgen.tcl` with the kit's Magic device generators, finished by
`layout/finish_gds.py` (EXTBlock over the rppd bodies, Rppd.d) and extracted by `signoff extract`. The
schematic is `spice/quadgen.sp` without its wire-load capacitors, because extraction now supplies them.
Layout commit 6fa01df, 2026-12-22 20:21 UTC.

    make div2-layout                                          # 3.8 s wall
    signoff run signoff/quadgen.toml --only drc,lvs,pex       # 9.9 s wall, SIGNOFF PARTIAL (checks left out by --only)
    $PYTHON_EXE layout/net_caps.py build/extracted/quadgen.spice NET ...
    $PYTHON_EXE layout/finish_gds.py build/layout/quadgen.gds --plot doc/plots/quadgen_layout.png

## 1. Verdicts

The drawn checks of `signoff/quadgen.toml` gave the following verdicts. The div2 bench, lock, lef and the spec
row were not run.

| check | verdict | note |
|---|---|---|
| drc | PASS | kit KLayout deck; density and antenna rules not run by signoff |
| lvs | PASS | Magic extraction matched by netgen |
| pex | PASS | capacitance only (parasitics = "c") |

| figure | value |
|---|---|
| quadgen.area_um2 | 4959.3 (65.4 x 75.8 um) |
| quadgen.wiring_fF | 334.3 |

## 2. Floorplan

The two latches sit side by side at the bottom, the master under tiles 0 and 1 and the slave under tiles 2 and
3. Each latch is four rows of NMOS devices and load resistors with M3 channels between them, and its pairs are
drawn as single fingers in ABBA order. The clock, bias and latch-output tracks run across both latches, so each
net of a differential pair has the same track length. Grounded M3 tracks flank the clock group and the output
group, so every track of a group has two neighbours. The four CML-to-CMOS converters are one tile repeated at a
15.6 um pitch: PMOS row, channel, NMOS row, VSS rail, coupling MIM, with the 38 um feedback rppd up the left
side. Each tile input is an M4 line from the output tracks to the MIM bottom plate, and every such line spans
the same height. Grounded M4 lines between the tiles separate each input from the neighbouring output, and the
outputs leave on M4 at the top edge.

![quadgen layout](../plots/quadgen_layout.png)

## 3. Extracted capacitance

The total wiring capacitance of each net, coupling included, is listed below (net_caps.py on the extracted
netlist of this run).

| nets | capacitance (fF) |
|---|---|
| CKP, CKN | 19.59, 19.58 |
| VBN | 11.99 |
| tlm, tls | 13.66, 13.66 |
| slm, sls | 17.73, 17.73 |
| hlm, hls | 16.13, 16.13 |
| mn, mp, sn, sp | 36.06, 36.38, 36.11, 36.27 |
| xi1, xi2, xq1, xq2 | 8.53, 8.55, 8.48, 8.53 |
| ai1, ai2, aq1, aq2 | 8.03, 8.04, 8.03, 8.02 |
| bi1, bi2, bq1, bq2 | 7.61, 7.61, 7.62, 7.61 |
| IP, IN, QP, QN | 9.62, 9.62, 9.68, 9.62 |

The latch outputs carry about 36 fF each against the 4 fF wire load of the schematic, because the tracks
between the two latches are 57 um long. The spread between them is 0.32 fF. The extraction also holds eight
floating nets, the bodies of the rppd resistors, with a few tenths of a femtofarad of coupling each.

## 4. Not done

The div2 bench has not been run on this extraction, so the effect of the heavier latch outputs on the
quadrature and on the divider's speed at ss is not known. No dummy devices are drawn at the row ends. The
space above each coupling MIM, beside the feedback resistor, is empty.
