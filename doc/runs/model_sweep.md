# Model bench at the crossings

## 1. Run

The crossings of process, supply, temperature and passives that the three corners leave out were run once,
outside CI, with the filter of commit 0f7c679 (R1 4.27 kohm):

    BENCH_WORKERS=1 python3 benches/model_bench.py --sweep

(`make model SWEEP=1`). Each crossing is a full model bench run, its corner header written by
benches/model_bench.py. The sweep started on 2026-12-22 at 03:13 UTC and took 2222 s. Every run ended with exit
status 1 after its loop figures, because model/lock.py was not yet in this work tree, so no lock time was
measured. At ss_cold the sweep stopped at the divider (section 3); that crossing was run again at 04:00 UTC with
`--sweep --only ss_cold` after the divider deck was changed, and it missed the bandwidth row by 0.1 %. The filter
was then re-centred on all nine cases (commit 413cb3e, R1 4.29 kohm, doc/runs/loop_plan.md), and ss_cold was run
once more with it at 04:40 UTC.

The next table lists the crossings.

| crossing | process | vdd V | temp C | resistors | capacitors |
|---|---|---|---|---|---|
| ss_cold | ss | 1.14 | -40 | wcs | wcs |
| ff_hot_low | ff | 1.14 | 105 | bcs | bcs |
| ss_bcs | ss | 1.14 | 105 | bcs | bcs |
| ff_wcs | ff | 1.26 | -40 | wcs | wcs |
| tt_rwcs_cbcs | tt | 1.20 | 25 | wcs | bcs |
| tt_rbcs_cwcs | tt | 1.20 | 25 | bcs | wcs |

## 2. Results

The table gives the model's figures at each crossing (model figures from schematic block figures): the lowest
and highest fc of each mode and the least PM. The last row is the run with the final filter. The other crossings
were not run again with it; loop_plan.md, section 6, evaluates them with the final elements from these block
figures.

| crossing | filter | bw_filter MHz | pm_filter deg | bw_fallback MHz | pm_fallback deg | bands N = 30 / 31 | core-s |
|---|---|---|---|---|---|---|---|
| ff_hot_low | 0f7c679 | 1.1199 .. 1.6537 | 60.515 | 1.0761 .. 1.5685 | 60.325 | 5 / 3 | 406 |
| ss_bcs | 0f7c679 | 1.0614 .. 1.4978 | 60.699 | 1.0403 .. 1.3840 | 60.576 | 7 / 5 | 426 |
| ff_wcs | 0f7c679 | 1.1081 .. 1.8767 | 59.307 | 1.0563 .. 1.7479 | 60.335 | 1 / 0 | 436 |
| tt_rwcs_cbcs | 0f7c679 | 1.0902 .. 1.7687 | 61.011 | 1.0527 .. 1.5519 | 61.481 | 6 / 3 (fallback 6 / 4) | 465 |
| tt_rbcs_cwcs | 0f7c679 | 1.0902 .. 1.8032 | 62.064 | 1.0602 .. 1.6399 | 62.418 | 2 / 0 | 412 |
| ss_cold | 0f7c679 | 0.9991 .. 1.5148 | 63.264 | 1.0243 .. 1.3417 | 63.251 | 3 / 1 | 461 |
| ss_cold | 413cb3e | 1.0050 .. 1.5238 | 63.230 | 1.0304 .. 1.3498 | 63.216 | 3 / 1 | 431 |

At ff_wcs and tt_rbcs_cwcs the 3.875 GHz channel lands in band 0, the top of the band plan, and at ss_bcs the
3.75 GHz channel lands in band 7, the bottom, so the search has no further band to fall back on there.

## 3. Failure met

In the first sweep the ss_cold run stopped at the divider deck then taken from benches/divider.py: at the
operating point ngspice met "Timestep too small ... trouble with node vbn", the node of that bench's own VBN
replica loop (an ideal amplifier of gain 100), and no divider figure came out. model/blocks.py now builds its own
divider deck with the VCO decks' VBN stand-in (a unit tail as a diode at 100 uA). On that deck the chain at
ss_cold divides by 30 from the start, but at N = 31 its first FB edges come at 33.9, 35.7 and 39.5 ns (7 and 15
clock cycles apart) before it falls into step at 31. With the run lengthened to 16 FB periods (DIVIDER_PERIODS
in model/blocks.py) it counted 7, 15 and then 31 eleven times. The model's divider run therefore lasts nine FB
periods and counts the last three. The late start is the divider chain's own, after its supply ramp, and is
listed for its owner.
