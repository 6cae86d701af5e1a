# ISFs of the VCO at ss

## 1. Run

The run takes the ISFs of the tail node, the cross-coupled pair and the tank of the schematic VCO in band 1
at VMID, from charge kicks and from the tail-capacitor formulas, in both tail modes, and from them each source's
share of the phase noise. The known tank checks the kick size and the time step first.

- Command: `CORNER=ss BENCH_WORKERS=3 python3 isf/run.py --workers 3`, exit status 0. This is what
  `make isf CORNER=ss` runs, held to three ngspice processes.
- Date: 2026-12-23 04:26 to 04:29 UTC, 3.0 minutes wall, 283 ns simulated,
  360 core-seconds (6.0 core-minutes) for both modes and the known tank.
- Corner: ss models, wcs passives, 1.14 V, 105 C (the stand-alone header of
  benches/spicerun.py).
- Circuit: the vco bench's (vco, coil, loop filter, two cmlbuf loads), VCP held at VMID, schematic netlist.
- Method: a preset start-up finds the steady cycle. One start-up a mode then carries 16 kicks on each of the tail
  node, M1's drain and the tank, each 0.25 % of q_max, 2 1/16 cycles apart, at about 205 steps a cycle (trap),
  against one reference run with zero-charge kicks on the same breakpoints. Γ is the shift one period after
  each kick. `.noise` at 32 bias points of the cycle gives g1(φ), g2(φ), the tail node's capacitance and each
  source's PSD.
- Plot: doc/plots/isf_ss.png.
- Rerun: `BENCH_WORKERS=3 make isf CORNER=ss` at 04:38 UTC gave every figure again but the core-seconds
  (352, 5.9 core-minutes) and the wall time, and the same plot.

## 2. Operating points

The table below gives each mode's cycle as the run found it. α is 1 - exp(-T0 (g1 + g2)/C_tail), with C_tail read
at 10 MHz in filter mode and at 1 GHz in fallback.

| mode | TAIL_EN | f0 GHz | VTUNE V | amplitude V | q_max fC | C_tail pF | α | Φ deg | L(1 MHz) dBc/Hz | flicker share % | core-s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| filter | 1 | 3.8834 | 0.570 | 0.329 | 552 | 82.16 | 0.114 | 44.3 | -113.0 | 17.6 | 204 |
| fallback | 0 | 3.8839 | 0.573 | 0.360 | 605 | 1.15 | 1.000 | 40.1 | -115.1 | 1.9 | 155 |

## 3. ISFs

The following table compares the kicks' ISF with the formulas' for each source. The misfit is the rms
difference of the two at the kick phases, in units of a unit ISF. Γ_eff is the kicks' ISF times the source's
noise modulating function. L is each source's share at 1 MHz from the kicks' and from the formulas' ISF.

| mode | source | Γrms kicks | Γrms formula | misfit | Γ_eff,rms kicks | L kicks dBc/Hz | L formula dBc/Hz |
|---|---|---|---|---|---|---|---|
| filter | tail | 0.030 | 0.068 | 0.082 | 0.030 | -120.4 | -123.1 |
| filter | pair | 0.442 | 0.329 | 0.263 | 0.180 | -117.6 | -116.8 |
| filter | tank | 0.777 | 0.705 | 0.121 | 0.776 | -116.3 | -117.2 |
| fallback | tail | 0.139 | 0.270 | 0.353 | 0.138 | -128.3 | -122.6 |
| fallback | pair | 0.387 | 0.360 | 0.223 | 0.156 | -118.9 | -122.1 |
| fallback | tank | 0.723 | 0.705 | 0.063 | 0.721 | -117.7 | -118.0 |

The small and large cases on the same cycle give a tail Γrms of 0.260 and 0.044 in filter mode, and
0.274 and 3.123 in fallback, so the medium case at each mode's α lies near the case R9 expects.

## 4. Checks

The run's own checks came out as follows.

| check | expectation | result |
|---|---|---|
| known tank, worst distance of Γ from cos(φ) | ≤ 0.02 | 0.0114 |
| known tank, change of Γ at half the kick | ≤ 0.01 | 0.0054 |
| known tank, change of Γ at half the step | ≤ 0.01 | 0.0031 |
| α in filter mode (design review R9, large-capacitor regime) | ≤ 0.2 | 0.114 |
| α in fallback (R9, small-capacitor regime) | ≥ 0.9 | 0.9998 |
| core-minutes, both modes | ≤ 12 | 6.0 |
| filter's phase-noise gain at 1 MHz (stretch row) | ≥ 3 dB | -2.0 dB |

## 5. Misses

- The filter's gain in L at 1 MHz against fallback is -2.0 dB here, short of the 3 dB of the stretch row
  (doc/notes/isf-04-filter-gain.md).
- The tail's kicked ISF in fallback misses the small-capacitor formula. It matches
  -0.53 times the formula delayed by 35° (misfit 0.027), the lag of the
  tail node through C_tail / (g1 + g2) (doc/notes/isf-03-tail-formula-lag.md). In filter mode both are small
  (Γrms 0.030 against 0.068), and the kicks carry a mean that the formula lacks.
- The pair's kicked ISF misses the formula by 0.22 to 0.33 rms in both modes at the three corners, most where
  the formula has M1 off and the kicks still show a shift.
- The flicker terms rest on the mean of 16 kicks a source, which an offset of a few hundredths in the kicks
  moves. The tail's c0 is 0.054 in filter mode and 0.003 in fallback here, and flicker is 18 % of L at 1 MHz in filter mode
  and 2 % in fallback.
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
f0_filter_ghz = 3.88339
alpha_filter = 0.113888
amplitude_filter_v = 0.328839
q_max_filter_fc = 552.382
vtune_filter_v = 0.570159
c_tail_filter_pf = 82.1627
r_t_filter_ohm = 109.894
phi_half_filter_deg = 44.2969
kick_filter_pct = 0.250163
steps_per_cycle_filter = 204.854
slow_sigma_filter_per_ns = 0.350189
slow_omega_filter_rad_per_ns = 0.415994
slow_mode_from_envelope_filter = 1
fit_residual_filter = 0.000214471
gamma_rms_tail_filter_kicks = 0.0296544
gamma_rms_tail_filter_formula = 0.0680033
gamma_misfit_tail_filter = 0.0818374
gamma_rms_tail_filter_settled = 0.219521
gamma_rms_tail_filter_large = 0.0444759
gamma_rms_tail_filter_small = 0.259595
gamma_eff_rms_tail_filter_kicks = 0.0296479
gamma_eff_rms_tail_filter_formula = 0.0679902
c0_tail_filter_kicks = 0.0539464
psd_white_tail_filter_a2hz = 2.54808e-21
psd_flicker_k_tail_filter_a2 = 2.68871e-14
pn_tail_filter_1mhz_dbc = -120.434
pn_tail_filter_1mhz_formula_dbc = -123.106
gamma_rms_pair_filter_kicks = 0.441651
gamma_rms_pair_filter_formula = 0.32911
gamma_misfit_pair_filter = 0.262613
gamma_rms_pair_filter_settled = 0.697281
gamma_rms_pair_filter_large = 0.333098
gamma_rms_pair_filter_small = 0.38208
gamma_eff_rms_pair_filter_kicks = 0.179943
gamma_eff_rms_pair_filter_formula = 0.199793
c0_pair_filter_kicks = -0.030585
psd_white_pair_filter_a2hz = 6.26656e-22
psd_flicker_k_pair_filter_a2 = 3.49673e-15
pn_pair_filter_1mhz_dbc = -117.564
pn_pair_filter_1mhz_formula_dbc = -116.819
gamma_rms_tank_filter_kicks = 0.777229
gamma_rms_tank_filter_formula = 0.704874
gamma_misfit_tank_filter = 0.121101
gamma_rms_tank_filter_settled = 1.50399
gamma_eff_rms_tank_filter_kicks = 0.775973
gamma_eff_rms_tank_filter_formula = 0.703732
c0_tank_filter_kicks = 0.0519274
psd_white_tank_filter_a2hz = 9.32711e-23
psd_flicker_k_tank_filter_a2 = 2.08635e-18
pn_tank_filter_1mhz_dbc = -116.324
pn_tank_filter_1mhz_formula_dbc = -117.173
pn_filter_1mhz_dbc = -113.02
pn_filter_1mhz_flicker_pct = 17.6389
pn_filter_1mhz_formula_dbc = -113.481
isf_filter_core_s = 204.358
isf_filter_sim_ns = 120.393
f0_fallback_ghz = 3.88388
alpha_fallback = 0.999792
amplitude_fallback_v = 0.360011
q_max_fallback_fc = 604.593
vtune_fallback_v = 0.573319
c_tail_fallback_pf = 1.14701
r_t_fallback_ohm = 108.482
phi_half_fallback_deg = 40.0781
kick_fallback_pct = 0.249269
steps_per_cycle_fallback = 204.812
slow_sigma_fallback_per_ns = 1.04176
slow_omega_fallback_rad_per_ns = 0.17343
slow_mode_from_envelope_fallback = 1
fit_residual_fallback = 0.000681679
gamma_rms_tail_fallback_kicks = 0.139196
gamma_rms_tail_fallback_formula = 0.270379
gamma_misfit_tail_fallback = 0.352985
gamma_rms_tail_fallback_settled = 0.399409
gamma_rms_tail_fallback_large = 3.12306
gamma_rms_tail_fallback_small = 0.273953
gamma_eff_rms_tail_fallback_kicks = 0.138313
gamma_eff_rms_tail_fallback_formula = 0.268779
c0_tail_fallback_kicks = 0.00318309
psd_white_tail_fallback_a2hz = 2.18558e-22
psd_flicker_k_tail_fallback_a2 = 2.72389e-14
pn_tail_fallback_1mhz_dbc = -128.319
pn_tail_fallback_1mhz_formula_dbc = -122.612
gamma_rms_pair_fallback_kicks = 0.386687
gamma_rms_pair_fallback_formula = 0.36038
gamma_misfit_pair_fallback = 0.223302
gamma_rms_pair_fallback_settled = 0.335264
gamma_rms_pair_fallback_large = 2.61681
gamma_rms_pair_fallback_small = 0.371513
gamma_eff_rms_pair_fallback_kicks = 0.15593
gamma_eff_rms_pair_fallback_formula = 0.110605
c0_pair_fallback_kicks = -0.0263338
psd_white_pair_fallback_a2hz = 7.27994e-22
psd_flicker_k_pair_fallback_a2 = 4.82396e-15
pn_pair_fallback_1mhz_dbc = -118.913
pn_pair_fallback_1mhz_formula_dbc = -122.096
gamma_rms_tank_fallback_kicks = 0.72265
gamma_rms_tank_fallback_formula = 0.704874
gamma_misfit_tank_fallback = 0.0626635
gamma_rms_tank_fallback_settled = 0.563358
gamma_eff_rms_tank_fallback_kicks = 0.720921
gamma_eff_rms_tank_fallback_formula = 0.703273
c0_tank_fallback_kicks = -0.115782
psd_white_tank_fallback_a2hz = 9.33275e-23
psd_flicker_k_tank_fallback_a2 = 2.0856e-18
pn_tank_fallback_1mhz_dbc = -117.745
pn_tank_fallback_1mhz_formula_dbc = -117.96
pn_fallback_1mhz_dbc = -115.069
pn_fallback_1mhz_flicker_pct = 1.94648
pn_fallback_1mhz_formula_dbc = -115.583
isf_fallback_core_s = 154.632
isf_fallback_sim_ns = 78.3982
pn_gain_1mhz_db = -2.04837
isf_core_s = 359.554
isf_core_min = 5.99256
isf_sim_ns = 283.157
isf_wall_s = 179.728
```
