# vco bench at ff

- Command: `CORNER=ff BENCH_WORKERS=2 python3 benches/vco.py`
  (build/vco-helper/allc.sh), exit status 0, 1123 s wall with 2 workers on a shared machine.
- Date: 2026-12-21 20:13 UTC; corner ff (stand-alone header of benches/spicerun.py:
  ff models, 1.26 V, -40 C, res/cap bcs).
- Circuit: spice/vco.sp + spice/coil.sp + 2 x spice/cmlbuf.sp, each buffer output loaded by 15 fF a side (stand-in
  of the next stage's clock pair); IREF = 100 uA and VBN (unit-tail diode at 100 uA) from bench sources; VTUNE,
  band bits and TAIL_EN ideal DC levels.
- Method: each of the 8 x 7 x 2 points is its own transient from rest (DC point + 1 fC kick), 50 ns (80 ns at
  VMID); frequency from zero crossings of v(OUTP)-v(OUTN) over the last 8 ns; envelope checks over the last two
  10 ns windows. f rises with VTUNE (Kvco > 0).

## Figures (as printed)

```
fmin_filter_ghz = 3.60646
fmax_filter_ghz = 4.2118
overlap_filter_pct = 524.254
kvco_spread_filter_pct = 19.0729
reach_margin_filter_mhz = 35.1869
alpha_filter = 0.161712
amp_filter_v = 0.469941
amp_min_filter_v = 0.416568
squeg_filter_pct = 1.28936
env_drift_filter_pct = 0.0975124
fmin_fallback_ghz = 3.61236
fmax_fallback_ghz = 4.21574
overlap_fallback_pct = 509.899
kvco_spread_fallback_pct = 20.6577
reach_margin_fallback_mhz = 37.8651
alpha_fallback = 1
amp_fallback_v = 0.474361
amp_min_fallback_v = 0.395276
squeg_fallback_pct = 0.199252
env_drift_fallback_pct = 0.131505
vth_pair_v = 0.473736
rp_diff_ohm = 175.039
rp_coil_ohm = 242.866
gmrp_coil_ratio = 3.13495
gmrp_tank_ratio = 2.25944
tail_ripple_ratio = 0.122391
itail_ma = 2.58751
itail_fallback_ma = 2.58751
ctail_filter_pf = 68.3481
ctail_fallback_pf = 0.368984
power_vco_mw = 3.4673
power_cmlbuf_mw = 1.34907
viref_v = 0.504227
vtail_rest_v = 0.763309
tank_cm_v = 1.2584
cml_cm_v = 0.910738
cml_swing_v = 0.27953
steps_per_cycle_min = 59.5794
rc=0
seconds=1123
```
stderr:
```
per-band table written to /work/main/build/bench/ff/vco/table.md
```

## Where the channels land (nearest band at VMID; VTUNE where f = channel; Kvco of that segment)

| mode | channel GHz | band | f(VMID) GHz | channel - f(VMID) MHz | VTUNE at channel V | Kvco there MHz/V |
|---|---|---|---|---|---|---|
| filter | 3.750 | 6 | 3.7507 | -1 | 0.628 | 317 |
| filter | 3.875 | 3 | 3.8793 | -4 | 0.618 | 366 |
| fallback | 3.750 | 6 | 3.7592 | -9 | 0.602 | 328 |
| fallback | 3.875 | 3 | 3.8879 | -13 | 0.595 | 371 |

## Per-band table (f in GHz at the 7 VTUNE points, Kvco in MHz/V)

corner ff (vdd 1.26 V, -40 C), VMID = 0.630 V; VTUNE points (V): 0.250, 0.377, 0.503, 0.630, 0.757, 0.883, 1.010

### filter mode (TAIL_EN = 1)

| band | f@0.250 | f@0.377 | f@0.503 | f@0.630 | f@0.757 | f@0.883 | f@1.010 | Kvco@VMID MHz/V | Kvco segs MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8768 | 3.9188 | 3.9644 | 4.0175 | 4.0836 | 4.1531 | 4.2118 | 471 | 332 360 419 522 548 464 | 18.3 | 67 | 0.470 |
| 1 | 3.8354 | 3.8759 | 3.9197 | 3.9706 | 4.0331 | 4.0991 | 4.1558 | 447 | 319 346 401 493 522 447 | 17.5 | 62 | 0.469 |
| 2 | 3.7940 | 3.8329 | 3.8750 | 3.9235 | 3.9826 | 4.0457 | 4.1003 | 425 | 307 333 383 467 498 431 | 16.8 | 56 | 0.465 |
| 3 | 3.7550 | 3.7924 | 3.8329 | 3.8793 | 3.9352 | 3.9953 | 4.0480 | 404 | 296 320 366 441 475 416 | 16.0 | 52 | 0.464 |
| 4 | 3.7152 | 3.7513 | 3.7901 | 3.8342 | 3.8871 | 3.9446 | 3.9954 | 383 | 285 306 348 417 454 401 | 15.3 | 46 | 0.458 |
| 5 | 3.6784 | 3.7131 | 3.7504 | 3.7925 | 3.8426 | 3.8975 | 3.9465 | 364 | 274 295 333 395 433 387 | 19.1 | 43 | 0.458 |
| 6 | 3.6414 | 3.6747 | 3.7105 | 3.7507 | 3.7981 | 3.8506 | 3.8978 | 346 | 264 283 317 374 415 372 | 18.9 | 38 | 0.455 |
| 7 | 3.6065 | 3.6386 | 3.6730 | 3.7113 | 3.7562 | 3.8064 | 3.8518 | 329 | 254 271 303 354 396 359 | 18.7 | 35 | 0.455 |

### fallback mode (TAIL_EN = 0)

| band | f@0.250 | f@0.377 | f@0.503 | f@0.630 | f@0.757 | f@0.883 | f@1.010 | Kvco@VMID MHz/V | Kvco segs MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8866 | 3.9285 | 3.9736 | 4.0265 | 4.0950 | 4.1624 | 4.2157 | 479 | 331 356 418 541 532 421 | 20.7 | 66 | 0.474 |
| 1 | 3.8447 | 3.8851 | 3.9285 | 3.9794 | 4.0445 | 4.1084 | 4.1594 | 458 | 319 343 402 514 505 403 | 20.0 | 61 | 0.474 |
| 2 | 3.8025 | 3.8415 | 3.8833 | 3.9321 | 3.9940 | 4.0549 | 4.1036 | 437 | 308 330 385 489 480 384 | 19.4 | 56 | 0.470 |
| 3 | 3.7630 | 3.8006 | 3.8409 | 3.8879 | 3.9467 | 4.0044 | 4.0508 | 417 | 297 318 370 465 456 366 | 18.7 | 52 | 0.470 |
| 4 | 3.7225 | 3.7589 | 3.7977 | 3.8426 | 3.8986 | 3.9536 | 3.9977 | 398 | 287 307 355 442 434 348 | 18.1 | 47 | 0.465 |
| 5 | 3.6852 | 3.7203 | 3.7578 | 3.8010 | 3.8542 | 3.9062 | 3.9480 | 380 | 277 296 341 420 411 330 | 17.3 | 45 | 0.465 |
| 6 | 3.6477 | 3.6816 | 3.7177 | 3.7592 | 3.8097 | 3.8590 | 3.8987 | 363 | 268 285 327 399 390 313 | 16.6 | 41 | 0.463 |
| 7 | 3.6124 | 3.6452 | 3.6800 | 3.7199 | 3.7678 | 3.8145 | 3.8520 | 347 | 259 275 315 379 369 296 | 15.8 | 38 | 0.465 |

