# Loop filter sizing

## 1. Design

The loop filter (spice/lf.sp) is sized from the VCO gain, pump current and varactor load measured by the model's
block decks at tt, ss and ff. Every case the loop can settle in is taken: both tail modes, N = 30 and 31, and both
ends of the landing range of the band that the search chooses, where f is f(VMID) plus or minus the search
residual s/2 + q. The loop gain is the model's G(s) with the half-period PFD delay and the VCO's load on VTUNE
added to C3. R1 is chosen so that the lowest and highest fc of all cases sit symmetrically (in log) about
1.41 MHz. The other elements follow from fixed ratios: the zero at fc/5, C1/C2 = 45, and the third pole, R3 with
C3 and the varactors' mean load at tt, at 15 fc. Every figure here is a model figure from schematic block figures.

## 2. Inputs

The block figures were measured with the filter that was in place before this sizing (spice/lf.sp of commit
a834173: R1 5.19 kohm, C1 115.9 pF, C2 3.74 pF, R3 17.6 kohm, C3 0.6 pF) and are committed beside this record.
They were made on 2026-12-22 by

    CORNER=tt BENCH_WORKERS=1 python3 model/blocks.py --out doc/runs/loop_plan_blocks_tt.json

and the same at ss and ff. In those runs the landing-end VCO points were placed with one gain guess of 450 MHz/V
on both sides of VMID. model/blocks.py now uses 380 MHz/V below VMID and 500 MHz/V above it, which keeps each
landing end inside its pair of points. Only the placement changed, and every measured pair is in the files.

The VCO deck agrees with pll_top on the gain. At tt, filter mode, band 2, pll_top measured 3.82742 GHz at
VCP = 0.52 V and 3.86011 GHz at 0.60 V (409 MHz/V), against 404 MHz/V on the model's deck between 0.516 V and
0.603 V. The pll_top points came from

    CORNER=tt python3 -c "import sys; sys.path.insert(0, 'benches'); import loop, spicerun as sr; \
      print(loop.open_loop_point(2, 1, 31, 0.52, sr.run_dir('pll_top_pts/a')))"

and the same at 0.60 V. The VCO's absolute frequency on pll_top reads about 6 MHz higher than on the model's deck.

## 3. The filter before this sizing

With the earlier filter the third pole fell to about 4 MHz once the varactors' 1.2 to 1.9 pF were added to C3,
and the gain measured at the landing ends reached 580 MHz/V. The following table gives the extremes of
`python3 model/loop_plan.py doc/runs/loop_plan_blocks_tt.json doc/runs/loop_plan_blocks_ss.json
doc/runs/loop_plan_blocks_ff.json` for that filter.

| corner | fc MHz | PM deg (least) | case of the least PM |
|---|---|---|---|
| tt | 1.198 .. 1.853 | 40.9 | filter, N = 31, high end, 539 MHz/V |
| ss | 1.140 .. 1.628 | 41.8 | filter, N = 31, high end, 500 MHz/V |
| ff | 1.238 .. 2.117 | 39.4 | filter, N = 31, high end, 580 MHz/V |

## 4. Landing gains

The sizing rests on the gains below, each the secant of the two VCO points about the landing end. The low end
is at f(VMID) less the residual, the high end at f(VMID) plus it.

| corner | mode | N | band | Kvco low end MHz/V | Kvco high end MHz/V | Icp low / high uA | C_vco low / high pF |
|---|---|---|---|---|---|---|---|
| tt | filter | 30 | 4 | 345 | 493 | 145.7 / 155.3 | 1.80 / 1.29 |
| tt | filter | 31 | 2 | 371 | 539 | 145.8 / 155.1 | 1.79 / 1.29 |
| tt | fallback | 30 | 4 | 336 | 440 | 145.8 / 155.5 | 1.79 / 1.27 |
| tt | fallback | 31 | 2 | 362 | 483 | 145.9 / 155.4 | 1.79 / 1.28 |
| ss | filter | 30 | 3 | 351 | 459 | 123.4 / 131.2 | 1.74 / 1.17 |
| ss | filter | 31 | 1 | 380 | 500 | 123.6 / 130.9 | 1.73 / 1.18 |
| ss | fallback | 30 | 3 | 345 | 419 | 123.4 / 131.5 | 1.74 / 1.15 |
| ss | fallback | 31 | 1 | 374 | 460 | 123.6 / 131.2 | 1.73 / 1.17 |
| ff | filter | 30 | 5 | 336 | 514 | 173.7 / 185.9 | 1.88 / 1.42 |
| ff | filter | 31 | 2 | 368 | 580 | 174.0 / 185.7 | 1.87 / 1.43 |
| ff | fallback | 30 | 5 | 319 | 453 | 173.7 / 186.1 | 1.88 / 1.41 |
| ff | fallback | 31 | 2 | 353 | 521 | 174.0 / 185.8 | 1.87 / 1.42 |

The gain spans 319 to 580 MHz/V (a factor of 1.82), and Icp R1 times the gain a factor of 2.0 across the corners.
Because fc grows more slowly than the gain once the zero and the C2 pole are near it, a fixed filter can still
hold every case inside the window, but only by about 2 % at each edge.

## 5. Sizing

The ratios were chosen from a scan of the same cases. Each row of the next table is the output of model/loop_plan.py
with `--zero`, `--c-ratio`, `--pole` as given and `--c3 0.5e-12`, R1 centred as in section 1.

| zero | C1/C2 | third pole | C1 pF | fc MHz | PM deg (least) |
|---|---|---|---|---|---|
| fc/4.5 | 31 | 10 fc | 119 | 1.024 .. 1.954 | 56.1 |
| fc/5 | 31 | 15 fc | 132 | 1.022 .. 1.956 | 58.3 |
| fc/5 | 45 | 15 fc | 135 | 1.020 .. 1.960 | 60.5 |
| fc/5.6 | 45 | 15 fc | 150 | 1.020 .. 1.961 | 61.4 |
| fc/5.6 | 60 | 20 fc | 152 | 1.018 .. 1.964 | 63.6 |
| fc/6.5 | 60 | 20 fc | 176 | 1.018 .. 1.964 | 64.6 |

The fc margin stays near 2 % whatever the ratios, so they trade phase margin against C1's area and the
filtering of the pump's ripple. Zero at fc/5, C1/C2 = 45 and the pole at 15 fc give 60 deg with C1 at 135 pF,
about 90,000 um^2 of MIM. Note that the kit recommends at most 174,800 um^2 of MIM on a chip, and the tail
capacitor CT takes about 50,000 um^2 of it. The pump stays at code 1 (150 uA), since code 0 would double the
static offset in time (design review R17).

    python3 model/loop_plan.py doc/runs/loop_plan_blocks_tt.json doc/runs/loop_plan_blocks_ss.json \
      doc/runs/loop_plan_blocks_ff.json

gave R1 = 4176.4 ohm, C1 = 134.73 pF, C2 = 2.994 pF, R3 = 3512.0 ohm with C3 = 0.60 pF at tt. The devices in
spice/lf.sp are listed below with their values as measured alone by model/blocks.py (parallel parts and wire
loads summed).

| element | devices | tt | ss | ff |
|---|---|---|---|---|
| R1 | rppd 1 x 16 um | 4179.4 ohm | 4657.5 ohm | 3738.6 ohm |
| C1 | 4 cap_cmim 149.8 x 149.8 um, 60 fF wire | 134.80 pF | 148.30 pF | 121.30 pF |
| C2 | cap_cmim 44.5 x 44.5 um, 20 fF wire | 2.997 pF | 3.295 pF | 2.700 pF |
| R3 | rppd 1 x 13.4 um | 3511.7 ohm | 3911.2 ohm | 3143.1 ohm |
| C3 | cap_cmim 19.3 x 19.3 um, 40 fF wire | 0.602 pF | 0.658 pF | 0.546 pF |

## 6. Check

    python3 model/loop_plan.py doc/runs/loop_plan_blocks_tt.json doc/runs/loop_plan_blocks_ss.json \
      doc/runs/loop_plan_blocks_ff.json --check 4179.4 134.795e-12 2.9975e-12 3511.7 0.6018e-12

evaluates the devices' tt values, scaled to each corner by the earlier filter's measured corner ratios. Every
case lies at fc 1.021 to 1.961 MHz with PM of at least 60.4 deg. The next table gives the extremes.

| corner | fc MHz | PM deg (least) |
|---|---|---|
| tt | 1.064 .. 1.703 | 62.1 |
| ss | 1.021 .. 1.488 | 62.8 |
| ff | 1.093 .. 1.961 | 60.4 |

This check keeps the VCO figures measured with the earlier R3 and C3. R3 is now a fifth of its former value,
which changes the impedance that the varactors' ripple sees on VTUNE, so the gains can move a little. The model
bench measures them again with this filter at every corner (doc/runs/model_tt.md, model_ss.md, model_ff.md).
