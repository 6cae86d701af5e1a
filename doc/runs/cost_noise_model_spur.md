# Cost of the noise, model and spur benches at tt, before and after their cuts

## 1. Runs

Every run was made at tt on the schematic, one bench at a time, with nothing else of this work tree running.
Other work shared the machine's 8 cores, at load averages of up to 16 during the runs after the cuts, so the
core-seconds of two runs compare only roughly. The pairs of decks in section 4 ran side by side, so they compare
under the same load.

| run | commit | command |
|---|---|---|
| before | 7d0a9a5 | `BENCH_WORKERS=2 signoff sim signoff/baztailpll.toml BENCH --corner tt --out build/signoff/base_BENCH_tt` |
| after | 6b3f66f | `time BENCH_WORKERS=3 signoff sim signoff/baztailpll.toml BENCH --corner tt` |
| after, table drive | 6b3f66f, with `amplitude = 0.1931` set after `side_amplitude` in a copy of the tree | as after, noise only |

The before runs gave the same rows as the CI record of 2026-12-24 03:35 UTC (`doc/runs/ci_2026-12-24_0335.md`).
Their ngspice runs were each timed by `/usr/bin/time`, and so were those of the table-drive run.

## 2. Cost

The benches' own counts (noise_core_s, model_core_s, spur_core_s) are listed below in core-minutes, with the user
and system time of the whole command after the cuts. CI is the range of the CI records of 2026-12-24.

| bench | CI before | before | after, own count | after, user + sys | budget |
|---|---|---|---|---|---|
| noise | 19.5 to 21.4 | 31.9 | 22.2 | 23.0 | 25 |
| model | 8.6 to 9.2 | 12.2 | 12.1 | 12.2 | 8 |
| spur | 4.2 to 4.6 | 6.3 | 5.6 | 5.7 | 2 |

The noise bench's parts are listed below in core-seconds, from the timed runs.

| part | before | after, table drive |
|---|---|---|
| ISF runs, filter mode (steady run included) | 487 | 398 |
| ISF runs, fallback mode | 403 | 335 |
| segments' `.noise` (25 runs before, 46 after) | 401 | 275 |
| divider edge transient | 359 | 143 |
| VCO points (8 before, 7 after) | 124 | 101 |
| quadgen edge transient | 91 | 53 |
| PFD transient, pump, filter and load decks | 46 | 52 |

The ISF decks were not changed, so the fall of their cost (0.82 to 0.83) is the difference in load between the
runs. The model bench's simulated time fell from 688 to 608 ns, and its count did not fall with it because it ran
at a load average of 12 to 16.

## 3. Figures

Every figure that the benches print was compared with the run before. The figures that moved are listed below.

| figure | before | after | after, table drive | cause |
|---|---|---|---|---|
| rj_filter (ps) | 0.5362 | 0.5372 | 0.5362 | tank drive measured, 0.1771 V a side against 0.1931 V |
| rj_fallback (ps) | 0.5172 | 0.5182 | 0.5173 | as rj_filter; 0.0001 from the cuts |
| pn_gain (dB) | -3.527 | -3.536 | -3.536 | KLU in the VCO points moves the lock point by 1.3 µV |
| pn_filter_tail_1mhz (dBc/Hz) | -116.21 | -116.18 | -116.18 | as pn_gain |
| edge_divider_latch_q1 (fs) | 368.97 | 380.40 | 370.96 | drive; 0.5 % from the divider's read window |
| edge_divider_cmlbuf_d (fs) | 81.01 | 86.08 | 80.93 | drive |
| edge_quadgen_cmlbuf_a (fs) | 41.43 | 43.82 | 41.40 | drive |
| edge_quadgen_quad_qn (fs) | 203.44 | 204.01 | 203.05 | read window, 0.2 % |
| bw_filter, upper value (MHz) | 1.7121 | 1.7122 | | KLU moves a VCO frequency by 593 Hz at most |
| ref_spur (dBc) | -82.6445 | -82.6455 | | KLU, VTUNE ripple 36.6831 to 36.679 µV |

The other divider, quadgen and PFD segments moved by 0.6 % at most. The edge slopes of the old divider and
quadgen runs, read in each window of the same length, spread by 0.5 % (divider) and 0.3 % (quadgen).

## 4. Decks side by side

One deck of each kind was run twice at once, as written before and after the cut.

| deck | default solver (core-s) | KLU (core-s) |
|---|---|---|
| VCO point, band 2, filter mode, VCP 0.6 V (model bench) | 23.4 | 18.5 |
| spur bench lock run | 234.1 | 188.6 |

## 5. Faults

The two circuit faults were applied to copies of the tree and run with the benches after the cuts.

| fault | bench, corner | caught by | CI record |
|---|---|---|---|
| lf-r3-decimal | model, ff | pm_filter 35.209 deg (at least 55) | 35.21 deg |
| cp-sink-leg-decimal | spur, tt | ref_spur -31.7709 dBc (at most -40) | -31.77 dBc |
