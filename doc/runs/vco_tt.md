# vco bench at tt

- Command: `CORNER=tt BENCH_WORKERS=2 python3 benches/vco.py --plot doc/plots/vco_tuning.png`
  (build/vco-helper/allc.sh), exit status 0, 1250 s wall with 2 workers on a shared machine.
- Date: 2026-12-21 19:53 UTC; corner tt (stand-alone header of benches/spicerun.py:
  tt models, 1.2 V, 25 C, res/cap typ).
- Circuit: spice/vco.sp + spice/coil.sp + 2 x spice/cmlbuf.sp, each buffer output loaded by 15 fF a side (stand-in
  of the next stage's clock pair); IREF = 100 uA and VBN (unit-tail diode at 100 uA) from bench sources; VTUNE,
  band bits and TAIL_EN ideal DC levels.
- Method: each of the 8 x 7 x 2 points is its own transient from rest (DC point + 1 fC kick), 50 ns (80 ns at
  VMID); frequency from zero crossings of v(OUTP)-v(OUTN) over the last 8 ns; envelope checks over the last two
  10 ns windows. f rises with VTUNE (Kvco > 0).

## Figures (as printed)

```
fmin_filter_ghz = 3.57164
fmax_filter_ghz = 4.13388
overlap_filter_pct = 294.772
kvco_spread_filter_pct = 8.1635
reach_margin_filter_mhz = 12.9081
alpha_filter = 0.140827
amp_filter_v = 0.412692
amp_min_filter_v = 0.375479
squeg_filter_pct = 0.160926
env_drift_filter_pct = 0.146466
fmin_fallback_ghz = 3.57728
fmax_fallback_ghz = 4.13169
overlap_fallback_pct = 268.17
kvco_spread_fallback_pct = 6.39093
reach_margin_fallback_mhz = 3.6675
alpha_fallback = 1
amp_fallback_v = 0.426541
amp_min_fallback_v = 0.368682
squeg_fallback_pct = 0.16011
env_drift_fallback_pct = 0.0674042
vth_pair_v = 0.498491
rp_diff_ohm = 176.555
rp_coil_ohm = 242.866
gmrp_coil_ratio = 2.89934
gmrp_tank_ratio = 2.10772
tail_ripple_ratio = 0.0913878
itail_ma = 2.49752
itail_fallback_ma = 2.49752
ctail_filter_pf = 75.0129
ctail_fallback_pf = 0.448324
power_vco_mw = 3.17054
power_cmlbuf_mw = 1.2244
viref_v = 0.552208
vtail_rest_v = 0.697314
tank_cm_v = 1.1986
cml_cm_v = 0.82968
cml_swing_v = 0.265393
steps_per_cycle_min = 60.4872
rc=0
seconds=1250
```
stderr:
```
per-band table written to /work/main/build/bench/tt/vco/table.md
```

## Where the channels land (nearest band at VMID; VTUNE where f = channel; Kvco of that segment)

| mode | channel GHz | band | f(VMID) GHz | channel - f(VMID) MHz | VTUNE at channel V | Kvco there MHz/V |
|---|---|---|---|---|---|---|
| filter | 3.750 | 5 | 3.7484 | +2 | 0.605 | 298 |
| filter | 3.875 | 2 | 3.8983 | -23 | 0.529 | 327 |
| fallback | 3.750 | 5 | 3.7552 | -5 | 0.581 | 273 |
| fallback | 3.875 | 3 | 3.8545 | +21 | 0.664 | 318 |

## Per-band table (f in GHz at the 7 VTUNE points, Kvco in MHz/V)

corner tt (vdd 1.2 V, 25 C), VMID = 0.600 V; VTUNE points (V): 0.250, 0.367, 0.483, 0.600, 0.717, 0.833, 0.950

### filter mode (TAIL_EN = 1)

| band | f@0.250 | f@0.367 | f@0.483 | f@0.600 | f@0.717 | f@0.833 | f@0.950 | Kvco@VMID MHz/V | Kvco segs MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8840 | 3.9237 | 3.9644 | 4.0075 | 4.0547 | 4.1009 | 4.1339 | 387 | 340 349 369 405 396 283 | 7.5 | 46 | 0.413 |
| 1 | 3.8357 | 3.8736 | 3.9122 | 3.9527 | 3.9970 | 4.0409 | 4.0722 | 364 | 325 331 347 380 376 269 | 6.9 | 40 | 0.410 |
| 2 | 3.7876 | 3.8237 | 3.8602 | 3.8983 | 3.9399 | 3.9817 | 4.0114 | 342 | 309 313 327 357 358 255 | 6.7 | 34 | 0.405 |
| 3 | 3.7424 | 3.7768 | 3.8114 | 3.8473 | 3.8865 | 3.9262 | 3.9545 | 322 | 295 297 308 336 340 243 | 6.8 | 29 | 0.403 |
| 4 | 3.6965 | 3.7292 | 3.7621 | 3.7959 | 3.8328 | 3.8708 | 3.8977 | 303 | 281 282 290 316 325 231 | 7.2 | 24 | 0.398 |
| 5 | 3.6541 | 3.6853 | 3.7165 | 3.7484 | 3.7832 | 3.8195 | 3.8452 | 286 | 268 267 274 299 310 221 | 7.5 | 21 | 0.397 |
| 6 | 3.6116 | 3.6414 | 3.6710 | 3.7011 | 3.7341 | 3.7688 | 3.7934 | 271 | 255 254 259 283 297 211 | 7.8 | 16 | 0.395 |
| 7 | 3.5716 | 3.6000 | 3.6282 | 3.6567 | 3.6880 | 3.7212 | 3.7448 | 256 | 243 241 245 268 284 203 | 8.2 | 13 | 0.395 |

### fallback mode (TAIL_EN = 0)

| band | f@0.250 | f@0.367 | f@0.483 | f@0.600 | f@0.717 | f@0.833 | f@0.950 | Kvco@VMID MHz/V | Kvco segs MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8909 | 3.9306 | 3.9714 | 4.0148 | 4.0612 | 4.1029 | 4.1317 | 385 | 340 350 372 397 358 246 | 6.4 | 39 | 0.421 |
| 1 | 3.8423 | 3.8803 | 3.9191 | 3.9600 | 4.0032 | 4.0420 | 4.0689 | 360 | 325 333 351 370 333 230 | 5.2 | 31 | 0.420 |
| 2 | 3.7938 | 3.8301 | 3.8670 | 3.9055 | 3.9456 | 3.9819 | 4.0069 | 337 | 311 316 330 343 311 215 | 4.9 | 24 | 0.417 |
| 3 | 3.7484 | 3.7831 | 3.8183 | 3.8545 | 3.8916 | 3.9254 | 3.9491 | 314 | 298 301 310 319 289 203 | 4.8 | 19 | 0.419 |
| 4 | 3.7023 | 3.7355 | 3.7689 | 3.8028 | 3.8373 | 3.8690 | 3.8916 | 294 | 285 286 291 296 271 194 | 4.4 | 13 | 0.416 |
| 5 | 3.6598 | 3.6915 | 3.7233 | 3.7552 | 3.7872 | 3.8167 | 3.8388 | 274 | 272 272 274 274 253 189 | 4.0 | 10 | 0.420 |
| 6 | 3.6172 | 3.6476 | 3.6777 | 3.7077 | 3.7374 | 3.7653 | 3.7871 | 256 | 260 258 257 255 239 187 | 3.9 | 6 | 0.422 |
| 7 | 3.5773 | 3.6063 | 3.6350 | 3.6631 | 3.6908 | 3.7172 | 3.7391 | 239 | 249 245 241 237 227 187 | 4.0 | 4 | 0.427 |

