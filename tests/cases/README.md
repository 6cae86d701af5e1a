# Waveform cases for `make test`

Every `.txt` file here is written by `make_cases.py` in this folder (run from the work tree:
`python3 tests/cases/make_cases.py`; `python3 tests/cases/make_cases.py OUTDIR` writes the same files
elsewhere). The files are in the format of ngspice's `wrdata` with `wr_singlescale` and `wr_vecnames`: a header
line of column names (`time v(a) ...`), then one row of numbers a time point. That format has no comment line,
so the generator is named here instead. `tests/test_cases.py` checks that a fresh run of the generator gives the
same numbers as the committed files, that each file is under 200 kB, and that each is listed below.

The signals are formulas with known answers (constants at the top of `make_cases.py`): logic signals are
piecewise-linear trapezoids whose 50 % crossings fall at chosen times, sampled so that linear interpolation
finds them exactly; oscillator signals are sines sampled symmetrically about their zero crossings.
None of these files comes from a simulation. The cases from `pfd.txt` on feed the tests of the bench scripts' own
measurements (`tests/test_<bench>_measure.py`); `benches/vforce.py` and `benches/cp_offset.py` read `.meas` values
only, so their cases are the constants `VFORCE_MEAS` and `CPOFF_*` of `make_cases.py` and have no file.

| file | written by | what it holds (known answer) |
|---|---|---|
| `edges.txt` | `make_edges` | `v(a)`: 0/1.2 V pulses rising (50 %) at 1.013 + 4k ns, k = 0..4, falling 1.5 ns later, 100 ps ramps; `i(VDD)` (upper case on purpose): -2 mA to 10 ns, ramp to -6 mA at 12 ns, -6 mA to 20 ns |
| `sine.txt` | `make_sine` | `v(outp)`: 0.3 V sine at 3.875 GHz; `v(outn)`: 0.15 V sine at 1.9375 GHz, phase 1 rad |
| `settle_early.txt` | `make_settle` | settling run: REF every 8 ns; FB edge error -1 ns until release at 50 ns, then to +7 ps with tau = 100 ns; VTUNE 0.60 -> 0.65 V; ends at 2.05 us |
| `settle_late.txt` | `make_settle` | as above, FB error +1 ns -> -9 ps, tau = 120 ns; VTUNE 0.60 -> 0.56 V |
| `settle_never.txt` | `make_settle` | as `settle_early`, but to +40 ps: never within 25 ps |
| `ten_n30_late.txt` | `make_ten` | ten-cycle whole run, N = 30: differential sine at 3.75 GHz, FB 100 ps late at the first REF edge after 12 ns, intervals N except one N+1 (interval 4) and an N+3 after the tenth; VTUNE +1e5 V/s; i(vdd) -5 mA |
| `ten_n31_tie.txt` | `make_ten` | N = 31, FB 100 ps early, N-1 at interval 1, N+1 at interval 6, N-3 after the tenth; VTUNE -1e5 V/s |
| `ten_n31_neg.txt` | `make_ten` | N = 31, FB 100 ps early, N+1 at interval 2, N-2 at interval 7; VTUNE -1e5 V/s |
| `pfd.txt` | `make_pfd` | PFD nodes over 6 cycles of 8 ns: REF at 1 + 8k ns, FB 30 ps later; QU/QD rise 50 ps after REF/FB, N1 falls 40 ps after the later, RSTB 200 ps after N1, QU falls 60 ps after RSTB (QD 75 ps); UP 70 -> 410 ps and DN 100 -> 420 ps after REF; UPB 3 ps / 7 ps and DNB -5 ps / +2 ps off UP's and DN's opposite edges; 10-90 % edges 0.8 x the ramps of `PFD_RAMPS`; `i(vdd)` = -(20 + t/ns) uA |
| `quad_a.txt`, `quad_b.txt` | `make_quad` | IP, QP, IN, QN at 3.875 GHz / 2 with rising edges at the phases and duty cycles of `QUAD` (spacings 93/88/89/90 and 89/86/93/92 deg); clock pair `ckq_p`/`ckq_n` = CM +- (30 mV + triangle) (CM 0.725 / 0.70 V, peak 0.3 / 0.2 V); `i(vddq)` -1 mA, then -2.5 / -1.5 mA from 45 output periods on; 66 output periods in all |
| `quad_tank.txt` | `make_quad_tank` | tank sides at 3.875 GHz, 64 samples a cycle symmetric about each rising zero crossing, 30 cycles: `outp` = 1.14 V + 0.19 V sin + 2 mV sin 3wt, `outn` = 1.14 V - 0.18 V sin - 2 mV sin 3wt, 4 mV cos 2wt on both; both amplitudes grow 0.5 % from cycle 19 on |
| `div_n31.txt`, `div_n31_slip.txt`, `div_n30_fbc_a.txt`, `div_n30_fbc_b.txt` | `make_div` | divider: clock pair (0.75 V +- 0.3 V triangle at 3.875 GHz), FB rising 60 ps after a clock edge at the intervals of `DIV` (33, 29, 31, 31, 31, 28; 31, 31, 31, 30, 31, 31; 30 throughout), `i(vddd)` -1.5 mA over the checked window, `ckq_p`/`ckq_n` 0.8 / 0.6 V; `fbc` a pulse ahead of each FB edge, rising the `DIV` count of clock periods less 20 ps before it and high the next `DIV` count of periods (14 and 8 in the first two; 13, 14, 15 and 7, 8, 9 over the checked window in `_a`, the reverse order in `_b`) |
| `tspc.txt` | `make_tspc` | TSPC chain at 2 GHz, P[3:1] = 111: MODOUT2 rises every 15 FIN periods 190/170/180 ps after a FIN edge and falls 2 periods + 120 ps after it; FO2 rises every 5 periods 100/110 ps after FIN; 10-90 % edges FO2 24/40 ps, MODOUT2 48/16 ps; `i(vfin)` a 0.3 mA triangle on each FIN edge (6 fC a rise); `i(vdd)` -200 uA after 3.2 ns |
| `vco_env.txt` | `make_vco_env` | VCO tank at 2 GHz, 16 samples a cycle, 24 ns: lobe amplitude 0.38 V up to rising crossing 28, 0.40 V to 37, 0.44 V after (envelope modulation 9.5 %, drift 9.75 % over the bench's 10 ns windows); `oap`/`oan` 0.8 / 0.7 V +- 0.25 V sines; tail 0.3 V + 10 mV at 2 f0; `i(vddv)` -3 mA, `i(vddb)` -4 mA |
| `vco_bands.txt` | `make_vco_bands` | tuning table, 8 bands x the bench's 7 VTUNE points at 1.2 V: f = f_VMID(b) + 400 MHz/V x + Q_b x^2 (x = VTUNE - 0.6 V), band steps and Q_b in `VCO_STEPS_HZ`, `VCO_Q` |
| `pump_sweep_a.txt`, `pump_sweep_b.txt` | `make_pump` | Icp sweep over 0.25..0.95 V: Iup = 150 uA + 20 uA/V (VCP - 0.6), Idn = Iup except -3 % at 0.40 V and +2 % at 0.80 V (a), -1 % at 0.35 V and +5 % at 0.90 V (b) |
| `pump_force.txt` | `make_pump` | VFORCE load sweep -300..300 uA: VCP = 0.6 V - 30 ohm x il, + 500 ohm beyond 100 uA sunk, - 1000 ohm beyond 150 uA sourced |
| `pump_vwin.txt` | `make_pump` | VWIN against VCP 0..1.2 V: falls vdd -> 0 over 0.23..0.27 V, rises over 0.92..0.96 V (thresholds 0.25 and 0.94 V) |
| `top_open.txt` | `make_top` | pll_top open-loop run of 44 ns: differential 0.2 V sine at 3.86 GHz (8 samples a cycle), FB rising 60 ps after VCO rising edge 5 + 31 k, high 0.4 ns; `i(vdd)` -9 mA before 16 ns, -10 mA after |
| `top_open_slip.txt` | `make_top` | as `top_open`, but the fourth FB interval is 30 cycles |
| `bad_header_only.txt` | `BAD` | header, no rows |
| `bad_one_row.txt` | `BAD` | header and a single row |
| `bad_nonnumeric.txt` | `BAD` | a row holding `abc` |
| `bad_short_row.txt` | `BAD` | a row one value short |
| `bad_columns.txt` | `BAD` | three names, two values a row |
| `bad_no_header.txt` | `BAD` | rows only, no header line |
| `bad_nan.txt` | `BAD` | a `nan` value |
| `bad_time_back.txt` | `BAD` | time going backwards |

The `.txt` suffix is deliberate: the work tree's `.gitignore` ignores `*.dat` (simulation output).

The `datasheet_*` files (values, limits, configuration, pending list, datasheet) are hand-written inputs of
`tests/test_datasheet.py`, and `datasheet_ci_2026-12-22.csv` holds the figures of `doc/runs/ci_2026-12-22_2226.md`
typed in.

`isf_cases.py` builds the cases of `tests/test_isf.py` in memory and writes no file: a lossless LC kicked across its tank with each kick's exact phase shift, crossing phases with one known decaying mode, and the printed values of the ISF noise decks from known PSDs.

`spur_cases.py` writes the spur bench's case (`python3 tests/cases/spur_cases.py`, or with OUTDIR), and `tests/test_spur_measure.py` checks the committed file against a fresh run.

`spur_lock.wrdata` is a lock run's saved waveforms as `benches/spur.py` writes them. VTUNE sits at 0.64 V with 1.0, 0.5 and 0.3 mV at 1, 2 and 3 fref, an 18 mV tone at 2 f0, a drift and a decaying start. VCP carries 2.0, 1.5 and 1.0 mV, the pump and VCO currents average 40 and -5 nA under tones at 2 f0, and the tank runs at 3.8746 GHz.

`noise_cases.py` holds the known answers of `tests/test_noise_model.py` and `tests/test_noise_bench.py` in memory: flat and 1/f^2 profiles, the reference profile at six offsets, VCO results of -110 and -107 dBc/Hz at 1 MHz and garbled ones, a node spectrum of known area, and a clock with 100 ps rising and 50 ps falling edges.

`crossings_bench.log` is a bench's standard output as `benches/crossings.py` reads it, written by hand for
`tests/test_crossings.py`: the pfd bench's figure lines at ss_cold, a figure printed twice (`bw_filter_mhz`,
1.005 and 1.524, as the model bench prints both ends of its window), a figure followed by a remark
(`divider_ratio`), a comment, a label line without a number and a FAIL line.
