# VCO tuning sweep at ff

## 1. Run

The sweep measures every band at seven VTUNE points across the window, both modes, for the Kvco spread over
each band's landing range. All figures are schematic figures.

- Command: `CORNER=ff BENCH_WORKERS=2 python3 benches/vco.py --run sweep`, exit status 0.
- Date: 2026-12-22 02:19 UTC, 10.4 minutes wall with two ngspice processes, 1680 ns simulated,
  1247 core-seconds.
- Corner: ff models, bcs passives, 1.26 V, -40 C (the stand-alone header of benches/spicerun.py).
- Circuit and method: the vco bench's (vco, coil, loop filter and two cmlbuf loads, VTUNE behind R3-C3 with VCP
  held by the bench source), one run from a preset amplitude per point, each frequency referred to its target
  VTUNE along the band's slope.

## 2. Figures

The sweep printed these figures. The Kvco spread is half the range of the segment slopes over the landing range
f(VMID) +- (s/2 + q), as a share of their mean. The reach margin is the least over bands and directions of
the reach from f(VMID) to a window edge, less s/2 + q + the band's drift.

```
fmin_filter_ghz = 3.54704
fmax_filter_ghz = 4.18179
overlap_filter_pct = 572.887
kvco_spread_filter_pct = 21.154
reach_margin_filter_mhz = 51.5905
fmin_fallback_ghz = 3.5692
fmax_fallback_ghz = 4.16827
overlap_fallback_pct = 561.865
kvco_spread_fallback_pct = 20.8069
reach_margin_fallback_mhz = 55.7585
vtune_slip_max_mv = 12.0913
preset_reruns = 0
sweep_sim_ns = 1680
sweep_core_s = 1247.01
```

## 3. Bands

The following tables give f at the seven points and the slope of each segment.

### filter mode (TAIL_EN = 1)

| band | f@0.250 GHz | f@0.377 GHz | f@0.503 GHz | f@0.630 GHz | f@0.757 GHz | f@0.883 GHz | f@1.010 GHz | Kvco segments MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8289 | 3.8724 | 3.9186 | 3.9716 | 4.0425 | 4.1215 | 4.1818 | 343 364 419 560 624 476 | 21.2 | 81 | 0.436 |
| 1 | 3.7852 | 3.8272 | 3.8717 | 3.9229 | 3.9911 | 4.0668 | 4.1248 | 331 351 404 538 597 458 | 21.0 | 75 | 0.436 |
| 2 | 3.7418 | 3.7822 | 3.8251 | 3.8745 | 3.9401 | 4.0127 | 4.0685 | 319 339 390 517 574 441 | 20.9 | 70 | 0.435 |
| 3 | 3.7009 | 3.7399 | 3.7814 | 3.8292 | 3.8923 | 3.9620 | 4.0158 | 308 327 377 499 550 425 | 20.7 | 66 | 0.436 |
| 4 | 3.6596 | 3.6973 | 3.7373 | 3.7834 | 3.8442 | 3.9113 | 3.9631 | 298 316 364 480 530 410 | 20.6 | 61 | 0.433 |
| 5 | 3.6213 | 3.6577 | 3.6965 | 3.7410 | 3.7997 | 3.8641 | 3.9142 | 288 306 352 463 509 395 | 20.5 | 58 | 0.435 |
| 6 | 3.5831 | 3.6183 | 3.6558 | 3.6989 | 3.7555 | 3.8175 | 3.8659 | 278 296 340 447 490 381 | 20.3 | 54 | 0.434 |
| 7 | 3.5470 | 3.5812 | 3.6174 | 3.6593 | 3.7140 | 3.7736 | 3.8203 | 269 287 330 432 471 369 | 20.2 | 52 | 0.437 |

### fallback mode (TAIL_EN = 0)

| band | f@0.250 GHz | f@0.377 GHz | f@0.503 GHz | f@0.630 GHz | f@0.757 GHz | f@0.883 GHz | f@1.010 GHz | Kvco segments MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8327 | 3.8733 | 3.9175 | 3.9695 | 4.0370 | 4.1090 | 4.1683 | 321 349 410 533 568 468 | 20.8 | 77 | 0.466 |
| 1 | 3.7912 | 3.8300 | 3.8725 | 3.9225 | 3.9869 | 4.0550 | 4.1115 | 306 335 395 509 537 447 | 20.6 | 72 | 0.473 |
| 2 | 3.7502 | 3.7873 | 3.8281 | 3.8762 | 3.9378 | 4.0024 | 4.0563 | 293 322 380 486 509 426 | 20.4 | 67 | 0.477 |
| 3 | 3.7118 | 3.7475 | 3.7867 | 3.8332 | 3.8923 | 3.9534 | 4.0048 | 282 310 367 466 483 406 | 20.2 | 65 | 0.484 |
| 4 | 3.6733 | 3.7075 | 3.7453 | 3.7900 | 3.8468 | 3.9051 | 3.9543 | 271 298 353 448 461 388 | 20.1 | 61 | 0.486 |
| 5 | 3.6377 | 3.6707 | 3.7072 | 3.7505 | 3.8051 | 3.8606 | 3.9074 | 260 288 342 431 438 370 | 19.9 | 60 | 0.494 |
| 6 | 3.6023 | 3.6341 | 3.6694 | 3.7113 | 3.7639 | 3.8169 | 3.8617 | 251 278 330 416 419 353 | 19.8 | 57 | 0.499 |
| 7 | 3.5692 | 3.5999 | 3.6340 | 3.6747 | 3.7255 | 3.7761 | 3.8188 | 242 270 321 401 400 337 | 19.6 | 56 | 0.507 |
## 4. Landing points

The table below gives, for each channel, the band nearest at VMID, the VTUNE where that band meets the channel,
and the slope of the segment there.

| mode | channel (GHz) | band | f(VMID) (GHz) | channel - f(VMID) (MHz) | VTUNE at the channel (V) | Kvco there (MHz/V) |
|---|---|---|---|---|---|---|
| filter | 3.750 | 5 | 3.7410 | +9 | 0.649 | 463 |
| filter | 3.875 | 2 | 3.8745 | +0 | 0.631 | 517 |
| fallback | 3.750 | 5 | 3.7505 | -0 | 0.629 | 342 |
| fallback | 3.875 | 2 | 3.8762 | -1 | 0.627 | 380 |

## 5. Findings

The Kvco spread over the landing range reaches 21.2 % in filter mode and 20.8 % in fallback (band 0 in both), just
over the +-20 % that the loop budget takes (design review R2). Every filter-mode band exceeds it, by 0.2 to 1.2
points, and so do fallback bands 0 to 4, by 0.1 to 0.8 points. Fallback bands 5 to 7 hold it. The model bench's bw
rows judge what this does to the loop bandwidth. The reach margin with each band's drift is 51.6 MHz (filter) and
55.8 MHz (fallback).
