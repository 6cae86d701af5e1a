# Quad bench at ss

## 1. Runs

Every run is at ss (ss models, 1.14 V, 105 C, wcs resistors and capacitors) on the schematic, with one ngspice
process at a time on a machine shared with other benches (load about 7 on 8 cores). Stand-alone runs take the
kit's mismatch sections (mos_ss_mismatch, res_wcs_mismatch, cap_wcs_mismatch, hbt_wcs_mismatch), exactly as
signoff writes them for a sample, with `.option seed=1` to `seed=20`. `--group` sets `mm_ok=0` on every kit
device outside the named group, so only that group keeps its mismatch. Under signoff the header's seed draws
the sample and nothing is switched off.

The commands below ran on 2026-12-22. The first ran at commit a834173, the bench as it was before this work,
and the others at the bench of this record.

| command | started (UTC) | wall time |
|---|---|---|
| `signoff sim signoff/baztailpll.toml quad --corner ss -j 1 --out build/signoff/before` | 01:03 | 194 s |
| `CORNER=ss BENCH_WORKERS=1 python3 benches/quad.py` | 01:22 | 18 s |
| `CORNER=ss BENCH_WORKERS=1 python3 benches/quad.py --samples 20` | 01:23 | 330 s |
| `CORNER=ss BENCH_WORKERS=1 python3 benches/quad.py --samples 20 --scale 2` | 01:28 | 333 s |
| `CORNER=ss BENCH_WORKERS=1 python3 benches/quad.py --samples 20 --group GROUP`, each group below | 01:33 to 04:29 | 310 to 380 s each |
| `signoff sim signoff/baztailpll.toml quad --corner ss -j 1 --out build/signoff/after` | 04:29 | 366 s |

## 2. Drive and bench time

The bench drives cmlbuf a from a sine on each tank side at the tank's fundamental at the 3.875 GHz landing point
(0.1731 V at ss), through 87.7 ohm, half of the whole tank's Rp,diff. `doc/runs/quad_tank.md` has the runs that
set these values and compares the model with the real vco and coil. The former bench used 0.4 V through 100 ohm.

A sample simulates 66 output periods (34.1 ns) at 200 steps an input period and measures the last 20. It took
16 to 19 s of one core here, about 0.5 core-s a simulated ns. The 20 samples of the rows took 366 s under
`signoff sim` with one core, which is 6.1 core-minutes against the budget of 12.

## 3. Before and after

The rows' figures from the former drive and from the tank's own drive are compared below. All use the same 20
seeds.

| run | drive a side | quad_err worst (deg) | quad_err mean, sigma (deg) | duty least, greatest (%) |
|---|---|---|---|---|
| former bench under signoff (before) | 0.4 V, 100 ohm | 4.6376 | 2.85, 1.10 | 48.668, 51.998 |
| this bench at twice the tank's amplitude | 0.3462 V, 87.7 ohm | 4.7602 | 2.8413, 1.15 | 48.6879, 52.0072 |
| this bench at the tank's amplitude (after) | 0.1731 V, 87.7 ohm | 7.0175 | 3.7002, 1.51 | 48.8120, 52.6583 |
| the same under signoff | 0.1731 V, 87.7 ohm | 7.0175 | 3.70, 1.51 | 48.812, 52.658 |

The stand-alone run and the signoff run give the same figure for every sample. At the tank's own amplitude the
worst error rises from 4.76 to 7.02 deg and the greatest duty cycle from 52.01 to 52.66 %. The rows quad_err
(limit 2 deg) and duty_max (limit 52 %) are missed, and duty_min (limit 48 %) is met.

## 4. Mismatch by device group

Each line keeps mismatch in one group alone, over the same 20 seeds. The spacing sigma pools the deviations of
the four rising-edge spacings from 90 deg, and the duty sigma pools the four duty cycles.

| group | `--group` | devices | quad_err worst (deg) | spacing sigma (deg) | duty range (%) | duty sigma (%) |
|---|---|---|---|---|---|---|
| cmlbuf a and quadgen (the rows) | `both` | 62 | 7.0175 | 2.8694 | 48.8120 to 52.6583 | 0.7762 |
| cmlbuf a | `cmlbuf` | 12 | 4.4680 | 2.1148 | 50.3107 to 50.6699 | 0.0804 |
| cmlbuf a switching pair (XM1, XM2) | `cmlbuf_pair` | 2 | 3.9796 | 1.9460 | 50.4039 to 50.6370 | 0.0567 |
| cmlbuf a loads (XRL1, XRL2) | `cmlbuf_loads` | 2 | 0.8825 | 0.4442 | 50.3725 to 50.5767 | 0.0512 |
| cmlbuf a tail, coupling and gate bias | `cmlbuf_bias` | 8 | 0.0094 | 0.0026 | 50.3533 to 50.5144 | 0.0370 |
| quadgen | `quadgen` | 50 | 5.8870 | 2.3932 | 48.6904 to 52.9431 | 0.8412 |
| quadgen clock pairs | `quad_clock` | 4 | 1.8944 | 0.7283 | 50.3993 to 50.5793 | 0.0504 |
| quadgen data and hold pairs | `quad_pairs` | 8 | 1.0876 | 0.4475 | 50.0415 to 50.9348 | 0.1860 |
| quadgen latch loads | `quad_loads` | 4 | 0.6578 | 0.2348 | 50.2895 to 50.6371 | 0.0861 |
| quadgen latch tails | `quad_tails` | 2 | 0.0921 | 0.0420 | 50.3970 to 50.5638 | 0.0330 |
| quadgen CML-to-CMOS buffers | `quad_buffers` | 32 | 4.9486 | 2.2465 | 49.0713 to 52.7436 | 0.8132 |
| buffers, first self-biased stages | `quad_first` | 8 | 4.8374 | 1.6579 | 49.4389 to 51.6749 | 0.5331 |
| buffers, second stages | `quad_second` | 8 | 3.9083 | 1.6268 | 49.3300 to 51.7246 | 0.5123 |
| buffers, output drivers | `quad_drivers` | 8 | 2.6311 | 0.8545 | 50.1130 to 50.8742 | 0.1638 |
| buffers, coupling and feedback | `quad_coupling` | 8 | 0.1309 | 0.0537 | 50.4179 to 50.5216 | 0.0239 |

Cmlbuf a's switching pair and quadgen's CML-to-CMOS buffers set the error. Within the buffers, the first and
second stages weigh the same and the output drivers about half as much. `doc/notes/cml-06` draws the
conclusions for the resizing.

## 5. Threshold mismatch alone

`--vth-only` adds `.param` lines after the mismatch sections that set the lv devices' W, L and mobility
mismatch (dw_mm, dl_mm, factuo_mm) to zero, so only the threshold mismatch is drawn. The two groups that set the
error were run that way on 2026-12-22 with the same 20 seeds.

| command | started (UTC) | wall time | quad_err worst (deg) | spacing sigma (deg) | duty sigma (%) |
|---|---|---|---|---|---|
| `CORNER=ss BENCH_WORKERS=1 python3 benches/quad.py --samples 20 --group cmlbuf_pair --vth-only` | 04:35 | 343 s | 3.7247 | 1.7500 | 0.0423 |
| `CORNER=ss BENCH_WORKERS=1 python3 benches/quad.py --samples 20 --group quad_buffers --vth-only` | 04:41 | 342 s | 5.5299 | 1.9542 | 0.6337 |

Threshold mismatch carries most of both shares (1.75 of 1.95 deg, and 1.95 of 2.25 deg).

## 6. Output as printed

The run with mismatch in both blocks printed the following.

```
drive_amp_v = 0.1731
drive_r_ohm = 87.7
# mismatch: both, 62 devices kept, 0 switched off
# sample  1: quad_err 3.443 deg, spacings 88.12 88.78 93.44 89.66, duty 50.80 50.79 48.81 49.94
# sample  2: quad_err 1.401 deg, spacings 89.89 88.60 90.35 91.16, duty 49.95 50.51 49.27 50.14
# sample  3: quad_err 2.246 deg, spacings 88.74 89.58 92.24 89.44, duty 50.53 51.04 50.86 51.65
# sample  4: quad_err 3.493 deg, spacings 93.01 86.51 88.23 92.25, duty 50.41 52.27 50.19 49.62
# sample  5: quad_err 5.588 deg, spacings 87.32 84.76 95.59 92.34, duty 50.08 51.22 50.31 50.00
# sample  6: quad_err 2.483 deg, spacings 92.48 87.81 90.53 89.18, duty 49.05 51.15 51.13 51.42
# sample  7: quad_err 1.278 deg, spacings 89.03 88.96 91.28 90.73, duty 50.39 50.07 50.17 52.66
# sample  8: quad_err 2.867 deg, spacings 91.61 92.11 87.14 89.14, duty 51.69 49.59 50.16 50.60
# sample  9: quad_err 4.301 deg, spacings 94.30 92.57 86.46 86.68, duty 50.18 49.57 50.37 49.12
# sample 10: quad_err 1.821 deg, spacings 88.18 91.23 90.07 90.52, duty 51.39 49.34 51.48 49.96
# sample 11: quad_err 3.241 deg, spacings 89.71 90.21 93.24 86.84, duty 49.52 50.06 49.56 50.17
# sample 12: quad_err 4.561 deg, spacings 89.68 94.56 88.80 86.97, duty 50.26 50.23 49.67 49.76
# sample 13: quad_err 5.106 deg, spacings 88.96 84.90 92.72 93.42, duty 49.40 50.76 49.99 50.37
# sample 14: quad_err 4.012 deg, spacings 85.99 88.22 92.43 93.35, duty 50.35 50.13 50.21 50.75
# sample 15: quad_err 3.743 deg, spacings 93.74 92.02 87.01 87.23, duty 50.30 49.85 49.93 49.39
# sample 16: quad_err 5.436 deg, spacings 95.43 90.41 86.01 88.15, duty 51.20 50.36 50.16 50.88
# sample 17: quad_err 7.018 deg, spacings 94.63 94.42 87.96 82.99, duty 49.89 51.72 49.73 50.43
# sample 18: quad_err 3.866 deg, spacings 92.60 93.86 86.66 86.88, duty 50.76 50.40 50.26 51.39
# sample 19: quad_err 5.252 deg, spacings 94.71 93.16 87.38 84.75, duty 51.80 50.46 50.34 52.06
# sample 20: quad_err 2.848 deg, spacings 90.33 92.46 87.16 90.05, duty 50.67 51.23 50.03 48.87
# spacings in the order in>qn, ip>qp, qn>ip, qp>in; duty in the order ip, qp, in, qn
quad_err_deg = 7.0175
duty_min_pct = 48.8120
duty_max_pct = 52.6583
quad_err_mean_deg = 3.7002
spacing_sigma_deg = 2.8694
duty_sigma_pct = 0.7762
worst_sample = 17
cm_quad_v = 0.7045
swing_quad_v = 0.2108
p_quadgen_mw = 1.594
```

The nominal run (no mismatch) printed the following.

```
drive_amp_v = 0.1731
drive_r_ohm = 87.7
# mismatch: off, 62 devices kept, 0 switched off
# spacing in>qn: 90.002 deg
# spacing ip>qp: 90.002 deg
# spacing qn>ip: 89.998 deg
# spacing qp>in: 89.998 deg
# duty ip: 50.461 %
# duty qp: 50.461 %
# duty in: 50.461 %
# duty qn: 50.461 %
fout_ghz = 1.93750
quad_err_deg = 0.0056
duty_min_pct = 50.4610
duty_max_pct = 50.4611
cm_quad_v = 0.7061
swing_quad_v = 0.2107
# output levels ip -0.026..1.172 V, qp -0.026..1.172 V, in -0.026..1.172 V, qn -0.026..1.172 V
p_quadgen_mw = 1.594
```
