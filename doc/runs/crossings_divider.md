# Divider bench at the corner crossings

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

## 5. Not run

The divider bench was not run with mismatch, and the crossings were not run on pll_top.
