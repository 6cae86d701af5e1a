# Loop benches at tt

## 1. Runs

Both loop benches were run stand-alone at tt (1.2 V, 25 C) with two workers, on a machine shared with other
benches (load average 4 to 7 on 8 cores):

    CORNER=tt BENCH_WORKERS=2 python3 benches/loop.py --tail filter --n 31 --plot doc/plots/lock_tt_filter.png
    CORNER=tt BENCH_WORKERS=2 python3 benches/loop.py --tail fallback --n 30 --plot doc/plots/lock_tt_fallback.png

Both runs used commit 17a2e8a (2026-12-22, 03:46 to 04:12 UTC). Each printed every figure below and then exited
with status 1, because `model/lock.py` (step_err_pct) is not in this tree. The settling run does not carry the
logic yet, so no `locked` figure is printed. Every figure is a schematic figure.

## 2. Figures

The figures as printed are listed below. Band placement is done on the VCO alone (`measure_fv` of
benches/vco.py as of commit a834173), every other figure on pll_top or its blocks.

| figure | filter, N = 31 | fallback, N = 30 | limit |
|---|---|---|---|
| f(VMID) on the VCO alone (GHz) | band 2: 3.8935, band 3: 3.8435 | band 5: 3.7543, band 6: 3.7077 | |
| landing band | 2 | 5 | |
| f(VMID) of the landing band on pll_top (GHz) | 3.86067 at 0.6022 V | 3.71727 at 0.6037 V | |
| VCO's load on VTUNE at 0.60 V, by .ac (pF) | 1.555 | 1.555 | |
| whole C at VTUNE at 0.60 V (pF) | 2.203 | 2.203 | |
| R3 from the .ac (kohm) | 17.47 | 17.47 | |
| staircase points | 3 | 4 | |
| quadratic fit residual (MHz) | 0 (3 points) | 0.24 | |
| vtune_lock_v | 0.6336 | 0.6841 | |
| kvco_lock_mhz_per_v | 476.1 | 428.8 | |
| divider_ratio | 31 | 30 | |
| lock_err_ps | 14.28 | 18.76 | 25 |
| settle_us (every edge within 25 ps from then on) | 0.742 | 1.342 | |
| settling run stopped after release (us) | 1.80 | 2.40 | |
| ten cycles: VTUNE at the first compared edge (V) | 0.6339 | 0.6854 | |
| ten cycles: FB late at the first compared edge (ps) | 88.7 | 92.0 | |
| ten cycles: FB period in the pre-roll against 8 ns (ppm) | +306 | -371 | |
| count_err | 0 | 0 | 0 |
| correction_mv | 3.960 | 4.304 | 0.5 min |
| power_mw | 11.707 | 12.009 | 50 |

The FB-minus-REF errors of the ten cycles were 88.7, 87.7, 86.4, 84.6, 82.2, 79.4, 76.2, 72.5, 68.5, 64.2 and
59.7 ps in filter mode and 92.0, 88.7, 85.3, 81.0, 76.6, 71.2, 65.5, 59.5, 52.9, 46.2 and 39.3 ps in fallback
mode, with 31 and 30 VCO cycles in every interval. The lock transients are `doc/plots/lock_tt_filter.png` and
`doc/plots/lock_tt_fallback.png`.

The VCO alone reads 33 MHz (band 2) and 37 MHz (band 5) above the same band on pll_top at VMID, so in fallback
mode the placement lands one band above the one nearest N fref on pll_top and the loop locks at 0.684 V.

## 3. Cost

Each run kind's core-seconds come from its own ngspice processes. The band placement's simulated time is two
runs of 50 ns (the run printed 200 ns because its folder still held the decks of an earlier run).

| run kind | filter: simulated | filter: core-s | fallback: simulated | fallback: core-s |
|---|---|---|---|---|
| band placement (2 bands, VCO alone) | 100 ns | 101 | 100 ns | 94 |
| whole-chip operating point | | 19 | | 17 |
| VTUNE load by .ac (9 points) | | 51 | | 56 |
| staircase on pll_top | 58 ns | 143 | 77 ns | 216 |
| settling run | 1849 ns | 223 | 2449 ns | 315 |
| ten cycles on pll_top | 104 ns | 323 | 103 ns | 364 |
| block figures (pump, VFORCE, filter) | | 174 | | 155 |
| all | | 1034 (17.2 core-min) | | 1218 (20.3 core-min) |
| wall time | | 11.9 min | | 14.3 min |
