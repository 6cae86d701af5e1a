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
None of these files comes from a simulation.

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
| `bad_header_only.txt` | `BAD` | header, no rows |
| `bad_one_row.txt` | `BAD` | header and a single row |
| `bad_nonnumeric.txt` | `BAD` | a row holding `abc` |
| `bad_short_row.txt` | `BAD` | a row one value short |
| `bad_columns.txt` | `BAD` | three names, two values a row |
| `bad_no_header.txt` | `BAD` | rows only, no header line |
| `bad_nan.txt` | `BAD` | a `nan` value |
| `bad_time_back.txt` | `BAD` | time going backwards |

The `.txt` suffix is deliberate: the work tree's `.gitignore` ignores `*.dat` (simulation output).
