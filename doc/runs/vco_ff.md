# vco bench at ff

- Command: `CORNER=ff BENCH_WORKERS=2 python3 benches/vco.py`
  (build/vco-helper/allc.sh), exit status 0, 1003 s wall with 2 workers on a shared machine.
- Date: 2026-12-21 19:31 UTC; corner ff (stand-alone header of benches/spicerun.py:
  ff models, 1.26 V, -40 C, res/cap bcs).
- Circuit: spice/vco.sp + spice/coil.sp + 2 x spice/cmlbuf.sp, each buffer output loaded by 15 fF a side (stand-in
  of the next stage's clock pair); IREF = 100 uA and VBN (unit-tail diode at 100 uA) from bench sources; VTUNE,
  band bits and TAIL_EN ideal DC levels.
- Method: each of the 8 x 7 x 2 points is its own transient from rest (DC point + 1 fC kick), 50 ns (80 ns at
  VMID); frequency from zero crossings of v(OUTP)-v(OUTN) over the last 8 ns; envelope checks over the last two
  10 ns windows. f rises with VTUNE (Kvco > 0).

## Figures (as printed)

```
fmin_filter_ghz = 3.62746
fmax_filter_ghz = 4.18795
overlap_filter_pct = 401.439
kvco_spread_filter_pct = 8.81412
reach_margin_filter_mhz = 24.6647
alpha_filter = 0.168897
amp_filter_v = 0.497185
amp_min_filter_v = 0.456462
squeg_filter_pct = 4.77986
env_drift_filter_pct = 0.138633
fmin_fallback_ghz = 3.63384
fmax_fallback_ghz = 4.18867
overlap_fallback_pct = 373.755
kvco_spread_fallback_pct = 9.93765
reach_margin_fallback_mhz = 20.964
alpha_fallback = 1
amp_fallback_v = 0.503926
amp_min_fallback_v = 0.442213
squeg_fallback_pct = 0.202628
env_drift_fallback_pct = 0.124165
vth_pair_v = 0.473439
rp_diff_ohm = 174.941
rp_coil_ohm = 242.866
gmrp_coil_ratio = 3.30633
gmrp_tank_ratio = 2.38161
tail_ripple_ratio = 0.109493
itail_ma = 2.80034
itail_fallback_ma = 2.80034
ctail_filter_pf = 68.7913
ctail_fallback_pf = 0.261429
power_vco_mw = 3.76946
power_cmlbuf_mw = 1.35011
viref_v = 0.504227
vtail_rest_v = 0.759704
tank_cm_v = 1.25798
cml_cm_v = 0.910467
cml_swing_v = 0.2898
steps_per_cycle_min = 60.0315
rc=0
seconds=1003
```
stderr:
```
per-band table written to /work/main/build/bench/ff/vco/table.md
```

## Where the channels land (nearest band at VMID; VTUNE where f = channel; Kvco of that segment)

| mode | channel GHz | band | f(VMID) GHz | channel - f(VMID) MHz | VTUNE at channel V | Kvco there MHz/V |
|---|---|---|---|---|---|---|
| filter | 3.750 | 6 | 3.7631 | -13 | 0.583 | 277 |
| filter | 3.875 | 3 | 3.8959 | -21 | 0.566 | 325 |
| fallback | 3.750 | 7 | 3.7324 | +18 | 0.694 | 275 |
| fallback | 3.875 | 4 | 3.8592 | +16 | 0.678 | 332 |

## Per-band table (f in GHz at the 7 VTUNE points, Kvco in MHz/V)

corner ff (vdd 1.26 V, -40 C), VMID = 0.630 V; VTUNE points (V): 0.250, 0.377, 0.503, 0.630, 0.757, 0.883, 1.010

### filter mode (TAIL_EN = 1)

| band | f@0.250 | f@0.377 | f@0.503 | f@0.630 | f@0.757 | f@0.883 | f@1.010 | Kvco@VMID MHz/V | Kvco segs MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.9073 | 3.9474 | 3.9911 | 4.0393 | 4.0915 | 4.1429 | 4.1880 | 396 | 317 346 380 412 406 355 | 8.8 | 58 | 0.497 |
| 1 | 3.8644 | 3.9029 | 3.9447 | 3.9904 | 4.0397 | 4.0886 | 4.1320 | 375 | 304 330 361 389 386 343 | 8.1 | 52 | 0.495 |
| 2 | 3.8215 | 3.8584 | 3.8984 | 3.9417 | 3.9882 | 4.0348 | 4.0767 | 355 | 291 315 342 367 368 331 | 7.7 | 46 | 0.491 |
| 3 | 3.7812 | 3.8165 | 3.8547 | 3.8959 | 3.9397 | 3.9842 | 4.0244 | 336 | 279 301 325 346 351 318 | 7.6 | 41 | 0.489 |
| 4 | 3.7401 | 3.7740 | 3.8104 | 3.8494 | 3.8908 | 3.9333 | 3.9722 | 318 | 268 287 308 327 336 306 | 7.8 | 36 | 0.483 |
| 5 | 3.7019 | 3.7344 | 3.7692 | 3.8062 | 3.8455 | 3.8860 | 3.9234 | 301 | 257 275 292 310 320 295 | 7.7 | 33 | 0.483 |
| 6 | 3.6636 | 3.6948 | 3.7280 | 3.7631 | 3.8002 | 3.8391 | 3.8751 | 285 | 246 262 277 293 306 284 | 7.8 | 28 | 0.479 |
| 7 | 3.6275 | 3.6573 | 3.6890 | 3.7225 | 3.7577 | 3.7948 | 3.8295 | 271 | 236 250 264 278 293 274 | 7.9 | 25 | 0.479 |

### fallback mode (TAIL_EN = 0)

| band | f@0.250 | f@0.377 | f@0.503 | f@0.630 | f@0.757 | f@0.883 | f@1.010 | Kvco@VMID MHz/V | Kvco segs MHz/V | spread % | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|---|---|---|---|---|---|
| 0 | 3.9162 | 3.9567 | 4.0003 | 4.0491 | 4.1023 | 4.1497 | 4.1887 | 403 | 320 344 385 420 374 308 | 9.9 | 58 | 0.504 |
| 1 | 3.8729 | 3.9119 | 3.9537 | 4.0003 | 4.0505 | 4.0950 | 4.1318 | 382 | 307 330 367 396 352 290 | 9.1 | 53 | 0.503 |
| 2 | 3.8295 | 3.8670 | 3.9072 | 3.9515 | 3.9988 | 4.0408 | 4.0755 | 362 | 296 317 350 374 331 274 | 8.2 | 48 | 0.499 |
| 3 | 3.7888 | 3.8249 | 3.8634 | 3.9057 | 3.9503 | 3.9896 | 4.0222 | 343 | 285 304 334 352 311 258 | 7.3 | 43 | 0.500 |
| 4 | 3.7472 | 3.7820 | 3.8189 | 3.8592 | 3.9012 | 3.9382 | 3.9690 | 325 | 275 292 318 332 292 243 | 6.4 | 37 | 0.495 |
| 5 | 3.7088 | 3.7423 | 3.7778 | 3.8161 | 3.8556 | 3.8902 | 3.9192 | 307 | 264 280 303 312 274 229 | 6.5 | 32 | 0.497 |
| 6 | 3.6702 | 3.7025 | 3.7365 | 3.7730 | 3.8101 | 3.8426 | 3.8700 | 291 | 255 269 288 293 256 216 | 6.7 | 25 | 0.496 |
| 7 | 3.6338 | 3.6650 | 3.6976 | 3.7324 | 3.7672 | 3.7976 | 3.8236 | 275 | 246 258 274 275 240 205 | 6.9 | 21 | 0.499 |

