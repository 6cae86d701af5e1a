# ISFs of the VCO at tt

## 1. Run

The run takes the ISFs of the tail node, the cross-coupled pair and the tank of the schematic VCO in band 2
at VMID, from charge kicks and from the tail-capacitor formulas, in both tail modes, and from them each source's
share of the phase noise. The known tank checks the kick size and the time step first.

- Command: `CORNER=tt BENCH_WORKERS=3 python3 isf/run.py --workers 3`, exit status 0. This is what
  `make isf CORNER=tt` runs, held to three ngspice processes.
- Date: 2026-12-23 04:29 to 04:33 UTC, 3.3 minutes wall, 284 ns simulated,
  407 core-seconds (6.8 core-minutes) for both modes and the known tank.
- Corner: tt models, typ passives, 1.2 V, 25 C (the stand-alone header of
  benches/spicerun.py).
- Circuit: the vco bench's (vco, coil, loop filter, two cmlbuf loads), VCP held at VMID, schematic netlist.
- Method: a preset start-up finds the steady cycle. One start-up a mode then carries 16 kicks on each of the tail
  node, M1's drain and the tank, each 0.25 % of q_max, 2 1/16 cycles apart, at about 205 steps a cycle (trap),
  against one reference run with zero-charge kicks on the same breakpoints. Γ is the shift one period after
  each kick. `.noise` at 32 bias points of the cycle gives g1(φ), g2(φ), the tail node's capacitance and each
  source's PSD.
- Plot: doc/plots/isf_tt.png.

## 2. Operating points

The table below gives each mode's cycle as the run found it. α is 1 - exp(-T0 (g1 + g2)/C_tail), with C_tail read
at 10 MHz in filter mode and at 1 GHz in fallback.

| mode | TAIL_EN | f0 GHz | VTUNE V | amplitude V | q_max fC | C_tail pF | α | Φ deg | L(1 MHz) dBc/Hz | flicker share % | core-s |
|---|---|---|---|---|---|---|---|---|---|---|---|
| filter | 1 | 3.8556 | 0.600 | 0.350 | 596 | 75.68 | 0.137 | 38.0 | -113.2 | 39.2 | 233 |
| fallback | 0 | 3.8595 | 0.604 | 0.395 | 671 | 1.15 | 1.000 | 31.6 | -112.8 | 63.0 | 174 |

## 3. ISFs

The following table compares the kicks' ISF with the formulas' for each source. The misfit is the rms
difference of the two at the kick phases, in units of a unit ISF. Γ_eff is the kicks' ISF times the source's
noise modulating function. L is each source's share at 1 MHz from the kicks' and from the formulas' ISF.

| mode | source | Γrms kicks | Γrms formula | misfit | Γ_eff,rms kicks | L kicks dBc/Hz | L formula dBc/Hz |
|---|---|---|---|---|---|---|---|
| filter | tail | 0.043 | 0.085 | 0.099 | 0.043 | -117.0 | -123.6 |
| filter | pair | 0.454 | 0.319 | 0.280 | 0.170 | -119.3 | -118.4 |
| filter | tank | 0.789 | 0.705 | 0.128 | 0.788 | -117.8 | -118.8 |
| fallback | tail | 0.164 | 0.287 | 0.396 | 0.164 | -114.6 | -122.9 |
| fallback | pair | 0.377 | 0.308 | 0.267 | 0.138 | -121.2 | -125.3 |
| fallback | tank | 0.707 | 0.705 | 0.103 | 0.706 | -119.8 | -119.8 |

The small and large cases on the same cycle give a tail Γrms of 0.272 and 0.056 in filter mode, and
0.292 and 3.563 in fallback, so the medium case at each mode's α lies near the case R9 expects.

## 4. Checks

The run's own checks came out as follows.

| check | expectation | result |
|---|---|---|
| known tank, worst distance of Γ from cos(φ) | ≤ 0.02 | 0.0114 |
| known tank, change of Γ at half the kick | ≤ 0.01 | 0.0054 |
| known tank, change of Γ at half the step | ≤ 0.01 | 0.0031 |
| α in filter mode (design review R9, large-capacitor regime) | ≤ 0.2 | 0.137 |
| α in fallback (R9, small-capacitor regime) | ≥ 0.9 | 0.9999 |
| core-minutes, both modes | ≤ 12 | 6.8 |
| filter's phase-noise gain at 1 MHz (stretch row) | ≥ 3 dB | 0.4 dB |

## 5. Misses

- The filter's gain in L at 1 MHz against fallback is +0.4 dB here, short of the 3 dB of the stretch row
  (doc/notes/isf-04-filter-gain.md).
- The tail's kicked ISF in fallback misses the small-capacitor formula. It matches
  -0.55 times the formula delayed by 30° (misfit 0.068), the lag of the
  tail node through C_tail / (g1 + g2) (doc/notes/isf-03-tail-formula-lag.md). In filter mode both are small
  (Γrms 0.043 against 0.085), and the kicks carry a mean that the formula lacks.
- The pair's kicked ISF misses the formula by 0.22 to 0.33 rms in both modes at the three corners, most where
  the formula has M1 off and the kicks still show a shift.
- The flicker terms rest on the mean of 16 kicks a source, which an offset of a few hundredths in the kicks
  moves. The tail's c0 is 0.082 in filter mode and -0.120 in fallback here, and flicker is 39 % of L at 1 MHz in filter mode
  and 63 % in fallback.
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
f0_filter_ghz = 3.85563
alpha_filter = 0.137439
amplitude_filter_v = 0.349918
q_max_filter_fc = 596.286
vtune_filter_v = 0.600084
c_tail_filter_pf = 75.6785
r_t_filter_ohm = 107.925
phi_half_filter_deg = 37.9688
kick_filter_pct = 0.250303
steps_per_cycle_filter = 204.869
slow_sigma_filter_per_ns = 0.316413
slow_omega_filter_rad_per_ns = 0.515764
slow_mode_from_envelope_filter = 1
fit_residual_filter = 0.000179424
gamma_rms_tail_filter_kicks = 0.0426726
gamma_rms_tail_filter_formula = 0.0846565
gamma_misfit_tail_filter = 0.0988404
gamma_rms_tail_filter_settled = 0.0411289
gamma_rms_tail_filter_large = 0.0562833
gamma_rms_tail_filter_small = 0.271921
gamma_eff_rms_tail_filter_kicks = 0.042664
gamma_eff_rms_tail_filter_formula = 0.0846437
c0_tail_filter_kicks = 0.0815181
psd_white_tail_filter_a2hz = 1.69192e-21
psd_flicker_k_tail_filter_a2 = 3.17283e-14
pn_tail_filter_1mhz_dbc = -117.017
pn_tail_filter_1mhz_formula_dbc = -123.638
gamma_rms_pair_filter_kicks = 0.453908
gamma_rms_pair_filter_formula = 0.319047
gamma_misfit_pair_filter = 0.279783
gamma_rms_pair_filter_settled = 0.696733
gamma_rms_pair_filter_large = 0.324317
gamma_rms_pair_filter_small = 0.370002
gamma_eff_rms_pair_filter_kicks = 0.170114
gamma_eff_rms_pair_filter_formula = 0.188505
c0_pair_filter_kicks = -0.0151812
psd_white_pair_filter_a2hz = 5.68634e-22
psd_flicker_k_pair_filter_a2 = 3.39998e-15
pn_pair_filter_1mhz_dbc = -119.258
pn_pair_filter_1mhz_formula_dbc = -118.408
gamma_rms_tank_filter_kicks = 0.788979
gamma_rms_tank_filter_formula = 0.704874
gamma_misfit_tank_filter = 0.127842
gamma_rms_tank_filter_settled = 1.12074
gamma_eff_rms_tank_filter_kicks = 0.788077
gamma_eff_rms_tank_filter_formula = 0.704083
c0_tank_filter_kicks = 0.0580116
psd_white_tank_filter_a2hz = 7.48672e-23
psd_flicker_k_tank_filter_a2 = 8.79775e-19
pn_tank_filter_1mhz_dbc = -117.809
pn_tank_filter_1mhz_formula_dbc = -118.788
pn_filter_1mhz_dbc = -113.161
pn_filter_1mhz_flicker_pct = 39.1639
pn_filter_1mhz_formula_dbc = -114.952
isf_filter_core_s = 232.567
isf_filter_sim_ns = 120.838
f0_fallback_ghz = 3.8595
alpha_fallback = 0.999924
amplitude_fallback_v = 0.394543
q_max_fallback_fc = 670.983
vtune_fallback_v = 0.603693
c_tail_fallback_pf = 1.14743
r_t_fallback_ohm = 106.597
phi_half_fallback_deg = 31.6406
kick_fallback_pct = 0.249153
steps_per_cycle_fallback = 204.801
slow_sigma_fallback_per_ns = 0.982817
slow_omega_fallback_rad_per_ns = 0.0874854
slow_mode_from_envelope_fallback = 1
fit_residual_fallback = 0.000635334
gamma_rms_tail_fallback_kicks = 0.164487
gamma_rms_tail_fallback_formula = 0.286886
gamma_misfit_tail_fallback = 0.395959
gamma_rms_tail_fallback_settled = 0.820987
gamma_rms_tail_fallback_large = 3.56315
gamma_rms_tail_fallback_small = 0.291511
gamma_eff_rms_tail_fallback_kicks = 0.16369
gamma_eff_rms_tail_fallback_formula = 0.285047
c0_tail_fallback_kicks = -0.120354
psd_white_tail_fallback_a2hz = 2.22625e-22
psd_flicker_k_tail_fallback_a2 = 3.22717e-14
pn_tail_fallback_1mhz_dbc = -114.615
pn_tail_fallback_1mhz_formula_dbc = -122.896
gamma_rms_pair_fallback_kicks = 0.376821
gamma_rms_pair_fallback_formula = 0.307887
gamma_misfit_pair_fallback = 0.267101
gamma_rms_pair_fallback_settled = 0.378625
gamma_rms_pair_fallback_large = 2.67229
gamma_rms_pair_fallback_small = 0.323628
gamma_eff_rms_pair_fallback_kicks = 0.138033
gamma_eff_rms_pair_fallback_formula = 0.0874208
c0_pair_fallback_kicks = -0.0209104
psd_white_pair_fallback_a2hz = 6.82173e-22
psd_flicker_k_pair_fallback_a2 = 4.96257e-15
pn_pair_fallback_1mhz_dbc = -121.182
pn_pair_fallback_1mhz_formula_dbc = -125.327
gamma_rms_tank_fallback_kicks = 0.707306
gamma_rms_tank_fallback_formula = 0.704874
gamma_misfit_tank_fallback = 0.102613
gamma_rms_tank_fallback_settled = 0.610696
gamma_eff_rms_tank_fallback_kicks = 0.70558
gamma_eff_rms_tank_fallback_formula = 0.703362
c0_tank_fallback_kicks = -0.0919632
psd_white_tank_fallback_a2hz = 7.48508e-23
psd_flicker_k_tank_fallback_a2 = 1.50817e-18
pn_tank_fallback_1mhz_dbc = -119.795
pn_tank_fallback_1mhz_formula_dbc = -119.822
pn_fallback_1mhz_dbc = -112.786
pn_fallback_1mhz_flicker_pct = 63.0168
pn_fallback_1mhz_formula_dbc = -117.332
isf_fallback_core_s = 173.695
isf_fallback_sim_ns = 78.7959
pn_gain_1mhz_db = 0.375093
isf_core_s = 407.092
isf_core_min = 6.78486
isf_sim_ns = 283.999
isf_wall_s = 196.218
```
