# Quad bench at the corner crossings

This record is history. The current record of the crossings is `doc/runs/crossings.md`, written by `make crossings`.

## 1. Runs

The quad bench drives cmlbuf a, which clocks quadgen with 20 fF on each output, from a 3.875 GHz sine on each
side through the tank's resistance at the tank's own amplitude. These runs are outside CI, and every figure is
a schematic figure (quadgen is not drawn yet). They were made on 2026-12-22 from the project root at commit
41cf0d2, which carries the bench as reworked in f783eb9 ("Quad and divider benches driven from the tank's own
amplitude and resistance"). The corner headers are those listed in `doc/runs/crossings_vco.md` section 1. At
each crossing the bench was run once without mismatch and once with 20 mismatch samples (seeds 1 to 20, every
device of cmlbuf and quadgen), as its own run at ss does.

The bench as committed refuses the crossings, because its tables `TANK` (drive) and `LANDING` (the tank run's
band and VTUNE) hold only tt, ss and ff, and its mismatch header reads the corner from `spicerun.CORNERS`. Each
of these commands exited with status 2 and no simulation.

    CORNER=<crossing> BENCH_WORKERS=2 python3 benches/quad.py                  # no tank drive recorded
    CORNER=<crossing> BENCH_WORKERS=2 python3 benches/quad.py --samples 20     # likewise

The bench was therefore run with the crossing's values supplied on the command line, in three steps. The tank
run measures the amplitude, and the nominal and mismatch runs use it.

    CORNER=<crossing> BENCH_WORKERS=1 python3 -c "import sys; sys.path.insert(0, 'benches'); import quad; quad.LANDING['<crossing>'] = (<band>, <vtune>); quad.TANK['<crossing>'] = (0.0, <resistance>); sys.exit(quad.main(['--tank']))"
    CORNER=<crossing> BENCH_WORKERS=2 python3 -c "import sys; sys.path.insert(0, 'benches'); import spicerun as sr, quad; sr.CORNERS.update(sr.CROSSINGS); quad.TANK['<crossing>'] = (<amplitude>, <resistance>); sys.exit(quad.main([]))"
    CORNER=<crossing> BENCH_WORKERS=2 python3 -c "import sys; sys.path.insert(0, 'benches'); import spicerun as sr, quad; sr.CORNERS.update(sr.CROSSINGS); quad.TANK['<crossing>'] = (<amplitude>, <resistance>); sys.exit(quad.main(['--samples', '20']))"

The landing is the filter-mode band in which 3.875 GHz lies nearest VMID, with VTUNE from a parabola through the
band's three points in `doc/runs/crossings_vco.md`. The resistance is half of the vco bench's rp_diff_ohm there.
The amplitude placeholder of the tank run is not used, because that run passes its measured amplitude on. All
twelve runs (04:36 to 05:08 UTC) exited with status 0. For comparison the nominal and mismatch runs were also
made at ss with the bench as committed (`CORNER=ss BENCH_WORKERS=2 python3 benches/quad.py`, the same with
`--samples 20`, 05:33 and 05:36 UTC, exit status 0).

## 2. Tank at the landing point

The following table gives the tank run at each crossing (filter mode, IREF 100 uA, 60 ns from rest).

| figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| band, VTUNE (V)                      | 1, 0.557 | 3, 0.619 | 5, 0.596 | 0, 0.775 |
| frequency (GHz)                      | 3.91586 | 3.90941 | 3.91024 | 3.92598 |
| fundamental a side (V)               | 0.1803  | 0.1930  | 0.1956  | 0.1882  |
| second / third harmonic a side (dBc) | -11.3 / -37.2 | -14.4 / -41.1 | -12.8 / -39.5 | -11.5 / -37.3 |
| common mode (V)                      | 1.1386  | 1.1383  | 1.1384  | 1.2585  |
| amplitude drift over the last 20 ns (%) | -0.050 | -0.038 | -0.042 | -0.048 |
| resistance used a side (ohm)         | 90.9    | 84.8    | 88.9    | 86.5    |
| quadgen duty from the tank / from the sine (%) | 53.21 / 53.09 | 48.76 / 48.73 | 50.11 / 50.08 | 49.98 / 49.97 |

The tank ran 34 to 51 MHz above 3.875 GHz at every landing taken from the vco bench's tables. The tank run holds
VTUNE with a source of its own, and the landing of `quad.LANDING` at ss shows the same offset against
`doc/runs/vco_ss.md`. The amplitude is therefore read slightly above the channel, and the sine model still
reproduces quadgen's duty within 0.12 %.

## 3. Rows

The following table holds the specification's quad rows (20 mismatch samples) and the nominal figures, with ss
from the same bench for comparison. The rows are locked at ss alone, so the crossings are held to the same
limits here.

| figure | limit | ss | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| quad_err, worst of 20 (deg)          | <= 2    | **7.02** | **10.15** | **6.71** | **6.22** | **6.63** |
| duty_min, least of 20 (%)            | >= 48   | 48.81 | 50.60 | **47.39** | **47.85** | 49.19 |
| duty_max, greatest of 20 (%)         | <= 52   | **52.66** | **56.79** | 49.88 | **52.98** | 50.71 |
| quad_err, mean of 20 (deg)           |         | 3.70  | 4.73  | 3.48  | 3.97  | 2.98  |
| spacing sigma (deg)                  |         | 2.87  | 3.55  | 2.56  | 2.89  | 2.39  |
| duty sigma (%)                       |         | 0.78  | 1.22  | 0.46  | 0.99  | 0.29  |
| quad_err, nominal (deg)              |         | 0.006 | 0.004 | 0.001 | 0.001 | 0.005 |
| duty, nominal (%)                    | 48 to 52 | 50.46 | **52.98** | 48.75 | 49.98 | 50.01 |
| clock common mode at quadgen (V)     |         | 0.706 | 0.707 | 0.753 | 0.778 | 0.798 |
| clock swing a side at quadgen (V)    |         | 0.211 | 0.250 | 0.196 | 0.210 | 0.245 |
| quadgen power (mW)                   |         | 1.59  | 1.50  | 2.27  | 1.71  | 2.55  |

The quadrature error with mismatch misses its row at every crossing, as it does at ss, where it stands on the
pending list. ss_cold is the worst case of all, with a quadrature error of 10.15 deg and a duty of up to
56.8 %. Its nominal duty is 52.98 %, so it misses the duty row before any mismatch is added
(`doc/notes/cross-05-quad-duty-over-temperature.md`). At ff_hot_low the nominal duty of 48.75 % leaves 0.75 %
for mismatch, and duty_min falls to 47.39 %. At ss_bcs both duty limits are passed.

## 4. Duty along the buffer chain

The duty was traced along buffer i1 (mn to IP) at ss and ss_cold. Copies of the bench's nominal decks were run
with the internal nodes saved, and each node's duty was read at its own mean (CML and coupled nodes) or at vdd/2
(CMOS nodes). These were scratch runs. The next table gives the results.

| node | ss | ss_cold |
|---|---|---|
| clock into quadgen, differential | 50.00 | 50.00 |
| master output mp - mn, differential | 50.00 | 50.00 |
| mn at its mean | 52.50 | 51.99 |
| xi1 (coupled) at its mean | 53.05 | 52.51 |
| ai1, first inverter (self-biased) | 49.05 | 50.13 |
| bi1, second inverter | 50.20 | 47.43 |
| IP | 50.46 | 52.98 |

The divide-by-two itself stays at 50.00 % at its differential crossing. The buffer chain, which takes one side
at its mean, adds 3.5 points at ss and 5.5 points at ss_cold, most of the difference in its first two stages.

## 5. Bias block current at ss_cold

The tank run was repeated at ss_cold with IREF at 64.4 uA and the VBN loop at 68.2 uA, the bias block's values
there (`doc/notes/cross-02-bias-current-at-crossings.md`), with 94.2 ohm a side.

    CORNER=ss_cold BENCH_WORKERS=1 SIGNOFF_DIR=build/cross/bias_ss_cold python3 -c "
    import sys; sys.path.insert(0, 'benches'); import spicerun as sr, quad
    sr.VBN_REPLICA = sr.VBN_REPLICA.replace('Ibn vdd nrep dc 100u', 'Ibn vdd nrep dc 68.2u')
    tank_body = quad.tank_body; quad.tank_body = lambda *a: tank_body(*a).replace('Iref vdd iref 100u', 'Iref vdd iref 64.4u')
    quad.LANDING['ss_cold'] = (1, 0.557); quad.TANK['ss_cold'] = (0.0, 94.2)
    sys.exit(quad.main(['--tank']))"

The tank amplitude fell to 0.1137 V a side (3.90476 GHz), the clock swing at quadgen to 0.143 V a side, and the
nominal duty rose to 53.41 % from the tank (53.40 % from the sine).

## 6. Bench time

The following table gives the time of each run. A sample simulates 34.1 ns, and a tank run 60 ns of the tank and
34.1 ns of the sine model.

| run | ss_cold | ff_hot_low | ss_bcs | ff_wcs | ss |
|---|---|---|---|---|---|
| tank, core-seconds / wall (s)            | 215 / 215 | 205 / 205 | 208 / 208 | 210 / 210 | |
| nominal, core-seconds / wall (s)         | 19 / 18   | 17 / 16   | 19 / 18   | 17 / 17   | |
| 20 samples, core-seconds / wall (s)      | 342 / 174 | 324 / 165 | 357 / 185 | 378 / 193 | 315 / 158 |

The 20 samples take 5.3 to 6.3 core-minutes at a crossing, within the quad bench's budget of 12 core-minutes.

## 7. Not run

The extracted quadgen does not exist yet, so no crossing figure comes from a layout. The study of mismatch
groups, the amplitude-scaled runs and a mismatch run with the bias block's currents were not made at the
crossings.

## 8. ss_cold with the preamplifier converters

Quadgen's converters were redesigned after these runs (a CML preamplifier for each latch, AC-coupled into one
self-biased inverter per output, commit a49be4a), and the bench now holds a tank drive for ss_cold (0.1809 V a
side, 90.9 ohm), measured by its own tank run. At ss_cold the nominal duty is 49.34 %, and 20 mismatch samples
give a quadrature error of 1.85 deg worst, a spacing sigma of 0.79 deg and duties of 49.19 to 49.49 %
(`doc/runs/quad_converter_ss.md`, section 7). The other crossings were not rerun with the new converters.

## 9. ss_cold and ff_hot_low with the bias block's VBN_CML

The bench was run at ss_cold and ff_hot_low with VBN taken from the bias block of commit 2595631 (option
`--bias-vbn`, the block's IREF outputs into stand-ins of the cp's and the vco's reference diodes) and, for
comparison, with the bench's unit tail held at 100 uA. At ss_cold the bias block's unit tail carries 91.2 uA
(`doc/runs/crossings_bias.md`). The tank drive at ff_hot_low is that of the tank run in section 2 (0.1930 V a
side, 84.8 ohm), given with `--drive`, because the bench's TANK table has no entry for it. These runs are
outside CI, and every figure is a schematic figure.

    CORNER=ss_cold    BENCH_WORKERS=1 python3 benches/quad.py --bias-vbn                                # 20:08, exit 0
    CORNER=ff_hot_low BENCH_WORKERS=1 python3 benches/quad.py --bias-vbn --drive 0.1930 84.8            # 20:08, exit 2
    CORNER=ss_cold    BENCH_WORKERS=1 python3 benches/quad.py                                           # 20:09, exit 0
    CORNER=ff_hot_low BENCH_WORKERS=1 python3 benches/quad.py --drive 0.1930 84.8                       # 20:09, exit 2
    CORNER=ss_cold    BENCH_WORKERS=1 python3 benches/quad.py --bias-vbn --samples 20                   # 20:09, exit 0
    CORNER=ff_hot_low BENCH_WORKERS=1 python3 benches/quad.py --bias-vbn --drive 0.1930 84.8 --samples 20   # 20:18, exit 2
    CORNER=ss_cold    BENCH_WORKERS=2 python3 benches/quad.py --samples 20                              # 20:36, exit 0

The runs were made on 2026-12-23 (UTC) from the worktree's root at commit f0f630e, each with SIGNOFF_DIR set to a
folder under /tmp/runs/bias. The following table gives the figures at ss_cold, with the quad rows' limits.

| figure | limit | bench VBN (100 uA) | bias block's VBN_CML |
|---|---|---|---|
| quad_err, worst of 20 (deg)       | <= 2     | 1.850  | **2.456** |
| duty_min, least of 20 (%)         | >= 48    | 49.185 | 49.146 |
| duty_max, greatest of 20 (%)      | <= 52    | 49.493 | 49.486 |
| quad_err, mean of 20 (deg)        |          | 0.984  | 1.097  |
| spacing sigma (deg)               |          | 0.791  | 0.928  |
| duty sigma (%)                    |          | 0.069  | 0.071  |
| quad_err, nominal (deg)           |          | 0.027  | 0.032  |
| duty, nominal (%)                 | 48 to 52 | 49.34 to 49.35 | 49.28 to 49.29 |
| clock common mode at quadgen (V)  |          | 0.705  | 0.736  |
| clock swing a side at quadgen (V) |          | 0.199  | 0.190  |
| quadgen power, nominal (mW)       |          | 7.261  | 7.020  |

With the bias block's VBN_CML the quadrature error with mismatch misses its 2 deg limit at ss_cold, and the duty
rows hold (note bias-03). The bench VBN run reproduces section 8 exactly.

At ff_hot_low quadgen gives no output edges with either VBN. The nominal runs stop with "output ip has 0 rising
/ 0 falling edges after 23.23 ns", and the run's waveform file holds all four outputs between 0.548 and 0.557 V
while the clock at quadgen swings from 0.58 to 0.92 V. The run with 20 mismatch samples stops at its first sample
with 4 rising and 3 falling edges instead of about 20. No figure of the quad rows exists at ff_hot_low with the
present converters (note bias-04).

## 10. Held drop of the bias block's replica

The quad bench now takes VBN from the bias block unless `--bench-vbn` is given (commit eb2870d), so the commands
below carry no VBN option. The bias block's replica loop holds a unit tail's drop across its replica load at a
fraction of vdd, set by the rhigh divider XRW1 to XRW3 in `spice/bias.sp`. At vdd/3 the unit tail carries only
82.5 uA at ss and 91.2 uA at ss_cold, against the 100 uA at which cmlbuf and quadgen were sized (section 9). Two
larger held drops were tried, each committed on its own, and the following table lists them with the unit tail
current that `benches/pump.py --bias-only` gives at Vds 0.3 V. The vdd/3 row is from
`doc/runs/crossings_bias.md` as it stood before this work, and the 0.42 row from the same document now.

| attempt | commit | XRW1, XRW2, XRW3 (um, w = 0.5 um) | held drop | tt | ss | ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|---|---|---|
| before | 2595631 | 36, 36, 36       | vdd/3       | 102.5 | 82.5  | 124.8 | 91.2  | 99.9  | 96.4  | 104.5 |
| A      | 7d97064 | 42, 33, 33       | 0.39 x vdd  | not run | not run | not run | not run | not run | not run | not run |
| B      | 7dc20e1 | 45.4, 31.3, 31.3 | 0.42 x vdd  | 125.4 | 100.1 | 153.1 | 113.5 | 119.4 | 116.1 | 128.9 |

The pump bench was not run for attempt A, whose ss current lies between the other two. Attempt B brings ss to
100 uA and is the chosen held drop. The quad runs were made on 2026-12-23 from the worktree's root, one to three ngspice processes
at a time on a machine shared with other work, each with SIGNOFF_DIR set to a folder under /tmp/runs/cmlbias.
Every run is outside CI and every figure is a schematic figure. The commands of attempt B follow (times UTC,
at the start of each run).

    CORNER=tt         BENCH_WORKERS=1 python3 benches/quad.py                                   # 21:10, exit 0
    CORNER=ff         BENCH_WORKERS=1 python3 benches/quad.py                                   # 21:10, exit 0
    CORNER=ss_cold    BENCH_WORKERS=1 python3 benches/quad.py                                   # 21:10, exit 0
    CORNER=ff_hot_low BENCH_WORKERS=1 python3 benches/quad.py --drive 0.1930 84.8               # 21:04, exit 2
    CORNER=ss_bcs     BENCH_WORKERS=1 python3 benches/quad.py --drive 0.1956 88.9               # 21:11, exit 0
    CORNER=ff_wcs     BENCH_WORKERS=1 python3 benches/quad.py --drive 0.1882 86.5               # 21:11, exit 0
    CORNER=ss         BENCH_WORKERS=2 python3 benches/quad.py --samples 20                      # 21:04, exit 0
    CORNER=ss_cold    BENCH_WORKERS=2 python3 benches/quad.py --samples 20                      # 21:11, exit 0
    CORNER=ss         BENCH_WORKERS=1 python3 benches/quad.py                                   # 21:24, exit 0
    CORNER=ss         BENCH_WORKERS=1 python3 benches/quad.py --samples 20 --bench-vbn          # 21:22, exit 0
    CORNER=tt         BENCH_WORKERS=1 python3 benches/div2.py                                   # 21:11, exit 0

The drives at ff_hot_low, ss_bcs and ff_wcs are those of the tank runs in section 2, because the bench's TANK
table holds none for them. Attempt A was run nominal at tt, ss and ff_hot_low with the first, the ss and the
ff_hot_low lines above (21:03 to 21:04, exit 0, 0 and 2). The following table gives the nominal figures of
attempt B at every corner and crossing, with attempt A where it was run.

| figure | tt | ss | ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| quad_err, B (deg)                 | 0.039  | 0.015  | 0.102  | 0.044  | no edges | 0.011  | 0.166  |
| duty, B (%)                       | 49.59 to 49.59 | 49.54 to 49.54 | 49.80 to 49.84 | 49.35 to 49.37 | no edges | 49.45 to 49.45 | 49.90 to 49.95 |
| clock common mode at quadgen, B (V) | 0.685 | 0.699 | 0.684 | 0.657 | | 0.727 | 0.671 |
| clock swing a side at quadgen, B (V) | 0.204 | 0.170 | 0.216 | 0.212 | | 0.185 | 0.195 |
| quadgen power, B (mW)             | 11.07  | 8.06  | 15.43  | 7.62   | | 8.75   | 14.29  |
| quad_err, A (deg)                 | 0.031  | 0.012  | | | no edges | | |
| quadgen power, A (mW)             | 10.89  | 7.94   | | | | | |

Quadgen divides at every corner and crossing but ff_hot_low, where it gives no output edges with any of the
three held drops (note bias-04). It draws 11.07 mW at tt, within the 15 mW that the architecture allows it, and
15.43 mW at ff, where the unit tail carries 153 uA. The following table gives the quad rows with 20 mismatch
samples (seeds 1 to 20, every device of cmlbuf and quadgen), against the specification's limits, which are
locked at ss and held here at ss_cold as well.

| figure | limit | ss, B | ss, bench VBN (100 uA) | ss_cold, B | ss_cold, vdd/3 (section 9) | ss_cold, bench VBN (section 9) |
|---|---|---|---|---|---|---|
| quad_err, worst of 20 (deg)  | <= 2  | **2.344** | 2.086 | **2.062** | **2.456** | 1.850 |
| duty_min, least of 20 (%)    | >= 48 | 49.372 | 49.339 | 49.227 | 49.146 | 49.185 |
| duty_max, greatest of 20 (%) | <= 52 | 49.693 | 49.677 | 49.525 | 49.486 | 49.493 |
| quad_err, mean of 20 (deg)   |       | 1.124  | 1.120 | 0.993  | 1.097  | 0.984  |
| spacing sigma (deg)          |       | 1.014  | 0.920 | 0.843  | 0.928  | 0.791  |
| worst sample                 |       | 11     | 17 | 11     |        |        |
| clock swing a side at quadgen (V) |  | 0.170  | 0.169 | 0.212  | 0.190  | 0.199  |
| quadgen power (mW)           |       | 8.05   | 8.03 | 7.60   | 7.020  | 7.261  |

With attempt B the schematic misses the quad_err row at ss (2.344 deg) and at ss_cold (2.062 deg), and meets
both duty rows with more than 1.2 points to spare. The runs with the bias block and those with the bench's loop
do not draw the same mismatch samples. The bias block's instance comes ahead of cmlbuf and quadgen in the bench's
deck, and a seed gives other offsets in the two decks, while the two held drops draw alike (sample 2 at ss_cold
has 1.576 and 1.642 deg with vdd/3 and 0.42 x vdd held, and 1.210 deg with the bench's loop). The worst of 20 is
therefore compared between held drops. At ss_cold it falls from 2.456 deg (vdd/3) to 2.062 deg (0.42 x vdd), and
the spacing sigma from 0.928 to 0.843 deg. Between the VBN sources the spacing sigma is the figure to compare,
and at ss it is 1.014 deg with the bias block against 0.920 deg with the bench's loop at the same unit tail
current, within the uncertainty of 20 samples, which `doc/runs/quad_converter_ss.md` puts at about a quarter.
The schematic writes each multi-finger device as one instance and overstates its mismatch (note cml-09), and the
row is judged on the extraction, which gave 1.479 deg at ss with the bench's 100 uA under signoff
(`doc/runs/quad_extracted_ss.md`).

The extraction with the bias block's VBN_CML was started at ss, with quadgen extracted by `make div2-layout`
(21:28 UTC, exit status 0) and given to the bench stand-alone, once with the block's VBN and once with the bench's.

    CORNER=ss BENCH_WORKERS=1 python3 benches/quad.py --samples 20 --quadgen build/extracted/quadgen.spice
    CORNER=ss BENCH_WORKERS=1 python3 benches/quad.py --samples 20 --quadgen build/extracted/quadgen.spice --bench-vbn

Both runs were stopped in their first samples at 21:37 UTC, because a sample of the extracted block took about
5 minutes on one core of the shared machine, so no extracted figure with the bias block's VBN_CML exists. Under
signoff the bench now stops unless its netlist holds the bias cell, and the signoff configuration's quad bench
lists cmlbuf and quadgen alone, so the quad row's signoff run needs bias added to that bench's cells.

The div2 bench (quadgen alone from a CML source, VBN from the bench's own loop) gives 0.088 deg, duties of 49.46
to 49.47 % and 10.46 mW at tt, as before, because it holds no bias block.
