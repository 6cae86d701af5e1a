# VCO bench at tt

## 1. Run

The bench measures the six tuning rows of the specification and the start-up of the VCO. All figures are
schematic figures.

- Command: `CORNER=tt BENCH_WORKERS=2 python3 benches/vco.py`, exit status 0.
- Date: 2026-12-22 02:29 UTC, 280 s wall with two ngspice processes on a shared machine, 880 ns
  simulated, 557 core-seconds (9.3 core-minutes).
- Corner: tt models and passives, 1.2 V, 25 C (the stand-alone header of benches/spicerun.py).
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

| row | limit | tt |
|---|---|---|
| vco_fmin_filter (GHz) | <= 3.72 | 3.5124 |
| vco_fmax_filter (GHz) | >= 3.91 | 4.1365 |
| vco_overlap_filter (% of a step) | >= 20 | 426 |
| vco_fmin_fallback (GHz) | <= 3.72 | 3.5298 |
| vco_fmax_fallback (GHz) | >= 3.91 | 4.1263 |
| vco_overlap_fallback (% of a step) | >= 20 | 429 |

## 3. Figures

The bench printed these figures.

```
fmin_filter_ghz = 3.51236
fmax_filter_ghz = 4.13649
overlap_filter_pct = 426.402
reach_margin_filter_mhz = 41.8173
alpha_filter = 0.143071
amp_filter_v = 0.402379
amp_min_filter_v = 0.322388
squeg_filter_pct = 0.345143
env_drift_filter_pct = 0.113412
rest_agree_filter_mhz = -0.0330598
fmin_fallback_ghz = 3.52979
fmax_fallback_ghz = 4.12628
overlap_fallback_pct = 428.656
reach_margin_fallback_mhz = 49.7428
alpha_fallback = 1
amp_fallback_v = 0.464013
amp_min_fallback_v = 0.353164
squeg_fallback_pct = 0.126658
env_drift_fallback_pct = 0.0909573
rest_agree_fallback_mhz = 0.343843
vth_pair_v = 0.498491
rp_diff_ohm = 175.165
rp_coil_ohm = 242.866
gmrp_coil_ratio = 2.89934
gmrp_tank_ratio = 2.09113
tail_ripple_ratio = 0.056542
itail_ma = 2.49752
ctail_filter_pf = 75.0127
ctail_fallback_pf = 0.450619
power_vco_mw = 3.17823
power_cmlbuf_mw = 1.22333
viref_v = 0.552208
vtail_rest_v = 0.697313
tank_cm_v = 1.19839
cml_cm_v = 0.830006
cml_swing_v = 0.252496
steps_per_cycle_min = 54.4071
vtune_slip_max_mv = 7.06767
preset_reruns = 0
bench_sim_ns = 880
bench_core_s = 557.16
```

## 4. Bands

The following tables give f at the three points. The reach margin is the least reach either side of f(VMID)
less s/2 + q + the band's drift (doc/runs/vco_drift_tt.md).

### filter mode (TAIL_EN = 1)

| band | f@0.250 GHz | f@0.600 GHz | f@0.950 GHz | Kvco segments MHz/V | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|
| 0 | 3.8265 | 3.9633 | 4.1365 | 391 495 | 72 | 0.402 |
| 1 | 3.7772 | 3.9085 | 4.0741 | 375 473 | 66 | 0.401 |
| 2 | 3.7284 | 3.8544 | 4.0128 | 360 453 | 60 | 0.398 |
| 3 | 3.6826 | 3.8038 | 3.9556 | 346 434 | 57 | 0.398 |
| 4 | 3.6367 | 3.7532 | 3.8986 | 333 416 | 51 | 0.395 |
| 5 | 3.5942 | 3.7064 | 3.8461 | 321 399 | 49 | 0.396 |
| 6 | 3.5520 | 3.6601 | 3.7943 | 309 383 | 44 | 0.394 |
| 7 | 3.5124 | 3.6167 | 3.7457 | 298 369 | 42 | 0.395 |

### fallback mode (TAIL_EN = 0)

| band | f@0.250 GHz | f@0.600 GHz | f@0.950 GHz | Kvco segments MHz/V | reach margin MHz | amp max V |
|---|---|---|---|---|---|---|
| 0 | 3.8269 | 3.9606 | 4.1263 | 382 473 | 70 | 0.433 |
| 1 | 3.7792 | 3.9070 | 4.0645 | 365 450 | 65 | 0.437 |
| 2 | 3.7325 | 3.8547 | 4.0047 | 349 428 | 61 | 0.440 |
| 3 | 3.6890 | 3.8064 | 3.9493 | 335 408 | 59 | 0.446 |
| 4 | 3.6456 | 3.7583 | 3.8950 | 322 391 | 55 | 0.447 |
| 5 | 3.6058 | 3.7144 | 3.8452 | 310 374 | 54 | 0.454 |
| 6 | 3.5665 | 3.6712 | 3.7967 | 299 358 | 51 | 0.458 |
| 7 | 3.5298 | 3.6311 | 3.7515 | 289 344 | 50 | 0.464 |
## 5. Findings

Every row holds with a wide margin. The reach margin with each band's drift is 41.8 MHz (filter) and 49.7 MHz
(fallback). The largest amplitude, 0.464 V in fallback, stays below the pair's Vth of 0.498 V. The envelope settles
from rest with at most 0.35 % modulation, and the runs from rest agree with the preset runs within 0.34 MHz. VTUNE
settled up to 7.1 mV above VCP before referral. The bench took 9.3 core-minutes against its budget of 10.
