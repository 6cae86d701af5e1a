# VCO bench at ss

## 1. Run

The bench measures the six tuning rows of the specification and the start-up of the VCO. All figures are
schematic figures.

- Command: `CORNER=ss BENCH_WORKERS=2 python3 benches/vco.py`, exit status 0.
- Date: 2026-12-22 02:34 UTC, 313 s wall with two ngspice processes on a shared machine, 880 ns
  simulated, 619 core-seconds (10.3 core-minutes).
- Corner: ss models, wcs passives, 1.14 V, 105 C (the stand-alone header of benches/spicerun.py).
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

| row | limit | ss |
|---|---|---|
| vco_fmin_filter (GHz) | <= 3.72 | 3.4736 |
| vco_fmax_filter (GHz) | >= 3.91 | 4.0836 |
| vco_overlap_filter (% of a step) | >= 20 | 318 |
| vco_fmin_fallback (GHz) | <= 3.72 | 3.4870 |
| vco_fmax_fallback (GHz) | >= 3.91 | 4.0757 |
| vco_overlap_fallback (% of a step) | >= 20 | 322 |

## 3. Figures

The bench printed these figures.

```
fmin_filter_ghz = 3.47361
fmax_filter_ghz = 4.08359
overlap_filter_pct = 318.156
reach_margin_filter_mhz = 29.776
alpha_filter = 0.12263
amp_filter_v = 0.374947
amp_min_filter_v = 0.302837
squeg_filter_pct = 0.134805
env_drift_filter_pct = 0.243494
rest_agree_filter_mhz = 0.0301146
fmin_fallback_ghz = 3.48697
fmax_fallback_ghz = 4.07567
overlap_fallback_pct = 322.014
reach_margin_fallback_mhz = 39.9122
alpha_fallback = 1
amp_fallback_v = 0.414914
amp_min_fallback_v = 0.327149
squeg_fallback_pct = 0.121453
env_drift_fallback_pct = 0.0426408
rest_agree_fallback_mhz = 0.218478
vth_pair_v = 0.508299
rp_diff_ohm = 175.487
rp_coil_ohm = 242.866
gmrp_coil_ratio = 2.63397
gmrp_tank_ratio = 1.90322
tail_ripple_ratio = 0.0603804
itail_ma = 2.42242
ctail_filter_pf = 81.6094
ctail_fallback_pf = 0.560291
power_vco_mw = 2.92526
power_cmlbuf_mw = 1.06089
viref_v = 0.607785
vtail_rest_v = 0.639024
tank_cm_v = 1.13844
cml_cm_v = 0.765404
cml_swing_v = 0.232674
steps_per_cycle_min = 54.4206
vtune_slip_max_mv = 5.91322
preset_reruns = 0
bench_sim_ns = 880
bench_core_s = 619.324
```

## 4. Bands

The following tables give f at the three points. The reach margin is the least reach either side of f(VMID)
less s/2 + q + the band's drift (doc/runs/vco_drift_tt.md).

### filter mode (TAIL_EN = 1)

| band | f@0.250 GHz | f@0.570 GHz | f@0.890 GHz | Kvco segments MHz/V | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|
| 0 | 3.8151 | 3.9416 | 4.0836 | 395 444 | 59 | 0.375 |
| 1 | 3.7608 | 3.8816 | 4.0169 | 378 423 | 53 | 0.371 |
| 2 | 3.7074 | 3.8228 | 3.9517 | 361 403 | 47 | 0.366 |
| 3 | 3.6575 | 3.7680 | 3.8911 | 345 385 | 44 | 0.364 |
| 4 | 3.6077 | 3.7134 | 3.8311 | 330 368 | 39 | 0.358 |
| 5 | 3.5617 | 3.6632 | 3.7758 | 317 352 | 36 | 0.357 |
| 6 | 3.5163 | 3.6137 | 3.7216 | 305 337 | 32 | 0.355 |
| 7 | 3.4736 | 3.5674 | 3.6709 | 293 324 | 30 | 0.355 |

### fallback mode (TAIL_EN = 0)

| band | f@0.250 GHz | f@0.570 GHz | f@0.890 GHz | Kvco segments MHz/V | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|
| 0 | 3.8145 | 3.9389 | 4.0757 | 389 427 | 58 | 0.399 |
| 1 | 3.7613 | 3.8798 | 4.0097 | 370 406 | 53 | 0.401 |
| 2 | 3.7093 | 3.8224 | 3.9461 | 353 386 | 49 | 0.401 |
| 3 | 3.6612 | 3.7695 | 3.8875 | 339 369 | 47 | 0.405 |
| 4 | 3.6135 | 3.7173 | 3.8303 | 324 353 | 44 | 0.405 |
| 5 | 3.5698 | 3.6697 | 3.7780 | 312 338 | 43 | 0.409 |
| 6 | 3.5269 | 3.6232 | 3.7272 | 301 325 | 41 | 0.411 |
| 7 | 3.4870 | 3.5800 | 3.6800 | 291 312 | 40 | 0.415 |
## 5. Findings

Every row holds with a wide margin. The reach margin with each band's drift is 29.8 MHz (filter) and 39.9 MHz
(fallback), the least of the three corners. The largest amplitude, 0.415 V in fallback, stays below the pair's Vth
of 0.508 V. The envelope settles from rest with at most 0.14 % modulation, and the runs from rest agree with the
preset runs within 0.22 MHz. The bench took 10.3 core-minutes against its budget of 10.
