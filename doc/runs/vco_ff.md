# VCO bench at ff

## 1. Run

The bench measures the six tuning rows of the specification and the start-up of the VCO. All figures are
schematic figures.

- Command: `CORNER=ff BENCH_WORKERS=2 python3 benches/vco.py`, exit status 0.
- Date: 2026-12-22 02:39 UTC, 295 s wall with two ngspice processes on a shared machine, 880 ns
  simulated, 584 core-seconds (9.7 core-minutes).
- Corner: ff models, bcs passives, 1.26 V, -40 C (the stand-alone header of benches/spicerun.py).
- Circuit: spice/vco.sp with spice/coil.sp, the loop filter spice/lf.sp between the bench's VCP source and
  VTUNE, and two spice/cmlbuf.sp on the tank, each output loaded by 15 fF a side. IREF (100 uA) and VBN (a unit
  tail at 100 uA) come from bench sources, and the band bits and TAIL_EN are DC levels.
- Method: 48 runs from a preset amplitude, one for each band, mode and VTUNE point (0.25 V, VMID, vdd - 0.25 V),
  each from its own DC point with a 0.32 pC differential kick at t = 0. Frequency and mean VTUNE come from the
  rising zero crossings of v(OUTP) - v(OUTN) over whole cycles in the last 4 ns, and each frequency is referred
  to its target VTUNE along the band's slope. Four runs from rest (band 0 at the top of the window, band 7 at the
  bottom, both modes, 40 ns) check squegging over two 10 ns windows and their frequency against the preset runs.
  Trap integration at 4.5 ps.

## 2. Rows

The following table holds the specification's rows from this run.

| row | limit | ff |
|---|---|---|
| vco_fmin_filter (GHz) | <= 3.72 | 3.5471 |
| vco_fmax_filter (GHz) | >= 3.91 | 4.1817 |
| vco_overlap_filter (% of a step) | >= 20 | 572 |
| vco_fmin_fallback (GHz) | <= 3.72 | 3.5692 |
| vco_fmax_fallback (GHz) | >= 3.91 | 4.1679 |
| vco_overlap_fallback (% of a step) | >= 20 | 561 |

## 3. Figures

The bench printed these figures.

```
fmin_filter_ghz = 3.54711
fmax_filter_ghz = 4.18171
overlap_filter_pct = 572.421
reach_margin_filter_mhz = 51.5971
alpha_filter = 0.167701
amp_filter_v = 0.436569
amp_min_filter_v = 0.338528
squeg_filter_pct = 0.373262
env_drift_filter_pct = 0.125854
rest_agree_filter_mhz = 0.134167
fmin_fallback_ghz = 3.5692
fmax_fallback_ghz = 4.16792
overlap_fallback_pct = 560.883
reach_margin_fallback_mhz = 56.0021
alpha_fallback = 1
amp_fallback_v = 0.506646
amp_min_fallback_v = 0.381835
squeg_fallback_pct = 0.173712
env_drift_fallback_pct = 0.137741
rest_agree_fallback_mhz = 0.56082
vth_pair_v = 0.473734
rp_diff_ohm = 175.04
rp_coil_ohm = 242.866
gmrp_coil_ratio = 3.13493
gmrp_tank_ratio = 2.25944
tail_ripple_ratio = 0.0572869
itail_ma = 2.58749
ctail_filter_pf = 68.3481
ctail_fallback_pf = 0.373927
power_vco_mw = 3.46936
power_cmlbuf_mw = 1.34736
viref_v = 0.504227
vtail_rest_v = 0.763281
tank_cm_v = 1.25832
cml_cm_v = 0.911185
cml_swing_v = 0.257315
steps_per_cycle_min = 55.9665
vtune_slip_max_mv = 7.5574
preset_reruns = 0
bench_sim_ns = 880
bench_core_s = 584.232
```

## 4. Bands

The following tables give f at the three points. The reach margin is the least reach either side of f(VMID)
less s/2 + q + the band's drift (doc/runs/vco_drift_tt.md).

### filter mode (TAIL_EN = 1)

| band | f@0.250 GHz | f@0.630 GHz | f@1.010 GHz | Kvco segments MHz/V | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|
| 0 | 3.8290 | 3.9717 | 4.1817 | 375 553 | 81 | 0.436 |
| 1 | 3.7853 | 3.9230 | 4.1247 | 362 531 | 75 | 0.436 |
| 2 | 3.7418 | 3.8746 | 4.0685 | 349 510 | 70 | 0.435 |
| 3 | 3.7010 | 3.8292 | 4.0157 | 338 491 | 66 | 0.436 |
| 4 | 3.6597 | 3.7834 | 3.9630 | 326 473 | 61 | 0.433 |
| 5 | 3.6213 | 3.7411 | 3.9141 | 315 455 | 58 | 0.435 |
| 6 | 3.5831 | 3.6990 | 3.8658 | 305 439 | 54 | 0.434 |
| 7 | 3.5471 | 3.6593 | 3.8203 | 295 424 | 52 | 0.437 |

### fallback mode (TAIL_EN = 0)

| band | f@0.250 GHz | f@0.630 GHz | f@1.010 GHz | Kvco segments MHz/V | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|
| 0 | 3.8328 | 3.9697 | 4.1679 | 360 522 | 77 | 0.467 |
| 1 | 3.7913 | 3.9227 | 4.1112 | 346 496 | 72 | 0.473 |
| 2 | 3.7502 | 3.8764 | 4.0560 | 332 472 | 68 | 0.477 |
| 3 | 3.7119 | 3.8334 | 4.0045 | 320 450 | 65 | 0.484 |
| 4 | 3.6733 | 3.7902 | 3.9539 | 308 431 | 61 | 0.486 |
| 5 | 3.6377 | 3.7507 | 3.9070 | 297 411 | 60 | 0.494 |
| 6 | 3.6024 | 3.7115 | 3.8613 | 287 394 | 57 | 0.499 |
| 7 | 3.5692 | 3.6750 | 3.8184 | 278 378 | 56 | 0.507 |
## 5. Findings

Every row holds with a wide margin. The reach margin with each band's drift is 51.6 MHz (filter) and 56.0 MHz
(fallback). In fallback the largest amplitude, 0.507 V in band 7 at the top of the window, passes the pair's Vth of
0.474 V, so 2A <= Vth (design review R9) is missed there (doc/notes/vco-06-fallback-amplitude-at-ff.md). Filter
mode holds it at 0.437 V. The envelope settles from rest with at most 0.37 % modulation, and the runs from rest
agree with the preset runs within 0.56 MHz. The bench took 9.7 core-minutes against its budget of 10.
