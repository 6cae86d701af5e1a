# Model bench at ss

## 1. Run

The bench was run stand-alone on 2026-12-22 from 04:26:42 UTC, with spice/lf.sp of commit 413cb3e and the corner
header that benches/spicerun.py writes for ss (1.14 V, 105 C, wcs passives):

    CORNER=ss BENCH_WORKERS=1 python3 benches/model_bench.py --json doc/runs/model_blocks_ss.json

The block figures are schematic figures, and bw and pm are model figures. The run ended with exit status 1
after the loop figures, because model/lock.py was not yet in this work tree, so lock_filter_us and
lock_fallback_us were not measured.

## 2. Rows

The rows of the specification that the bench prints are given below. Both the lowest and the highest fc are
printed under each bw name.

| figure | limit | value |
|---|---|---|
| bw_filter_mhz | 1.0 .. 2.0 | 1.0344 .. 1.5484 |
| pm_filter_deg | >= 55 | 62.385 |
| bw_fallback_mhz | 1.0 .. 2.0 | 1.0172 .. 1.4317 |
| pm_fallback_deg | >= 55 | 62.843 |
| lock_filter_us, lock_fallback_us | <= 20 | not run (model/lock.py missing) |

The following table gives every case of the loop model, at both ends of the landing range of the chosen band.

| mode | N | band | end | VTUNE V | Kvco MHz/V | Icp uA | C_vco pF | fc MHz | PM deg |
|---|---|---|---|---|---|---|---|---|---|
| filter | 30 | 3 | low | 0.415 | 342 | 123.4 | 1.74 | 1.034 | 62.9 |
| filter | 30 | 3 | high | 0.695 | 465 | 131.1 | 1.17 | 1.469 | 62.9 |
| filter | 31 | 1 | low | 0.420 | 369 | 123.6 | 1.73 | 1.080 | 62.8 |
| filter | 31 | 1 | high | 0.691 | 509 | 130.9 | 1.18 | 1.548 | 62.4 |
| fallback | 30 | 3 | low | 0.415 | 335 | 123.4 | 1.74 | 1.017 | 62.9 |
| fallback | 30 | 3 | high | 0.702 | 425 | 131.4 | 1.15 | 1.355 | 63.6 |
| fallback | 31 | 1 | low | 0.421 | 362 | 123.6 | 1.73 | 1.061 | 62.8 |
| fallback | 31 | 1 | high | 0.697 | 467 | 131.2 | 1.17 | 1.432 | 63.2 |

## 3. Block figures

The block figures behind the model are summarised below. Bands 1, 3 were measured in filter mode and bands
1, 2, 3, 5 in fallback mode; the other bands' f(VMID) follow from the tank relation.

| figure | value |
|---|---|
| VCO f(VMID), bands 0 .. 7, filter | 3.9412, 3.8806, 3.8226, 3.7672, 3.7142, 3.6633, 3.6144, 3.5675 GHz |
| VCO f(VMID), bands 0 .. 7, fallback | 3.9378, 3.8793, 3.8233, 3.7695, 3.7194, 3.6712, 3.6249, 3.5803 GHz |
| Icp at VMID, up / down | 126.90 / 126.91 uA |
| charge a cycle at zero phase error, VCP 0.350, 0.570, 0.850 V | +2.25, +0.29, +4.95 fC |
| PFD reset overlap, REF to UP delay | 683.6 ps, 516.5 ps |
| VFORCE Thevenin | 0.5731 V, 48.1 ohm |
| divider, counted at N = 30 and 31 | 30 and 31 |
| R1, C1, C2, R3, C3 | 4786.7 ohm, 144.18 pF, 3.201 pF, 3911.2 ohm, 0.658 pF |
| VCO load on VTUNE at 1 MHz, 0.25 V / VMID / 0.89 V | 2.04 / 1.44 / 0.88 pF |
| z_model_err_pct | 0.114 |

## 4. Bench time

The run simulated 698 ns of transients (30 VCO runs, 16 of 10 ns in fallback mode and 14 of 14 ns in filter
mode, three pump-charge runs of 66 ns and two divider runs of 72 ns) and took 413 core-seconds
(6.9 core-minutes) and 414 s of wall time with one worker, beside other simulations on the
8-core machine.
