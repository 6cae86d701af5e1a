# VCO tuning sweep at ss

## 1. Run

The sweep measures every band at seven VTUNE points across the window, both modes, for the Kvco spread over
each band's landing range. All figures are schematic figures.

- Command: `CORNER=ss BENCH_WORKERS=2 python3 benches/vco.py --run sweep`, exit status 0.
- Date: 2026-12-22 02:10 UTC, 8.7 minutes wall with two ngspice processes, 1680 ns simulated,
  1030 core-seconds.
- Corner: ss models, wcs passives, 1.14 V, 105 C (the stand-alone header of benches/spicerun.py).
- Circuit and method: the vco bench's (vco, coil, loop filter and two cmlbuf loads, VTUNE behind R3-C3 with VCP
  held by the bench source), one run from a preset amplitude per point, each frequency referred to its target
  VTUNE along the band's slope.

## 2. Figures

The sweep printed these figures. The Kvco spread is half the range of the segment slopes over the landing range
f(VMID) +- (s/2 + q), as a share of their mean. The reach margin is the least over bands and directions of
the reach from f(VMID) to a window edge, less s/2 + q + the band's drift.

```
fmin_filter_ghz = 3.47364
fmax_filter_ghz = 4.08372
overlap_filter_pct = 318.328
kvco_spread_filter_pct = 14.9255
reach_margin_filter_mhz = 29.625
fmin_fallback_ghz = 3.48706
fmax_fallback_ghz = 4.07595
overlap_fallback_pct = 322.368
kvco_spread_fallback_pct = 13.4045
reach_margin_fallback_mhz = 39.5578
vtune_slip_max_mv = 7.96164
preset_reruns = 0
sweep_sim_ns = 1680
sweep_core_s = 1030.04
```

## 3. Bands

The following tables give f at the seven points and the slope of each segment.

### filter mode (TAIL_EN = 1)

| band | f@0.250 GHz | f@0.357 GHz | f@0.463 GHz | f@0.570 GHz | f@0.677 GHz | f@0.783 GHz | f@0.890 GHz | Kvco segments MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8151 | 3.8536 | 3.8948 | 3.9414 | 3.9971 | 4.0505 | 4.0837 | 361 387 437 522 501 311 | 14.9 | 59 | 0.375 |
| 1 | 3.7608 | 3.7976 | 3.8370 | 3.8815 | 3.9345 | 3.9855 | 4.0170 | 345 369 417 497 478 296 | 14.8 | 52 | 0.371 |
| 2 | 3.7075 | 3.7426 | 3.7802 | 3.8227 | 3.8732 | 3.9219 | 3.9519 | 330 353 398 474 457 280 | 14.7 | 47 | 0.366 |
| 3 | 3.6575 | 3.6913 | 3.7273 | 3.7679 | 3.8162 | 3.8627 | 3.8912 | 316 338 380 453 436 268 | 14.5 | 44 | 0.364 |
| 4 | 3.6077 | 3.6400 | 3.6745 | 3.7133 | 3.7595 | 3.8041 | 3.8312 | 303 323 364 433 418 254 | 14.5 | 39 | 0.358 |
| 5 | 3.5617 | 3.5927 | 3.6258 | 3.6631 | 3.7073 | 3.7499 | 3.7759 | 291 311 349 415 400 243 | 14.3 | 36 | 0.357 |
| 6 | 3.5163 | 3.5461 | 3.5779 | 3.6136 | 3.6560 | 3.6969 | 3.7217 | 279 298 335 398 384 232 | 14.3 | 32 | 0.355 |
| 7 | 3.4736 | 3.5023 | 3.5329 | 3.5672 | 3.6080 | 3.6472 | 3.6710 | 269 287 322 382 368 223 | 14.2 | 30 | 0.355 |

### fallback mode (TAIL_EN = 0)

| band | f@0.250 GHz | f@0.357 GHz | f@0.463 GHz | f@0.570 GHz | f@0.677 GHz | f@0.783 GHz | f@0.890 GHz | Kvco segments MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8146 | 3.8522 | 3.8928 | 3.9386 | 3.9917 | 4.0423 | 4.0759 | 353 380 430 497 474 316 | 13.4 | 58 | 0.399 |
| 1 | 3.7614 | 3.7972 | 3.8358 | 3.8795 | 3.9299 | 3.9777 | 4.0100 | 336 362 410 472 449 302 | 13.2 | 53 | 0.401 |
| 2 | 3.7094 | 3.7436 | 3.7804 | 3.8222 | 3.8701 | 3.9155 | 3.9463 | 320 345 392 450 426 289 | 13.1 | 49 | 0.401 |
| 3 | 3.6613 | 3.6939 | 3.7292 | 3.7693 | 3.8150 | 3.8582 | 3.8878 | 306 330 376 429 404 278 | 13.0 | 47 | 0.405 |
| 4 | 3.6136 | 3.6449 | 3.6786 | 3.7171 | 3.7610 | 3.8021 | 3.8305 | 293 316 361 412 386 266 | 13.1 | 43 | 0.405 |
| 5 | 3.5699 | 3.5999 | 3.6324 | 3.6695 | 3.7117 | 3.7509 | 3.7782 | 282 304 348 395 368 256 | 13.1 | 43 | 0.409 |
| 6 | 3.5270 | 3.5559 | 3.5871 | 3.6229 | 3.6636 | 3.7012 | 3.7274 | 271 293 335 381 352 246 | 13.1 | 40 | 0.411 |
| 7 | 3.4871 | 3.5149 | 3.5451 | 3.5797 | 3.6189 | 3.6549 | 3.6802 | 261 282 325 368 338 237 | 13.1 | 40 | 0.415 |
## 4. Landing points

The table below gives, for each channel, the band nearest at VMID, the VTUNE where that band meets the channel,
and the slope of the segment there.

| mode | channel (GHz) | band | f(VMID) (GHz) | channel - f(VMID) (MHz) | VTUNE at the channel (V) | Kvco there (MHz/V) |
|---|---|---|---|---|---|---|
| filter | 3.750 | 3 | 3.7679 | -18 | 0.523 | 380 |
| filter | 3.875 | 1 | 3.8815 | -6 | 0.554 | 417 |
| fallback | 3.750 | 3 | 3.7693 | -19 | 0.519 | 376 |
| fallback | 3.875 | 1 | 3.8795 | -5 | 0.559 | 410 |

## 5. Findings

Every band keeps its Kvco within 14.9 % (filter) and 13.4 % (fallback) of the mean over its landing range, inside
the +-20 % that the loop budget takes (design review R2). The reach margin with each band's drift is 29.6 MHz
(filter) and 39.6 MHz (fallback), the least of the three corners.
