# Loop benches at ss

## 1. Runs

Both loop benches were run stand-alone at ss (1.14 V, 105 C, wcs passives) with two workers, on a machine shared
with other benches (load average 4 to 7 on 8 cores):

    CORNER=ss BENCH_WORKERS=2 python3 benches/loop.py --tail filter --n 31 --cap-us 6 --plot doc/plots/lock_ss_filter.png
    CORNER=ss BENCH_WORKERS=2 python3 benches/loop.py --tail fallback --n 30 --plot doc/plots/lock_ss_fallback.png

The filter run used commit 7dde7a3, whose settling run was capped at 6 us after release (`--cap-us 6` gives the
same run from later commits, whose default cap is 4 us). The fallback run used commit 646db1a. The runs took place
on 2026-12-22 from 03:11 to 03:46 UTC. Each printed every figure below and then exited with status 1, because
`model/lock.py` (step_err_pct) is not in this tree. The settling run does not carry the logic yet, so no `locked`
figure is printed. Every figure is a schematic figure.

## 2. Figures

The figures as printed are listed below. Band placement is done on the VCO alone (`measure_fv` of
benches/vco.py as of commit a834173), every other figure on pll_top or its blocks.

| figure | filter, N = 31 | fallback, N = 30 | limit |
|---|---|---|---|
| f(VMID) on the VCO alone (GHz) | band 1: 3.9107, band 2: 3.8521 | band 3: 3.8040, band 4: 3.7488, band 5: 3.6981 | |
| landing band | 2 | 4 | |
| f(VMID) of the landing band on pll_top (GHz) | 3.82801 at 0.5726 V | 3.71984 at 0.5741 V | |
| VCO's load on VTUNE at 0.57 V, by .ac (pF) | 1.482 | 1.482 | |
| whole C at VTUNE at 0.57 V (pF) | 2.191 | 2.191 | |
| R3 from the .ac (kohm) | 19.52 | 19.52 | |
| staircase points, quadratic fit residual (MHz) | 4, 0.63 | 4, 0.23 | |
| vtune_lock_v | 0.6753 | 0.6506 | |
| kvco_lock_mhz_per_v | 472.9 | 402.4 | |
| divider_ratio | 31 | 30 | |
| lock_err_ps | **37.38** (missed) | 22.60 | 25 |
| settle_us (every edge within 25 ps from then on) | never (cap reached) | 1.638 | |
| settling run stopped after release (us) | 6.00 (cap) | 2.69 | |
| ten cycles: VTUNE at the first compared edge (V) | 0.6762 | 0.6515 | |
| ten cycles: FB late at the first compared edge (ps) | 88.7 | 86.7 | |
| ten cycles: FB period in the pre-roll against 8 ns (ppm) | -188 | -214 | |
| count_err | 0 | 0 | 0 |
| correction_mv | 5.739 | 5.415 | 0.5 min |
| power_mw (not a row at ss) | 9.983 | 10.192 | |

In filter mode the edge error settles to a static -37.4 ps (FB early) by about 5 us and stays there: the pump's
static offset at VCP = 0.675 V, the case of design review R17 (`doc/runs/loop_r17_ss.md`). The lock transients
are `doc/plots/lock_ss_filter.png` and `doc/plots/lock_ss_fallback.png`.

The VCO alone reads 24 MHz (band 2) and 29 MHz (band 4) above the same band on pll_top at VMID. In both modes the
placement therefore lands one band above the one nearest N fref on pll_top, and the loop locks at 0.65 to 0.68 V
instead of near VMID.

## 3. Cost

Each run kind's core-seconds come from its own ngspice processes. The band placement's simulated time is two and
three runs of 50 ns (the fallback run printed 250 ns because its folder still held the filter run's decks).

| run kind | filter: simulated | filter: core-s | fallback: simulated | fallback: core-s |
|---|---|---|---|---|
| band placement (VCO alone) | 100 ns (2 bands) | 96 | 150 ns (3 bands) | 145 |
| whole-chip operating point | | 22 | | 20 |
| VTUNE load by .ac (9 points) | | 21 | | 21 |
| staircase on pll_top | 82 ns | 248 | 81 ns | 235 |
| settling run | 6049 ns | 732 | 2749 ns | 375 |
| ten cycles on pll_top | 104 ns | 342 | 104 ns | 362 |
| block figures (pump, VFORCE, filter) | | 187 | | 187 |
| all | | 1647 (27.5 core-min) | | 1345 (22.4 core-min) |
| wall time | | 18.7 min | | 16.2 min |

With the present 4 us cap the filter run's settling run would stop at 4 us with an error near -35 ps, and the run
would cost about 23 core-minutes (an estimate from this run, not a run).
