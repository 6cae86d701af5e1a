# vco bench at ss

- Command: `CORNER=ss BENCH_WORKERS=2 python3 benches/vco.py`
  (build/vco-helper/allc.sh), exit status 0, 1081 s wall with 2 workers on a shared machine.
- Date: 2026-12-21 20:13 UTC; corner ss (stand-alone header of benches/spicerun.py:
  ss models, 1.14 V, 105 C, res/cap wcs).
- Circuit: spice/vco.sp + spice/coil.sp + 2 x spice/cmlbuf.sp, each buffer output loaded by 15 fF a side (stand-in
  of the next stage's clock pair); IREF = 100 uA and VBN (unit-tail diode at 100 uA) from bench sources; VTUNE,
  band bits and TAIL_EN ideal DC levels.
- Method: each of the 8 x 7 x 2 points is its own transient from rest (DC point + 1 fC kick), 50 ns (80 ns at
  VMID); frequency from zero crossings of v(OUTP)-v(OUTN) over the last 8 ns; envelope checks over the last two
  10 ns windows. f rises with VTUNE (Kvco > 0).

## Figures (as printed)

```
fmin_filter_ghz = 3.51057
fmax_filter_ghz = 4.10474
overlap_filter_pct = 280.595
kvco_spread_filter_pct = 12.7424
reach_margin_filter_mhz = 10.6284
alpha_filter = 0.121098
amp_filter_v = 0.38929
amp_min_filter_v = 0.33316
squeg_filter_pct = 0.145532
env_drift_filter_pct = 0.0395189
fmin_fallback_ghz = 3.51521
fmax_fallback_ghz = 4.10556
overlap_fallback_pct = 262.326
kvco_spread_fallback_pct = 11.5568
reach_margin_fallback_mhz = 9.54767
alpha_fallback = 1
amp_fallback_v = 0.394813
amp_min_fallback_v = 0.327682
squeg_fallback_pct = 0.148695
env_drift_fallback_pct = 0.0347402
vth_pair_v = 0.508297
rp_diff_ohm = 175.487
rp_coil_ohm = 242.866
gmrp_coil_ratio = 2.63395
gmrp_tank_ratio = 1.90321
tail_ripple_ratio = 0.104414
itail_ma = 2.4224
itail_fallback_ma = 2.4224
ctail_filter_pf = 81.61
ctail_fallback_pf = 0.558275
power_vco_mw = 2.91927
power_cmlbuf_mw = 1.0621
viref_v = 0.607785
vtail_rest_v = 0.638993
tank_cm_v = 1.13854
cml_cm_v = 0.764973
cml_swing_v = 0.242402
steps_per_cycle_min = 60.9234
rc=0
seconds=1081
```
stderr:
```
per-band table written to /work/main/build/bench/ss/vco/table.md
```

## Where the channels land (nearest band at VMID; VTUNE where f = channel; Kvco of that segment)

| mode | channel GHz | band | f(VMID) GHz | channel - f(VMID) MHz | VTUNE at channel V | Kvco there MHz/V |
|---|---|---|---|---|---|---|
| filter | 3.750 | 4 | 3.7424 | +8 | 0.590 | 376 |
| filter | 3.875 | 2 | 3.8520 | +23 | 0.624 | 424 |
| fallback | 3.750 | 4 | 3.7488 | +1 | 0.573 | 364 |
| fallback | 3.875 | 2 | 3.8586 | +16 | 0.609 | 419 |

## Per-band table (f in GHz at the 7 VTUNE points, Kvco in MHz/V)

corner ss (vdd 1.14 V, 105 C), VMID = 0.570 V; VTUNE points (V): 0.250, 0.357, 0.463, 0.570, 0.677, 0.783, 0.890

### filter mode (TAIL_EN = 1)

| band | f@0.250 | f@0.357 | f@0.463 | f@0.570 | f@0.677 | f@0.783 | f@0.890 | Kvco@VMID MHz/V | Kvco segs MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8462 | 3.8843 | 3.9248 | 3.9697 | 4.0211 | 4.0713 | 4.1047 | 451 | 357 380 421 481 471 313 | 11.8 | 44 | 0.389 |
| 1 | 3.7937 | 3.8300 | 3.8684 | 3.9105 | 3.9587 | 4.0064 | 4.0380 | 423 | 340 360 395 452 448 296 | 11.3 | 37 | 0.383 |
| 2 | 3.7417 | 3.7761 | 3.8125 | 3.8520 | 3.8972 | 3.9427 | 3.9724 | 397 | 323 340 371 424 426 279 | 11.2 | 31 | 0.375 |
| 3 | 3.6930 | 3.7258 | 3.7602 | 3.7974 | 3.8399 | 3.8831 | 3.9112 | 374 | 308 322 349 398 405 264 | 11.4 | 27 | 0.371 |
| 4 | 3.6437 | 3.6749 | 3.7075 | 3.7424 | 3.7825 | 3.8237 | 3.8503 | 352 | 292 305 328 375 387 249 | 11.8 | 21 | 0.363 |
| 5 | 3.5983 | 3.6280 | 3.6589 | 3.6918 | 3.7296 | 3.7689 | 3.7942 | 331 | 278 289 309 354 369 237 | 12.0 | 18 | 0.361 |
| 6 | 3.5531 | 3.5813 | 3.6106 | 3.6417 | 3.6774 | 3.7150 | 3.7390 | 313 | 265 274 292 335 352 225 | 12.4 | 14 | 0.356 |
| 7 | 3.5106 | 3.5375 | 3.5653 | 3.5947 | 3.6285 | 3.6644 | 3.6874 | 296 | 252 261 276 317 337 215 | 12.7 | 11 | 0.355 |

### fallback mode (TAIL_EN = 0)

| band | f@0.250 | f@0.357 | f@0.463 | f@0.570 | f@0.677 | f@0.783 | f@0.890 | Kvco@VMID MHz/V | Kvco segs MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8526 | 3.8905 | 3.9311 | 3.9766 | 4.0278 | 4.0749 | 4.1056 | 453 | 356 380 426 480 442 287 | 11.6 | 44 | 0.395 |
| 1 | 3.7997 | 3.8359 | 3.8745 | 3.9173 | 3.9651 | 4.0094 | 4.0380 | 425 | 340 361 401 448 415 268 | 10.7 | 38 | 0.390 |
| 2 | 3.7473 | 3.7818 | 3.8184 | 3.8586 | 3.9033 | 3.9449 | 3.9714 | 398 | 324 343 377 419 390 249 | 9.9 | 32 | 0.383 |
| 3 | 3.6982 | 3.7312 | 3.7660 | 3.8039 | 3.8455 | 3.8844 | 3.9093 | 373 | 309 326 355 390 365 233 | 9.0 | 28 | 0.380 |
| 4 | 3.6487 | 3.6802 | 3.7132 | 3.7488 | 3.7876 | 3.8241 | 3.8475 | 349 | 295 309 334 364 342 219 | 8.2 | 21 | 0.375 |
| 5 | 3.6032 | 3.6332 | 3.6646 | 3.6980 | 3.7342 | 3.7684 | 3.7907 | 327 | 282 294 314 339 321 209 | 7.1 | 17 | 0.375 |
| 6 | 3.5578 | 3.5864 | 3.6162 | 3.6477 | 3.6814 | 3.7137 | 3.7352 | 306 | 269 279 295 316 302 202 | 6.2 | 12 | 0.374 |
| 7 | 3.5152 | 3.5426 | 3.5709 | 3.6005 | 3.6320 | 3.6624 | 3.6836 | 286 | 257 265 277 295 285 199 | 5.3 | 10 | 0.377 |

