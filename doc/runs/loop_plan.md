# Loop filter sizing

## 1. Design

The loop filter (spice/lf.sp) is sized from the VCO gain, pump current and varactor load measured by the model
bench's block decks at tt, ss and ff. Every case the loop can settle in is taken: both tail modes, N = 30 and 31,
and both ends of the landing range of the band that the search chooses, where f is f(VMID) plus or minus the
search residual s/2 + q. The loop gain is the model's G(s) with the half-period PFD delay and the VCO's measured
admittance on VTUNE beside C3. R1 is chosen so that the lowest and highest fc of all cases sit symmetrically (in
log) about 1.41 MHz. The other elements follow from fixed ratios: the zero at fc/5, C1/C2 = 45, and the third
pole, R3 with C3 and the varactors' mean load at tt, at 15 fc. Every figure here is a model figure from
schematic block figures.

## 2. Inputs

The sizing took three steps. The first (commit c93a0db) started from block figures of the earlier filter and
set R1 4.18 kohm, C1 134.8 pF, C2 3.0 pF, R3 3.51 kohm and C3 0.6 pF. The second (commit 0f7c679) re-centred R1,
C1 and C2 from the model bench's block figures at tt, ss and ff with that filter. The third, recorded here, took
the model bench's block figures with the second filter at the three corners and at the six crossings of
doc/runs/model_sweep.md, because the crossing ss_cold (ss, 1.14 V, -40 C) fell 0.1 % below the window. Those
block figures are committed beside this record as doc/runs/loop_plan_blocks_<corner>.json, and
doc/runs/block_figures.md gives the run that wrote each. They were made on
2026-12-22 between 02:39 and 04:09 UTC by

    CORNER=tt BENCH_WORKERS=1 python3 benches/model_bench.py --json doc/runs/loop_plan_blocks_tt.json
    BENCH_WORKERS=1 python3 benches/model_bench.py --sweep

and the same at ss and ff (the sweep writes its block figures to build/bench/sweep/<crossing>/run/model/). Each of
those runs ends with a failure, after the block figures are written, because model/lock.py was not yet in this
work tree. The VCO decks hold VCP with a source, so the VCO figures do not depend on R1, C1 or C2, and the third
step changes only those three.

The VCO deck agrees with pll_top on the gain. At tt, filter mode, band 2, pll_top measured 3.82742 GHz at
VCP = 0.52 V and 3.86011 GHz at 0.60 V (409 MHz/V), against 404 MHz/V on the model's deck between 0.516 V and
0.603 V. The pll_top points came from

    CORNER=tt python3 -c "import sys; sys.path.insert(0, 'benches'); import loop, spicerun as sr; \
      print(loop.open_loop_point(2, 1, 31, 0.52, sr.run_dir('pll_top_pts/a')))"

and the same at 0.60 V. The VCO's absolute frequency on pll_top reads about 6 MHz higher than on the model's deck.

At ff the gain was confirmed at the steepest landing end (filter mode, band 2, high end at 0.737 V). pll_top
measured 3.910890 GHz at VCP = 0.698 V and 3.957114 GHz at 0.778 V (578 MHz/V), against 576 MHz/V on the model's
deck between the same points. pll_top needs the solver aid of benches/spicerun.py on main (commit 41cf0d2) to
find its operating point at ff, so these two runs were made on a copy of that commit with this record's
spice/lf.sp, at 04:48 and 04:50 UTC:

    CORNER=ff python3 benches/top_op.py --band 2 --tail filter --n 31 --vtune 0.698

and the same at 0.778 V.

## 3. The filter before this sizing

With the earlier filter (commit a834173: R1 5.19 kohm, C1 115.9 pF, C2 3.74 pF, R3 17.6 kohm, C3 0.6 pF) the
third pole fell to about 4 MHz once the varactors' 1.2 to 1.9 pF were added to C3. The first step's record
(commit c93a0db) gives the following extremes for it.

| corner | fc MHz | PM deg (least) | case of the least PM |
|---|---|---|---|
| tt | 1.198 .. 1.853 | 40.9 | filter, N = 31, high end, 539 MHz/V |
| ss | 1.140 .. 1.628 | 41.8 | filter, N = 31, high end, 500 MHz/V |
| ff | 1.238 .. 2.117 | 39.4 | filter, N = 31, high end, 580 MHz/V |

## 4. Landing gains

The sizing rests on the gains below, each the secant of the two VCO points about the landing end, at the three
corners; the crossings' gains are in their block figures. The low end is at f(VMID) less the residual, the high
end at f(VMID) plus it.

| corner | mode | N | band | Kvco low end MHz/V | Kvco high end MHz/V | Icp low / high uA | C_vco low / high pF |
|---|---|---|---|---|---|---|---|
| tt | filter | 30 | 4 | 335 | 494 | 145.7 / 155.2 | 1.80 / 1.29 |
| tt | filter | 31 | 2 | 359 | 540 | 145.8 / 155.1 | 1.79 / 1.29 |
| tt | fallback | 30 | 4 | 324 | 444 | 145.7 / 155.5 | 1.80 / 1.27 |
| tt | fallback | 31 | 2 | 348 | 486 | 145.9 / 155.3 | 1.79 / 1.28 |
| ss | filter | 30 | 3 | 342 | 465 | 123.4 / 131.1 | 1.74 / 1.17 |
| ss | filter | 31 | 1 | 369 | 509 | 123.6 / 130.9 | 1.73 / 1.18 |
| ss | fallback | 30 | 3 | 335 | 425 | 123.4 / 131.4 | 1.74 / 1.15 |
| ss | fallback | 31 | 1 | 362 | 467 | 123.6 / 131.2 | 1.73 / 1.17 |
| ff | filter | 30 | 5 | 322 | 508 | 173.7 / 185.8 | 1.88 / 1.42 |
| ff | filter | 31 | 2 | 352 | 574 | 174.0 / 185.6 | 1.87 / 1.43 |
| ff | fallback | 30 | 5 | 305 | 450 | 173.6 / 186.1 | 1.88 / 1.41 |
| ff | fallback | 31 | 2 | 336 | 518 | 174.0 / 185.8 | 1.87 / 1.43 |

The gain spans 305 to 574 MHz/V, a factor of 1.88, and Icp R1 times the gain a factor of 2.1 across the corners.
At ss_cold Icp R1 is a further 7 % below ss (117 uA with 4.65 kohm, against 123.4 uA with 4.76 kohm), so the
bias does not hold Icp R1 over temperature as it does over the resistor corner. Because fc grows more slowly
than the gain once the zero and the C2 pole are near it, a fixed filter can still hold every case inside the
window, but only by about 0.5 % at each edge.

## 5. Sizing

    python3 model/loop_plan.py doc/runs/loop_plan_blocks_tt.json doc/runs/loop_plan_blocks_ss.json \
      doc/runs/loop_plan_blocks_ff.json doc/runs/loop_plan_blocks_ss_cold.json \
      doc/runs/loop_plan_blocks_ff_hot_low.json doc/runs/loop_plan_blocks_ss_bcs.json \
      doc/runs/loop_plan_blocks_ff_wcs.json doc/runs/loop_plan_blocks_tt_rwcs_cbcs.json \
      doc/runs/loop_plan_blocks_tt_rbcs_cwcs.json

gave R1 = 4295.2 ohm, C1 = 131.01 pF, C2 = 2.911 pF, R3 = 3509.9 ohm with C3 = 0.60 pF at tt. The ratios were
chosen from a scan of the same cases, each row of the next table being the same command with `--zero`,
`--c-ratio` and `--pole` as given.

| zero | C1/C2 | third pole | fc MHz | PM deg (least) |
|---|---|---|---|---|
| fc/5 | 31 | 10 fc | 1.009 .. 1.982 | 53.1 |
| fc/4.5 | 31 | 15 fc | 1.008 .. 1.985 | 56.0 |
| fc/5 | 31 | 15 fc | 1.007 .. 1.985 | 55.5 |
| fc/4.5 | 45 | 15 fc | 1.006 .. 1.988 | 58.8 |
| fc/5 | 45 | 15 fc | 1.005 .. 1.990 | 59.2 |
| fc/5.6 | 45 | 15 fc | 1.005 .. 1.991 | 58.8 |

The fc margin stays under 1 % whatever the ratios, so they trade phase margin against C1's area and the
filtering of the pump's ripple. Zero at fc/5, C1/C2 = 45 and the pole at 15 fc give 59 deg with C1 at 131 pF,
about 87,000 um^2 of MIM. Note that the kit recommends at most 174,800 um^2 of MIM on a chip, and the tail
capacitor CT takes about 50,000 um^2 of it. The pump stays at code 1 (150 uA), since code 0 would double the
static offset in time (design review R17).

The devices in spice/lf.sp are listed below with their values as measured alone by model/blocks.py, parallel
parts and wire loads summed.

| element | devices | tt | ss | ff |
|---|---|---|---|---|
| R1 | rppd 1 x 16.45 um | 4295.0 ohm | 4786.7 ohm | 3841.6 ohm |
| C1 | 4 cap_cmim 147.7 x 147.7 um, 60 fF wire | 131.05 pF | 144.18 pF | 117.93 pF |
| C2 | cap_cmim 43.85 x 43.85 um, 20 fF wire | 2.911 pF | 3.201 pF | 2.622 pF |
| R3 | rppd 1 x 13.4 um | 3511.7 ohm | 3911.2 ohm | 3143.1 ohm |
| C3 | cap_cmim 19.3 x 19.3 um, 40 fF wire | 0.602 pF | 0.658 pF | 0.546 pF |

## 6. Check

The same command with `--check 4295.0 131.045e-12 2.9112e-12 3511.7 0.6018e-12` evaluates the devices' tt
values, scaled to each corner by the measured corner ratios. Every case lies at fc 1.005 to 1.990 MHz with a
PM of at least 59.2 deg. The extremes of each corner and crossing are given below.

| corner | fc MHz | PM deg (least) |
|---|---|---|
| tt | 1.053 .. 1.748 | 61.7 |
| ss | 1.017 .. 1.548 | 62.4 |
| ff | 1.073 .. 1.990 | 60.3 |
| ss_cold | 1.005 .. 1.524 | 63.2 |
| ff_hot_low | 1.082 .. 1.663 | 60.3 |
| ss_bcs | 1.046 .. 1.507 | 60.6 |
| ff_wcs | 1.063 .. 1.887 | 59.2 |
| tt_rwcs_cbcs | 1.059 .. 1.779 | 60.9 |
| tt_rbcs_cwcs | 1.066 .. 1.814 | 62.0 |

The model bench's own runs with this filter are recorded in doc/runs/model_tt.md, model_ss.md and model_ff.md,
and at ss_cold in doc/runs/model_sweep.md.

## 7. Margin

The lowest case (ss_cold, filter, N = 30, low end) and the highest (ff, filter, N = 31, high end) sit 0.5 % inside
the specification's window. The margin is set by the VCO's gain over the landing range and by Icp R1 over
temperature, not by the filter. A
change of the varactor's slicing, of the band plan or of the pump's current that widens that spread will move
one of them out. Halving the count's step (W = 256) would shorten the landing range from about 55 MHz to
40 MHz either side of f(VMID) and so narrow the gain's spread.
