# TSPC bench at the corner crossings

This record is history. The current record of the crossings is `doc/runs/crossings.md`, written by `make crossings`.

## 1. Runs

The tspc bench was run once at each of the four crossings, outside CI. It drives the three div23_tspc cells
(divider cells 2 to 4) from a 0 to vdd pulse with 40 ps edges through 300 ohm. Every figure is a schematic
figure.

    CORNER=ss_cold    BENCH_WORKERS=2 python3 benches/tspc.py     # 04:06 UTC, exit status 0
    CORNER=ff_hot_low BENCH_WORKERS=2 python3 benches/tspc.py     # 04:13 UTC, exit status 0
    CORNER=ss_bcs     BENCH_WORKERS=2 python3 benches/tspc.py     # 04:20 UTC, exit status 0
    CORNER=ff_wcs     BENCH_WORKERS=2 python3 benches/tspc.py     # 04:27 UTC, exit status 1

The runs were made on 2026-12-22 from the project root at commit 41cf0d2, which carries the bench as reworked
in f783eb9 ("Quad and divider benches driven from the tank's own amplitude and resistance"). The corner headers
are those listed in `doc/runs/crossings_vco.md` section 1, read back from the run folders. The cell holds no
resistor, capacitor or bipolar device of the kit, so the passive corner moves nothing here and ss_bcs repeats
the ss devices at 1.14 V and 105 C.

## 2. Results

The following table gives the bench's figures. The ratio check needs exactly 8 + P[3:1] input edges in each of
eight output periods after three periods of settling, and fmax is the highest sweep point (1.5 to 5.0 GHz,
P[3:1] = 111) below which every point divides by 15. The architecture asks that cell 2 toggle at 2.3 GHz at ss.
The highest input that cell 2 meets is half the fastest band's top frequency at the crossing
(`doc/runs/crossings_vco.md`).

| figure | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|
| fmax (GHz)                                  | 3.00  | 4.70  | 3.00  | >= 5.00 |
| highest input in use (GHz)                  | 2.03  | 2.09  | 2.14  | 2.00  |
| every code at 2.3 GHz                       | pass  | pass  | pass  | **fail (000, 100)** |
| codes 000 and 111 at 0.5 GHz                | pass  | pass  | pass  | pass  |
| 111 at 2.3 GHz with 150 ps edges            | pass  | pass  | pass  | pass  |
| power at 2.0 GHz (uW)                       | 186.6 | 204.7 | 190.2 | 245.8 |
| input capacitance (fF)                      | 20.74 | 22.31 | 20.55 | 22.74 |
| FIN to FO2 rising (ps)                      | 129.5 | 98.5  | 137.8 | 80.0  |
| FIN to MODOUT2 rising / falling (ps)        | 149.9 / 181.8 | 106.6 / 127.1 | 155.3 / 187.7 | 86.4 / 102.9 |
| MODOUT2 high time (ps)                      | 531.7 | 520.2 | 532.3 | 516.1 |
| FO2 rise / fall, 10-90 % (ps)               | 131.5 / 100.4 | 103.7 / 99.9 | 151.3 / 113.7 | 81.3 / 72.8 |
| MODOUT2 rise / fall, 10-90 % (ps)           | 123.1 / 62.1  | 89.5 / 51.2  | 136.6 / 69.5  | 69.4 / 38.5 |
| MODOUT2 levels (V)                          | -0.049 / 1.187 | -0.029 / 1.165 | -0.039 / 1.174 | -0.032 / 1.291 |

At ss_cold and ss_bcs the sweep fails from 3.1 GHz up (16 counts where 15 are expected), as in the ss record of the earlier bench (`doc/runs/tspc_ss.md`). The lowest
fmax, 3.00 GHz, leaves 40 % above the highest input in use.

## 3. The failure at ff_wcs

At ff_wcs the bench printed `counts [4, 8, 8, 8, 8, 8, 8], expected 8` for P[3:1] = 000 and
`counts [4, 12, 12, 12, 12, 12, 12], expected 12` for P[3:1] = 100, both at 2.3 GHz, and exited with status 1.
The saved waveforms of every run were then counted from the first MODOUT2 edge. The next table gives the input
edges between successive MODOUT2 rising edges in the two failing runs.

| run | input edges in each output period from the start |
|---|---|
| ff_wcs, 000 at 2.3 GHz     | 1, 1, 4, 4, 8, 8, 8, 8, ... |
| ff_wcs, 100 at 2.3 GHz     | 1, 1, 4, 4, 12, 12, 12, 12, ... |
| ff_hot_low, 000 at 2.3 GHz | 1, 6, 8, 8, 8, ... |
| ss_cold, 000 at 2.3 GHz    | 13, 8, 8, 8, ... |

From the fifth output period on, every run at every crossing divides right to its end. At ff_wcs the chain
takes four output periods (about 4.3 ns) to leave its start from 0 V, against at most two at the other
crossings, and the bench ignores three. The cells therefore work at ff_wcs, and the failure lies in the bench's
settling allowance (`doc/notes/cross-03-tspc-start-at-ff-wcs.md`). With five periods ignored the bench passed
every check at ff_wcs, and its other figures did not change.

    CORNER=ff_wcs BENCH_WORKERS=2 SIGNOFF_DIR=build/cross/tspc_settle5_ff_wcs python3 -c "import sys; sys.path.insert(0, 'benches'); import tspc; tspc.SETTLE_OUT = 5; tspc.main()"

## 4. Bench time

The following table gives the time of each run. Every run simulates 48 transients, 3.53 us in all.

| crossing | ngspice core-seconds | core-minutes | wall (s) |
|---|---|---|---|
| ss_cold    | 882 | 14.7 | 451 |
| ff_hot_low | 815 | 13.6 | 416 |
| ss_bcs     | 836 | 13.9 | 427 |
| ff_wcs     | 948 | 15.8 | 488 |

The tspc bench is not in CI and has no budget of its own.
