# VCO tuning sweep at tt

## 1. Run

The sweep measures every band at seven VTUNE points across the window, both modes, for the Kvco spread over
each band's landing range. All figures are schematic figures.

- Command: `CORNER=tt BENCH_WORKERS=2 python3 benches/vco.py --run sweep --plot doc/plots/vco_tuning.png`, exit status 0.
- Date: 2026-12-22 02:01 UTC, 8.6 minutes wall with two ngspice processes, 1680 ns simulated,
  1019 core-seconds.
- Corner: tt models and passives, 1.2 V, 25 C (the stand-alone header of benches/spicerun.py).
- Circuit and method: the vco bench's (vco, coil, loop filter and two cmlbuf loads, VTUNE behind R3-C3 with VCP
  held by the bench source), one run from a preset amplitude per point, each frequency referred to its target
  VTUNE along the band's slope.

## 2. Figures

The sweep printed these figures. The Kvco spread is half the range of the segment slopes over the landing range
f(VMID) +- (s/2 + q), as a share of their mean. The reach margin is the least over bands and directions of
the reach from f(VMID) to a window edge, less s/2 + q + the band's drift.

```
fmin_filter_ghz = 3.51235
fmax_filter_ghz = 4.13659
overlap_filter_pct = 426.657
kvco_spread_filter_pct = 18.9661
reach_margin_filter_mhz = 41.707
fmin_fallback_ghz = 3.52985
fmax_fallback_ghz = 4.1266
overlap_fallback_pct = 429.252
kvco_spread_fallback_pct = 17.5693
reach_margin_fallback_mhz = 49.3814
vtune_slip_max_mv = 10.388
preset_reruns = 0
sweep_sim_ns = 1680
sweep_core_s = 1019.4
```

## 3. Bands

The following tables give f at the seven points and the slope of each segment.

### filter mode (TAIL_EN = 1)

| band | f@0.250 GHz | f@0.367 GHz | f@0.483 GHz | f@0.600 GHz | f@0.717 GHz | f@0.833 GHz | f@0.950 GHz | Kvco segments MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8265 | 3.8683 | 3.9126 | 3.9632 | 4.0280 | 4.0937 | 4.1366 | 359 379 434 555 564 368 | 18.8 | 72 | 0.402 |
| 1 | 3.7772 | 3.8173 | 3.8598 | 3.9084 | 3.9703 | 4.0331 | 4.0742 | 344 364 416 531 538 352 | 18.6 | 66 | 0.401 |
| 2 | 3.7284 | 3.7670 | 3.8077 | 3.8543 | 3.9135 | 3.9736 | 4.0129 | 331 349 399 508 516 337 | 18.4 | 60 | 0.398 |
| 3 | 3.6826 | 3.7197 | 3.7590 | 3.8037 | 3.8604 | 3.9180 | 3.9557 | 318 336 383 486 493 323 | 18.3 | 56 | 0.398 |
| 4 | 3.6367 | 3.6724 | 3.7101 | 3.7530 | 3.8074 | 3.8627 | 3.8987 | 306 323 368 466 474 309 | 19.0 | 51 | 0.395 |
| 5 | 3.5942 | 3.6286 | 3.6649 | 3.7063 | 3.7585 | 3.8115 | 3.8462 | 295 311 355 448 454 297 | 18.7 | 49 | 0.395 |
| 6 | 3.5520 | 3.5852 | 3.6202 | 3.6600 | 3.7102 | 3.7611 | 3.7944 | 284 300 341 430 437 285 | 18.6 | 44 | 0.394 |
| 7 | 3.5124 | 3.5444 | 3.5781 | 3.6166 | 3.6649 | 3.7138 | 3.7458 | 275 289 330 414 419 275 | 18.3 | 42 | 0.395 |

### fallback mode (TAIL_EN = 0)

| band | f@0.250 GHz | f@0.367 GHz | f@0.483 GHz | f@0.600 GHz | f@0.717 GHz | f@0.833 GHz | f@0.950 GHz | Kvco segments MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8269 | 3.8673 | 3.9104 | 3.9603 | 4.0217 | 4.0831 | 4.1266 | 346 369 428 527 526 373 | 17.6 | 70 | 0.432 |
| 1 | 3.7793 | 3.8178 | 3.8589 | 3.9068 | 3.9652 | 4.0231 | 4.0648 | 330 353 410 501 496 358 | 17.3 | 65 | 0.437 |
| 2 | 3.7325 | 3.7693 | 3.8086 | 3.8544 | 3.9101 | 3.9650 | 4.0050 | 315 337 393 477 470 343 | 17.2 | 60 | 0.440 |
| 3 | 3.6890 | 3.7242 | 3.7620 | 3.8061 | 3.8593 | 3.9112 | 3.9496 | 302 323 378 456 445 329 | 17.0 | 58 | 0.446 |
| 4 | 3.6457 | 3.6794 | 3.7156 | 3.7580 | 3.8091 | 3.8585 | 3.8953 | 289 310 364 437 424 315 | 17.0 | 54 | 0.447 |
| 5 | 3.6059 | 3.6383 | 3.6731 | 3.7141 | 3.7631 | 3.8101 | 3.8455 | 278 299 351 420 403 303 | 16.9 | 53 | 0.454 |
| 6 | 3.5666 | 3.5978 | 3.6313 | 3.6709 | 3.7181 | 3.7631 | 3.7970 | 267 288 339 404 385 291 | 16.8 | 50 | 0.458 |
| 7 | 3.5298 | 3.5599 | 3.5924 | 3.6308 | 3.6762 | 3.7191 | 3.7518 | 258 278 329 389 368 280 | 16.7 | 49 | 0.464 |
## 4. Landing points

The table below gives, for each channel, the band nearest at VMID, the VTUNE where that band meets the channel,
and the slope of the segment there.

| mode | channel (GHz) | band | f(VMID) (GHz) | channel - f(VMID) (MHz) | VTUNE at the channel (V) | Kvco there (MHz/V) |
|---|---|---|---|---|---|---|
| filter | 3.750 | 4 | 3.7530 | -3 | 0.592 | 368 |
| filter | 3.875 | 2 | 3.8543 | +21 | 0.641 | 508 |
| fallback | 3.750 | 4 | 3.7580 | -8 | 0.578 | 364 |
| fallback | 3.875 | 2 | 3.8544 | +21 | 0.643 | 477 |

## 5. Findings

Every band keeps its Kvco within 19.0 % (filter) and 17.6 % (fallback) of the mean over its landing range, inside
the +-20 % that the loop budget takes (design review R2). The reach margin with each band's drift is 41.7 MHz
(filter) and 49.4 MHz (fallback).
