# Divider bench at the corner crossings

This record is history. The current record of the crossings is `doc/runs/crossings.md`, written by `make crossings`.

## 1. Runs

The divider bench drives cmlbuf d, div23_cml and the three div23_tspc cells from a sine on each side through the
tank's resistance, at the tank's own amplitude, with FB and FBC loaded as in the chip. These runs are outside CI,
and every figure is a schematic figure. They were made on 2026-12-22 from the project root at commit 41cf0d2,
which carries the bench as reworked in f783eb9 ("Quad and divider benches driven from the tank's own amplitude
and resistance"). The corner headers are those listed in `doc/runs/crossings_vco.md` section 1.

The bench as committed refuses the crossings, because its drive table (`quad.TANK`) and its fastest-band table
(`divider.FASTEST_BAND`) hold only tt, ss and ff. Each of these commands exited with status 2 and no simulation.

    CORNER=ss_cold    BENCH_WORKERS=2 python3 benches/divider.py     # no fastest-band frequency recorded
    CORNER=ff_hot_low BENCH_WORKERS=2 python3 benches/divider.py     # likewise
    CORNER=ss_bcs     BENCH_WORKERS=2 python3 benches/divider.py     # likewise
    CORNER=ff_wcs     BENCH_WORKERS=2 python3 benches/divider.py     # likewise

The bench was therefore run with the crossing's values supplied on the command line. The corner table of
`spicerun` is widened by the crossings so that the mismatch header of the quad bench can be built, and nothing
else in the bench changes.

    CORNER=<crossing> BENCH_WORKERS=2 python3 -c "import sys; sys.path.insert(0, 'benches'); import spicerun as sr, quad; sr.CORNERS.update(sr.CROSSINGS); quad.TANK['<crossing>'] = (<amplitude>, <resistance>); import divider; divider.FASTEST_BAND['<crossing>'] = <fastest>; sys.exit(divider.main())"

The supplied values are listed in the next table. The amplitude is the fundamental a side from
`quad.py --tank` at the crossing (`doc/runs/crossings_quad.md` section 2), the resistance is half of the vco
bench's rp_diff_ohm and the fastest frequency is the larger of fmax_filter and fmax_fallback at the crossing
(`doc/runs/crossings_vco.md`).

| value | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| amplitude a side (V)    | 0.1803 | 0.1930 | 0.1956 | 0.1882 |
| resistance a side (ohm) | 90.9   | 84.8   | 88.9   | 86.5   |
| fastest band (GHz)      | 4.063  | 4.173  | 4.277  | 3.997  |
| start (UTC) and exit status | 04:46, 1 | 04:49, 0 | 05:00, 0 | 05:07, 0 |

## 2. Results

The following table gives the bench's figures. The architecture asks that the chain divide right up to 1.05
times the fastest band's top frequency at every corner, and the bench itself fails below 4.4 GHz. FBC must stay
high for at least 1.5 ns at the fastest band.

| figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| N = 30 and 31 at 3.75 and 3.875 GHz         | **no operating point** | right | right | right |
| N = 30 and 31 at the fastest band            | **no operating point** | right | right | right |
| N = 30 and 31 at 4.4 GHz                     | **no operating point** | right | right | right |
| fmax, lower bound (GHz)                      | none   | 5.60   | 4.60   | 6.40   |
| 1.05 x fastest band (GHz)                    | 4.27   | 4.38   | 4.49   | 4.20   |
| first failing sweep point                    |        | 5.8 GHz, 32 counts | 4.8 GHz, 35 counts | 6.6 GHz, 38-39 counts |
| FBC high, least at 3.875 GHz (ns)            |        | 2.047  | 2.034  | 2.048  |
| FBC high, least at the fastest band (ns)     |        | 1.899  | 1.842  | 1.985  |
| FBC ahead of FB at 3.875 GHz (ns)            |        | 3.217 to 3.220 | 2.995 to 3.000 | 3.294 to 3.296 |
| clock common mode at div23_cml (V)           |        | 0.752  | 0.776  | 0.797  |
| clock swing a side at div23_cml (V)          |        | 0.152  | 0.158  | 0.181  |
| div23_cml power (mW)                         |        | 2.42   | 2.01   | 2.87   |
| clock common mode at quadgen (V)             |        | 0.753  | 0.778  | 0.798  |

At ff_hot_low, ss_bcs and ff_wcs every check passes, and fmax exceeds 1.05 times the fastest band by 2 to 52 %.
At ss_cold ngspice found no operating point in any of the nine decks, so the bench gave no figure (section 3).

## 3. ss_cold

Every deck at ss_cold ended with "Transient op failed, timestep too small". Source stepping, which the bench
uses alone (`gminsteps=0`), failed first. The same decks were run again with the project's solver aid
(`spicerun.OP_AID`, 10 Gohm from every node to ground), which the loop benches use for the divider chain at
-40 C (`doc/notes/loop-05-ff-operating-point.md`).

    CORNER=ss_cold BENCH_WORKERS=2 SIGNOFF_DIR=build/cross/div_aid_ss_cold python3 -c "import sys; sys.path.insert(0, 'benches'); import spicerun as sr, quad; sr.CORNERS.update(sr.CROSSINGS); quad.TANK['ss_cold'] = (0.1803, 90.9); import divider; divider.FASTEST_BAND['ss_cold'] = 4.063e9; body = divider.body; divider.body = lambda *a: sr.OP_AID + '\n' + body(*a); sys.exit(divider.main())"

With the aid every operating point converged, and the run (05:19 UTC, exit status 1) gave the results below.

| point | result |
|---|---|
| 3.75 and 3.875 GHz, N = 30 and 31 | right (with quadgen on the same tank too) |
| 4.063 GHz, the fastest band, N = 30 and 31 | right |
| 4.4 GHz, N = 30 | right |
| 4.4 GHz, N = 31 | **wrong**, 4 FB edges in 7.5 expected periods |
| 4.2, 4.266 and 4.3 GHz, N = 31 (separate run, same aid) | **wrong** |
| FBC high at 3.875 GHz / at 4.063 GHz (ns) | 2.029 / 1.934 |
| clock swing a side at div23_cml (V), common mode (V) | 0.180, 0.705 |
| div23_cml power (mW) | 1.69 |

The chain divides right at both channels and at the fastest band, but it fails the architecture's margin of
1.05 times the fastest band (4.27 GHz) at N = 31. In the failing runs FO of div23_cml drops the pulse that
follows each divide-by-three period while the CML latches divide right
(`doc/notes/cross-04-divider-fo-at-ss-cold.md`).

A third run combined the bench with the bias block's own currents at ss_cold: the tank amplitude from
`quad.py --tank` with IREF at 64.4 uA (0.1137 V a side through 94.2 ohm) and the VBN loop at 68.2 uA, as the
bias block gives there (`doc/notes/cross-02-bias-current-at-crossings.md`).

    CORNER=ss_cold BENCH_WORKERS=2 SIGNOFF_DIR=build/cross/div_bias_ss_cold python3 -c "import sys; sys.path.insert(0, 'benches'); import spicerun as sr, quad; sr.CORNERS.update(sr.CROSSINGS); sr.VBN_REPLICA = sr.VBN_REPLICA.replace('Ibn vdd nrep dc 100u', 'Ibn vdd nrep dc 68.2u'); quad.TANK['ss_cold'] = (0.1137, 94.2); import divider; divider.FASTEST_BAND['ss_cold'] = 4.060e9; body = divider.body; divider.body = lambda *a: sr.OP_AID + '\n' + body(*a); sys.exit(divider.main())"

It divided right at 3.75 and 3.875 GHz for both N, but counted 35 instead of 31 at 4.06 GHz, the top of band 0
with that current, and failed at 4.4 GHz for N = 31. The clock swing at div23_cml fell to 0.099 V a side.

## 4. Bench time

The following table gives the time of each run at its crossing.

| run | simulated (ns) | ngspice core-seconds | wall (s) |
|---|---|---|---|
| ss_cold, as committed with the supplied values | none (no operating point) | 23   | 13  |
| ss_cold, with the aid                           | 517  | 365  | 201 |
| ss_cold, with the aid and the bias currents     | 517  | 294  | 163 |
| ff_hot_low                                      | 1210 | 834  | 444 |
| ss_bcs                                          | 706  | 454  | 250 |
| ff_wcs                                          | 1496 | 1248 | 658 |

The sweep above 4.4 GHz runs until the chain fails, so the bench runs longest where the chain is fastest.

## 5. Runs with the FO converter on a VBN tail

div23_cml's FO converter is now a differential stage on a VBN tail (note cml-10), and every deck of the bench
carries the solver aid. With `--bias` the bench takes VBN from the bias block, with its outputs loaded as in
pll_top, and first runs the VCO and coil at the 3.875 GHz landing on the bias block's own IREF_VCO and VBN. The
tank's amplitude from that run drives the divider decks. The drive tables of the crossings and their fastest
bands are now in the bench (`divider.CROSSING_TANK`, `divider.FASTEST_BAND`), and every run adds a point at
1.05 times the fastest band. The commands were run from the root of the worktree on 2026-12-23, one ngspice
process a run.

    SIGNOFF_DIR=/tmp/runs/divider/ss_cold_bias CORNER=ss_cold BENCH_WORKERS=1 python3 benches/divider.py --bias
    SIGNOFF_DIR=/tmp/runs/divider/ss_cold_bias2 CORNER=ss_cold BENCH_WORKERS=1 python3 benches/divider.py --bias
    SIGNOFF_DIR=/tmp/runs/divider/ff_hot_low_bias2 CORNER=ff_hot_low BENCH_WORKERS=1 python3 benches/divider.py --bias --no-sweep

The first run used the constant-gm bias block (spice/bias.sp as last changed in f85c826) in the tree of
1b68171. The other two used the bias block with the CML load replica loop and the V/R IREF_VCO (spice/bias.sp of
2595631), in the tree of 137e083 and 343fa58, which differ only by the bench's `--no-sweep` option. The
second run was stopped by hand at 21:12 UTC after its listed points, during the fmax sweep, so its fmax is a
lower bound. The ff_hot_low run had not ended when this record was written, because its deck with quadgen
was still running. Its figures were read from the saved waveforms of its ten finished decks with the bench's
own check, as in the command below for ss_cold. Its clock swing, power and FBC figures are those of its
3.875 GHz, N = 31 deck and its fastest-band decks. The second ss_cold run's clock swing and power were read afterwards from the saved waveform of the 3.875 GHz, N = 31
deck with the bench's own check.

    python3 -c "import sys; sys.path.insert(0, 'benches'); import divider; r = divider.check('/tmp/runs/divider/ss_cold_bias2/divider/f3.875_n31', 3.875e9, 31, 1.14, False); print('%.4f %.3f %.4f' % (r['swing_div'], r['p_div_mw'], r['cm_div']))"

The runs' times and status are in the next table.

| run | ss_cold, constant-gm bias | ss_cold, replica bias | ff_hot_low, replica bias |
|---|---|---|---|
| start and end (UTC) | 20:31, 20:49 | 20:49, 21:12 | 21:12, not ended at 21:38 |
| exit status         | 0            | stopped (143) | not ended (quadgen deck running) |

The following table gives the results. All figures are schematic figures.

| figure | ss_cold, constant-gm bias | ss_cold, replica bias | ff_hot_low, replica bias |
|---|---|---|---|
| IREF_VCO from the bias block (uA)            | 64.12  | 87.85  | 105.48 |
| unit CML tail at VBN, drain 0.3 V (uA)        | 68.16  | 91.19  | 99.92 |
| VBN (V)                                       | 0.6762 | 0.7250 | 0.7081 |
| tank at the landing, band and VTUNE (V)       | 1, 0.557 | 1, 0.557 | 3, 0.619 |
| tank frequency (GHz)                          | 3.90611 | 3.91452 | 3.91071 |
| drive amplitude a side (V)                    | 0.1136 | 0.1583 | 0.2032 |
| N = 30 and 31 at 3.75 and 3.875 GHz           | right  | right  | right |
| N = 30 and 31 at the fastest band             | right (4.063 GHz) | right (4.063 GHz) | right (4.173 GHz) |
| N = 30 and 31 at 1.05 x the fastest band      | right (4.266 GHz) | right (4.266 GHz) | right (4.382 GHz) |
| N = 30 and 31 at 4.4 GHz                      | right  | right  | right |
| fmax (GHz)                                    | 4.600 (fails at 4.8 GHz, 33 counts for 31) | 4.400 or more | 4.400 or more (no sweep) |
| FBC high, least at 3.875 GHz / fastest band (ns) | 2.0295 / 1.9350 | 2.0295 / 1.9350 | 2.0468 / 1.8993 |
| clock swing a side at div23_cml (V)           | 0.0998 | 0.1558 | 0.1589 |
| div23_cml power at 3.875 GHz, N = 31 (mW)     | 1.868  | 1.909 | 2.598 |

At ss_cold the chain now divides right up to 1.05 times the fastest band with either bias block, where the
self-biased converter counted 35 for 31 at 4.06 GHz with the constant-gm currents (section 3). With the
constant-gm block the clock reaches div23_cml with 0.0998 V a side and the chain still divides to 4.6 GHz.
At ff_hot_low with the replica bias the chain divides right at every listed point, up to 1.05 times the
fastest band and 4.4 GHz.

## 6. Runs with the replica held at 0.42 vdd

The replica's held drop was raised from vdd/3 to 0.42 vdd (note bias-03), and both crossings were run again
with `--bias` on the tree of commit 461b9f7, on 2026-12-23 from 22:56 UTC, two ngspice processes a run.

    SIGNOFF_DIR=/tmp/runs/div42/ss_cold CORNER=ss_cold BENCH_WORKERS=2 python3 benches/divider.py --bias --no-sweep
    SIGNOFF_DIR=/tmp/runs/div42/ff_hot_low CORNER=ff_hot_low BENCH_WORKERS=2 python3 benches/divider.py --bias --no-sweep

At ss_cold the chain miscounts for N = 31 at 1.05 times the fastest band and at 4.4 GHz, and the bench exits
1. ff_hot_low divides right at every point. All figures are schematic figures.

| figure | ss_cold | ff_hot_low |
|---|---|---|
| IREF_VCO from the bias block (uA) | 87.85 | 105.48 |
| unit CML tail at VBN, drain 0.3 V (uA) | 113.53 | not printed |
| VBN (V) | 0.7680 | 0.7729 |
| drive amplitude a side (V) | 0.1576 | 0.2030 |
| N = 30 and 31 at 3.75 and 3.875 GHz | right | right |
| N = 30 and 31 at the fastest band | right (4.063 GHz) | right |
| at 1.05 x the fastest band | N = 30 right, N = 31 counts 32 (4.266 GHz) | right (4.382 GHz) |
| at 4.4 GHz | N = 30 right, N = 31 counts 32 | right |
| clock swing a side at div23_cml (V) | 0.1769 | 0.1688 |
| div23_cml power at 3.875 GHz, N = 31 (mW) | 1.728 | 2.640 |
| exit status | 1 | 0 |

The miss at ss_cold came with the larger unit tail (113.5 uA against 91.2 uA at vdd/3), and its cause was not
traced. It is on the pending list (`crossing-divider`).

## 7. Not run

The divider bench was not run with mismatch, and the crossings were not run on pll_top. After the FO converter
changed, ss_bcs and ff_wcs were not run again, ff_hot_low was not run on the constant-gm bias block, and the
ff_hot_low run on the replica bias skipped the fmax sweep to save time.
