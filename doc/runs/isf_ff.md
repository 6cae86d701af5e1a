# ISFs of the VCO at ff

## 1. Run

The run takes the ISFs of the tail node, the cross-coupled pair and the tank of the schematic VCO in band 2
at VMID, from charge kicks and from the tail-capacitor formulas, in both tail modes, and from them each source's
share of the phase noise. The known tank checks the kick size and the time step first.

- Command: `CORNER=ff BENCH_WORKERS=3 python3 isf/run.py --workers 3`, exit status 0. This is what
  `make isf CORNER=ff` runs, held to three ngspice processes.
- Date: 2026-12-23 04:33 to 04:36 UTC, 3.3 minutes wall, 283 ns simulated,
  422 core-seconds (7.0 core-minutes) for both modes and the known tank.
- Corner: ff models, bcs passives, 1.26 V, -40 C (the stand-alone header of
  benches/spicerun.py).
- Circuit: the vco bench's (vco, coil, loop filter, two cmlbuf loads), VCP held at VMID, schematic netlist.
- Method: a preset start-up finds the steady cycle. One start-up a mode then carries 16 kicks on each of the tail
  node, M1's drain and the tank, each 0.25 % of q_max, 2 1/16 cycles apart, at about 205 steps a cycle (trap),
  against one reference run with zero-charge kicks on the same breakpoints. Γ is the shift one period after
  each kick. `.noise` at 32 bias points of the cycle gives g1(φ), g2(φ), the tail node's capacitance and each
  source's PSD.
- Plot: doc/plots/isf_ff.png.

## 2. Operating points

The table below gives each mode's cycle as the run found it. α is 1 - exp(-T0 (g1 + g2)/C_tail), with C_tail read
at 10 MHz in filter mode and at 1 GHz in fallback.

| mode | TAIL_EN | f0 GHz | VTUNE V | amplitude V | q_max fC | C_tail pF | α | Φ deg | L(1 MHz) dBc/Hz | flicker share % | core-s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| filter | 1 | 3.8755 | 0.630 | 0.373 | 628 | 69.09 | 0.161 | 32.3 | -113.9 | 49.4 | 239 |
| fallback | 0 | 3.8815 | 0.634 | 0.427 | 718 | 1.16 | 1.000 | 24.6 | -116.7 | 35.7 | 183 |

## 3. ISFs

The following table compares the kicks' ISF with the formulas' for each source. The misfit is the rms
difference of the two at the kick phases, in units of a unit ISF. Γ_eff is the kicks' ISF times the source's
noise modulating function. L is each source's share at 1 MHz from the kicks' and from the formulas' ISF.

| mode | source | Γrms kicks | Γrms formula | misfit | Γ_eff,rms kicks | L kicks dBc/Hz | L formula dBc/Hz |
|---|---|---|---|---|---|---|---|
| filter | tail | 0.047 | 0.103 | 0.121 | 0.047 | -116.8 | -123.9 |
| filter | pair | 0.456 | 0.286 | 0.334 | 0.162 | -120.8 | -120.1 |
| filter | tank | 0.783 | 0.705 | 0.112 | 0.782 | -119.4 | -120.3 |
| fallback | tail | 0.177 | 0.298 | 0.399 | 0.176 | -120.6 | -123.3 |
| fallback | pair | 0.381 | 0.317 | 0.276 | 0.128 | -122.6 | -128.0 |
| fallback | tank | 0.715 | 0.705 | 0.091 | 0.713 | -121.4 | -121.5 |

The small and large cases on the same cycle give a tail Γrms of 0.284 and 0.070 in filter mode, and
0.303 and 3.861 in fallback, so the medium case at each mode's α lies near the case R9 expects.

## 4. Checks

The run's own checks came out as follows.

| check | expectation | result |
|---|---|---|
| known tank, worst distance of Γ from cos(φ) | ≤ 0.02 | 0.0114 |
| known tank, change of Γ at half the kick | ≤ 0.01 | 0.0054 |
| known tank, change of Γ at half the step | ≤ 0.01 | 0.0031 |
| α in filter mode (design review R9, large-capacitor regime) | ≤ 0.2 | 0.161 |
| α in fallback (R9, small-capacitor regime) | ≥ 0.9 | 1.0000 |
| core-minutes, both modes | ≤ 12 | 7.0 |
| filter's phase-noise gain at 1 MHz (stretch row) | ≥ 3 dB | -2.8 dB |

## 5. Misses

- The filter's gain in L at 1 MHz against fallback is -2.8 dB here, short of the 3 dB of the stretch row
  (doc/notes/isf-04-filter-gain.md).
- The tail's kicked ISF in fallback misses the small-capacitor formula. It matches
  -0.58 times the formula delayed by 35° (misfit 0.061), the lag of the
  tail node through C_tail / (g1 + g2) (doc/notes/isf-03-tail-formula-lag.md). In filter mode both are small
  (Γrms 0.047 against 0.103), and the kicks carry a mean that the formula lacks.
- The pair's kicked ISF misses the formula by 0.22 to 0.33 rms in both modes at the three corners, most where
  the formula has M1 off and the kicks still show a shift.
- The flicker terms rest on the mean of 16 kicks a source, which an offset of a few hundredths in the kicks
  moves. The tail's c0 is 0.087 in filter mode and -0.059 in fallback here, and flicker is 49 % of L at 1 MHz in filter mode
  and 36 % in fallback.
- Γ is the shift one period after each kick. The settled shifts could not be separated at this kick spacing
  and are printed only (`gamma_rms_*_settled`, doc/notes/isf-02-settled-shift.md). Amplitude-to-phase
  conversion after the first period is not in L.

## 6. Figures

The run printed these figures.

```
known_tank_err_max = 0.0114413
known_tank_err_rms = 0.00582286
known_tank_half_kick_change = 0.00544825
known_tank_half_step_change = 0.00310937
known_tank_kick_pct = 0.249968
known_tank_steps_per_cycle = 205.016
f0_filter_ghz = 3.87547
alpha_filter = 0.161242
amplitude_filter_v = 0.372526
q_max_filter_fc = 628.327
vtune_filter_v = 0.630035
c_tail_filter_pf = 69.0923
r_t_filter_ohm = 108.495
phi_half_filter_deg = 32.3438
kick_filter_pct = 0.250735
steps_per_cycle_filter = 204.883
slow_sigma_filter_per_ns = 0.269948
slow_omega_filter_rad_per_ns = 0.608081
slow_mode_from_envelope_filter = 1
fit_residual_filter = 0.000160961
gamma_rms_tail_filter_kicks = 0.0467425
gamma_rms_tail_filter_formula = 0.102665
gamma_misfit_tail_filter = 0.121027
gamma_rms_tail_filter_settled = 0.0772694
gamma_rms_tail_filter_large = 0.0697116
gamma_rms_tail_filter_small = 0.284038
gamma_eff_rms_tail_filter_kicks = 0.0467251
gamma_eff_rms_tail_filter_formula = 0.102637
c0_tail_filter_kicks = 0.0873585
psd_white_tail_filter_a2hz = 1.2048e-21
psd_flicker_k_tail_filter_a2 = 3.27346e-14
pn_tail_filter_1mhz_dbc = -116.803
pn_tail_filter_1mhz_formula_dbc = -123.894
gamma_rms_pair_filter_kicks = 0.455925
gamma_rms_pair_filter_formula = 0.286214
gamma_misfit_pair_filter = 0.334308
gamma_rms_pair_filter_settled = 0.633079
gamma_rms_pair_filter_large = 0.297261
gamma_rms_pair_filter_small = 0.316909
gamma_eff_rms_pair_filter_kicks = 0.162366
gamma_eff_rms_pair_filter_formula = 0.177803
c0_pair_filter_kicks = 0.00706112
psd_white_pair_filter_a2hz = 4.86472e-22
psd_flicker_k_pair_filter_a2 = 3.04739e-15
pn_pair_filter_1mhz_dbc = -120.834
pn_pair_filter_1mhz_formula_dbc = -120.054
gamma_rms_tank_filter_kicks = 0.78342
gamma_rms_tank_filter_formula = 0.704874
gamma_misfit_tank_filter = 0.111958
gamma_rms_tank_filter_settled = 0.996205
gamma_eff_rms_tank_filter_kicks = 0.781908
gamma_eff_rms_tank_filter_formula = 0.703502
c0_tank_filter_kicks = 0.0415574
psd_white_tank_filter_a2hz = 5.86351e-23
psd_flicker_k_tank_filter_a2 = 1.89319e-18
pn_tank_filter_1mhz_dbc = -119.393
pn_tank_filter_1mhz_formula_dbc = -120.311
pn_filter_1mhz_dbc = -113.911
pn_filter_1mhz_flicker_pct = 49.3693
pn_filter_1mhz_formula_dbc = -116.333
isf_filter_core_s = 238.723
isf_filter_sim_ns = 120.512
f0_fallback_ghz = 3.88145
alpha_fallback = 0.999957
amplitude_fallback_v = 0.426874
q_max_fallback_fc = 717.779
vtune_fallback_v = 0.633596
c_tail_fallback_pf = 1.16148
r_t_fallback_ohm = 107.441
phi_half_fallback_deg = 24.6094
kick_fallback_pct = 0.249144
steps_per_cycle_fallback = 204.807
slow_sigma_fallback_per_ns = 0.97667
slow_omega_fallback_rad_per_ns = 1.2781e-09
slow_mode_from_envelope_fallback = 1
fit_residual_fallback = 0.000849541
gamma_rms_tail_fallback_kicks = 0.177342
gamma_rms_tail_fallback_formula = 0.297578
gamma_misfit_tail_fallback = 0.398886
gamma_rms_tail_fallback_settled = 0.634942
gamma_rms_tail_fallback_large = 3.8612
gamma_rms_tail_fallback_small = 0.303075
gamma_eff_rms_tail_fallback_kicks = 0.176049
gamma_eff_rms_tail_fallback_formula = 0.295379
c0_tail_fallback_kicks = -0.0587741
psd_white_tail_fallback_a2hz = 2.12096e-22
psd_flicker_k_tail_fallback_a2 = 3.34113e-14
pn_tail_fallback_1mhz_dbc = -120.6
pn_tail_fallback_1mhz_formula_dbc = -123.339
gamma_rms_pair_fallback_kicks = 0.381381
gamma_rms_pair_fallback_formula = 0.317216
gamma_misfit_pair_fallback = 0.276164
gamma_rms_pair_fallback_settled = 0.388347
gamma_rms_pair_fallback_large = 2.89355
gamma_rms_pair_fallback_small = 0.334072
gamma_eff_rms_pair_fallback_kicks = 0.128416
gamma_eff_rms_pair_fallback_formula = 0.0730784
c0_pair_fallback_kicks = -0.0328849
psd_white_pair_fallback_a2hz = 6.01257e-22
psd_flicker_k_pair_fallback_a2 = 4.28487e-15
pn_pair_fallback_1mhz_dbc = -122.641
pn_pair_fallback_1mhz_formula_dbc = -128.017
gamma_rms_tank_fallback_kicks = 0.714695
gamma_rms_tank_fallback_formula = 0.704874
gamma_misfit_tank_fallback = 0.0912371
gamma_rms_tank_fallback_settled = 0.513245
gamma_eff_rms_tank_fallback_kicks = 0.712912
gamma_eff_rms_tank_fallback_formula = 0.703303
c0_tank_fallback_kicks = -0.0794309
psd_white_tank_fallback_a2hz = 5.84785e-23
psd_flicker_k_tank_fallback_a2 = 1.27342e-18
pn_tank_fallback_1mhz_dbc = -121.363
pn_tank_fallback_1mhz_formula_dbc = -121.48
pn_fallback_1mhz_dbc = -116.684
pn_fallback_1mhz_flicker_pct = 35.7085
pn_fallback_1mhz_formula_dbc = -118.753
isf_fallback_core_s = 182.931
isf_fallback_sim_ns = 78.4389
pn_gain_1mhz_db = -2.77239
isf_core_s = 422.475
isf_core_min = 7.04125
isf_sim_ns = 283.316
isf_wall_s = 199.464
```
