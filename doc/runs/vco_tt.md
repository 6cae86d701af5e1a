# vco bench at tt

- Command: `CORNER=tt BENCH_WORKERS=2 python3 benches/vco.py --plot doc/plots/vco_tuning.png`
  (build/vco-helper/allc.sh), exit status 0, 1093 s wall with 2 workers on a shared machine.
- Date: 2026-12-21 20:13 UTC; corner tt (stand-alone header of benches/spicerun.py:
  tt models, 1.2 V, 25 C, res/cap typ).
- Circuit: spice/vco.sp + spice/coil.sp + 2 x spice/cmlbuf.sp, each buffer output loaded by 15 fF a side (stand-in
  of the next stage's clock pair); IREF = 100 uA and VBN (unit-tail diode at 100 uA) from bench sources; VTUNE,
  band bits and TAIL_EN ideal DC levels.
- Method: each of the 8 x 7 x 2 points is its own transient from rest (DC point + 1 fC kick), 50 ns (80 ns at
  VMID); frequency from zero crossings of v(OUTP)-v(OUTN) over the last 8 ns; envelope checks over the last two
  10 ns windows. f rises with VTUNE (Kvco > 0).

## Figures (as printed)

```
fmin_filter_ghz = 3.56108
fmax_filter_ghz = 4.16282
overlap_filter_pct = 381.072
kvco_spread_filter_pct = 16.4357
reach_margin_filter_mhz = 23.0016
alpha_filter = 0.140294
amp_filter_v = 0.427494
amp_min_filter_v = 0.379288
squeg_filter_pct = 0.213743
env_drift_filter_pct = 0.181884
fmin_fallback_ghz = 3.56614
fmax_fallback_ghz = 4.16499
overlap_fallback_pct = 363.509
kvco_spread_fallback_pct = 16.2831
reach_margin_fallback_mhz = 25.937
alpha_fallback = 1
amp_fallback_v = 0.432613
amp_min_fallback_v = 0.366731
squeg_fallback_pct = 0.166162
env_drift_fallback_pct = 0.0835741
vth_pair_v = 0.498491
rp_diff_ohm = 175.165
rp_coil_ohm = 242.866
gmrp_coil_ratio = 2.89934
gmrp_tank_ratio = 2.09113
tail_ripple_ratio = 0.112332
itail_ma = 2.49752
itail_fallback_ma = 2.49752
ctail_filter_pf = 75.0131
ctail_fallback_pf = 0.447383
power_vco_mw = 3.17283
power_cmlbuf_mw = 1.22467
viref_v = 0.552208
vtail_rest_v = 0.697314
tank_cm_v = 1.19819
cml_cm_v = 0.829599
cml_swing_v = 0.268335
steps_per_cycle_min = 60.0827
rc=0
seconds=1093
```
stderr:
```
per-band table written to /work/main/build/bench/tt/vco/table.md
```

## Where the channels land (nearest band at VMID; VTUNE where f = channel; Kvco of that segment)

| mode | channel GHz | band | f(VMID) GHz | channel - f(VMID) MHz | VTUNE at channel V | Kvco there MHz/V |
|---|---|---|---|---|---|---|
| filter | 3.750 | 5 | 3.7462 | +4 | 0.610 | 376 |
| filter | 3.875 | 2 | 3.8934 | -18 | 0.552 | 380 |
| fallback | 3.750 | 5 | 3.7542 | -4 | 0.587 | 333 |
| fallback | 3.875 | 3 | 3.8514 | +24 | 0.655 | 431 |

## Per-band table (f in GHz at the 7 VTUNE points, Kvco in MHz/V)

corner tt (vdd 1.2 V, 25 C), VMID = 0.600 V; VTUNE points (V): 0.250, 0.367, 0.483, 0.600, 0.717, 0.833, 0.950

### filter mode (TAIL_EN = 1)

| band | f@0.250 | f@0.367 | f@0.483 | f@0.600 | f@0.717 | f@0.833 | f@0.950 | Kvco@VMID MHz/V | Kvco segs MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8658 | 3.9071 | 3.9507 | 4.0003 | 4.0595 | 4.1195 | 4.1628 | 467 | 353 374 425 508 514 371 | 15.2 | 58 | 0.427 |
| 1 | 3.8187 | 3.8582 | 3.8998 | 3.9467 | 4.0024 | 4.0595 | 4.1008 | 440 | 338 357 402 478 489 354 | 15.7 | 51 | 0.424 |
| 2 | 3.7717 | 3.8095 | 3.8491 | 3.8934 | 3.9458 | 4.0003 | 4.0396 | 414 | 324 339 380 449 467 337 | 15.8 | 45 | 0.418 |
| 3 | 3.7276 | 3.7638 | 3.8016 | 3.8434 | 3.8928 | 3.9447 | 3.9821 | 391 | 310 324 359 423 445 321 | 15.8 | 40 | 0.415 |
| 4 | 3.6829 | 3.7175 | 3.7534 | 3.7929 | 3.8394 | 3.8890 | 3.9246 | 369 | 297 308 338 399 426 305 | 16.1 | 35 | 0.408 |
| 5 | 3.6415 | 3.6746 | 3.7089 | 3.7462 | 3.7901 | 3.8374 | 3.8715 | 348 | 284 293 320 376 406 292 | 16.1 | 31 | 0.407 |
| 6 | 3.6001 | 3.6318 | 3.6644 | 3.6997 | 3.7411 | 3.7864 | 3.8189 | 329 | 272 279 303 355 388 278 | 16.3 | 26 | 0.403 |
| 7 | 3.5611 | 3.5914 | 3.6225 | 3.6559 | 3.6951 | 3.7384 | 3.7695 | 311 | 260 266 287 336 371 267 | 16.4 | 23 | 0.402 |

### fallback mode (TAIL_EN = 0)

| band | f@0.250 | f@0.367 | f@0.483 | f@0.600 | f@0.717 | f@0.833 | f@0.950 | Kvco@VMID MHz/V | Kvco segs MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8737 | 3.9147 | 3.9582 | 4.0084 | 4.0688 | 4.1257 | 4.1650 | 474 | 352 373 430 518 488 337 | 16.3 | 58 | 0.433 |
| 1 | 3.8261 | 3.8654 | 3.9070 | 3.9548 | 4.0116 | 4.0654 | 4.1024 | 448 | 338 357 409 487 461 318 | 15.5 | 52 | 0.430 |
| 2 | 3.7785 | 3.8163 | 3.8561 | 3.9013 | 3.9549 | 4.0057 | 4.0404 | 423 | 324 341 388 459 435 298 | 14.7 | 46 | 0.425 |
| 3 | 3.7340 | 3.7703 | 3.8084 | 3.8514 | 3.9017 | 3.9496 | 3.9821 | 400 | 311 326 369 431 410 279 | 13.8 | 42 | 0.423 |
| 4 | 3.6888 | 3.7236 | 3.7600 | 3.8008 | 3.8481 | 3.8933 | 3.9238 | 377 | 299 312 349 406 387 261 | 13.0 | 37 | 0.418 |
| 5 | 3.6471 | 3.6806 | 3.7154 | 3.7542 | 3.7986 | 3.8410 | 3.8697 | 356 | 287 299 332 381 364 246 | 12.1 | 34 | 0.418 |
| 6 | 3.6053 | 3.6375 | 3.6709 | 3.7076 | 3.7493 | 3.7892 | 3.8163 | 336 | 276 286 315 357 342 232 | 11.1 | 29 | 0.417 |
| 7 | 3.5661 | 3.5971 | 3.6290 | 3.6639 | 3.7030 | 3.7405 | 3.7663 | 317 | 265 274 299 335 321 221 | 10.1 | 26 | 0.419 |


## Once-off check: VTUNE staircase in one run against separate runs from rest

build/vco-helper/pwl.py, tt, band 3, filter mode, on the design of the previous tt run (Rd = 20 ohm,
Itail base 2.4 mA; same varactor, bank and tank): one transient from rest with VTUNE stepped through the
7 points by PWL, 200 ns a plateau, f over the last 8 ns of each plateau, against that run's separate runs.

| VTUNE V | staircase, 50 ns into the plateau GHz | staircase, end of plateau GHz | separate runs GHz |
|---|---|---|---|
| 0.250 | 3.74504 | 3.74477 | 3.7450 |
| 0.367 | 3.77667 | 3.77766 | 3.7788 |
| 0.483 | 3.81062 | 3.81197 | 3.8131 |
| 0.600 | 3.84718 | 3.84812 | 3.8487 |
| 0.717 | 3.88632 | 3.88670 | 3.8869 |
| 0.833 | 3.92511 | 3.92514 | 3.9251 |
| 0.950 | 3.95423 | 3.95425 | 3.9542 |

They agree within 1.1 MHz once the plateau has settled; 50 ns after a step the staircase is still up to
1.4 MHz off (the AC-coupled varactor gates recovering through 30 kOhm). The bench keeps separate runs.
