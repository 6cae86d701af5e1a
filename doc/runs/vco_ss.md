# vco bench at ss

- Command: `CORNER=ss BENCH_WORKERS=2 python3 benches/vco.py`
  (build/vco-helper/allc.sh), exit status 0, 1228 s wall with 2 workers on a shared machine.
- Date: 2026-12-21 19:53 UTC; corner ss (stand-alone header of benches/spicerun.py:
  ss models, 1.14 V, 105 C, res/cap wcs).
- Circuit: spice/vco.sp + spice/coil.sp + 2 x spice/cmlbuf.sp, each buffer output loaded by 15 fF a side (stand-in
  of the next stage's clock pair); IREF = 100 uA and VBN (unit-tail diode at 100 uA) from bench sources; VTUNE,
  band bits and TAIL_EN ideal DC levels.
- Method: each of the 8 x 7 x 2 points is its own transient from rest (DC point + 1 fC kick), 50 ns (80 ns at
  VMID); frequency from zero crossings of v(OUTP)-v(OUTN) over the last 8 ns; envelope checks over the last two
  10 ns windows. f rises with VTUNE (Kvco > 0).

## Figures (as printed)

```
fmin_filter_ghz = 3.51419
fmax_filter_ghz = 4.07141
overlap_filter_pct = 215.384
kvco_spread_filter_pct = 5.42489
reach_margin_filter_mhz = -1.26108
alpha_filter = 0.12158
amp_filter_v = 0.37629
amp_min_filter_v = 0.327873
squeg_filter_pct = 0.134777
env_drift_filter_pct = 0.0637262
fmin_fallback_ghz = 3.51923
fmax_fallback_ghz = 4.06798
overlap_fallback_pct = 196.179
kvco_spread_fallback_pct = 21.4779
reach_margin_fallback_mhz = -6.78848
alpha_fallback = 1
amp_fallback_v = 0.38845
amp_min_fallback_v = 0.327366
squeg_fallback_pct = 0.149226
env_drift_fallback_pct = 0.0935004
vth_pair_v = 0.508297
rp_diff_ohm = 176.788
rp_coil_ohm = 242.866
gmrp_coil_ratio = 2.63395
gmrp_tank_ratio = 1.91732
tail_ripple_ratio = 0.0884796
itail_ma = 2.4224
itail_fallback_ma = 2.4224
ctail_filter_pf = 81.6099
ctail_fallback_pf = 0.558995
power_vco_mw = 2.91636
power_cmlbuf_mw = 1.06192
viref_v = 0.607785
vtail_rest_v = 0.638993
tank_cm_v = 1.13825
cml_cm_v = 0.765037
cml_swing_v = 0.23957
steps_per_cycle_min = 61.4167
rc=0
seconds=1228
```
stderr:
```
per-band table written to /work/main/build/bench/ss/vco/table.md
```

## Where the channels land (nearest band at VMID; VTUNE where f = channel; Kvco of that segment)

| mode | channel GHz | band | f(VMID) GHz | channel - f(VMID) MHz | VTUNE at channel V | Kvco there MHz/V |
|---|---|---|---|---|---|---|
| filter | 3.750 | 4 | 3.7376 | +12 | 0.612 | 297 |
| filter | 3.875 | 2 | 3.8481 | +27 | 0.650 | 335 |
| fallback | 3.750 | 4 | 3.7418 | +8 | 0.601 | 263 |
| fallback | 3.875 | 2 | 3.8531 | +22 | 0.641 | 307 |

## Per-band table (f in GHz at the 7 VTUNE points, Kvco in MHz/V)

corner ss (vdd 1.14 V, 105 C), VMID = 0.570 V; VTUNE points (V): 0.250, 0.357, 0.463, 0.570, 0.677, 0.783, 0.890

### filter mode (TAIL_EN = 1)

| band | f@0.250 | f@0.357 | f@0.463 | f@0.570 | f@0.677 | f@0.783 | f@0.890 | Kvco@VMID MHz/V | Kvco segs MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8559 | 3.8919 | 3.9289 | 3.9671 | 4.0076 | 4.0462 | 4.0714 | 369 | 337 347 358 380 362 236 | 4.6 | 24 | 0.376 |
| 1 | 3.8025 | 3.8366 | 3.8714 | 3.9072 | 3.9452 | 3.9818 | 4.0055 | 346 | 320 327 335 356 343 223 | 4.3 | 18 | 0.371 |
| 2 | 3.7495 | 3.7817 | 3.8146 | 3.8481 | 3.8838 | 3.9185 | 3.9409 | 324 | 302 308 314 334 326 210 | 4.1 | 13 | 0.365 |
| 3 | 3.6998 | 3.7304 | 3.7614 | 3.7929 | 3.8265 | 3.8595 | 3.8808 | 305 | 287 291 295 315 310 199 | 4.0 | 10 | 0.362 |
| 4 | 3.6497 | 3.6787 | 3.7080 | 3.7376 | 3.7693 | 3.8009 | 3.8210 | 287 | 272 275 278 297 296 188 | 3.9 | 6 | 0.356 |
| 5 | 3.6035 | 3.6310 | 3.6587 | 3.6866 | 3.7166 | 3.7468 | 3.7660 | 272 | 258 260 262 281 283 180 | 4.2 | 4 | 0.354 |
| 6 | 3.5574 | 3.5835 | 3.6098 | 3.6363 | 3.6648 | 3.6936 | 3.7119 | 258 | 245 246 248 267 271 172 | 5.0 | 0 | 0.351 |
| 7 | 3.5142 | 3.5390 | 3.5640 | 3.5891 | 3.6162 | 3.6439 | 3.6614 | 245 | 233 234 235 254 259 165 | 5.4 | -1 | 0.350 |

### fallback mode (TAIL_EN = 0)

| band | f@0.250 | f@0.357 | f@0.463 | f@0.570 | f@0.677 | f@0.783 | f@0.890 | Kvco@VMID MHz/V | Kvco segs MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.8617 | 3.8976 | 3.9347 | 3.9727 | 4.0112 | 4.0456 | 4.0680 | 359 | 337 347 356 361 323 210 | 5.7 | 15 | 0.386 |
| 1 | 3.8080 | 3.8422 | 3.8771 | 3.9125 | 3.9480 | 3.9800 | 4.0010 | 333 | 320 327 332 333 300 196 | 5.3 | 8 | 0.383 |
| 2 | 3.7548 | 3.7872 | 3.8201 | 3.8531 | 3.8858 | 3.9157 | 3.9355 | 308 | 304 308 309 307 280 186 | 5.0 | 3 | 0.380 |
| 3 | 3.7050 | 3.7358 | 3.7668 | 3.7975 | 3.8278 | 3.8557 | 3.8749 | 286 | 288 291 288 284 262 180 | 5.2 | -0 | 0.381 |
| 4 | 3.6548 | 3.6840 | 3.7132 | 3.7418 | 3.7699 | 3.7964 | 3.8153 | 266 | 273 274 268 263 249 177 | 21.5 | -4 | 0.379 |
| 5 | 3.6085 | 3.6362 | 3.6637 | 3.6904 | 3.7166 | 3.7420 | 3.7609 | 248 | 260 258 250 246 238 178 | 18.7 | -5 | 0.382 |
| 6 | 3.5624 | 3.5887 | 3.6147 | 3.6396 | 3.6643 | 3.6890 | 3.7082 | 233 | 246 243 233 232 231 180 | 15.5 | -7 | 0.384 |
| 7 | 3.5192 | 3.5441 | 3.5686 | 3.5920 | 3.6155 | 3.6398 | 3.6594 | 220 | 234 230 219 221 228 184 | 11.9 | -6 | 0.388 |

