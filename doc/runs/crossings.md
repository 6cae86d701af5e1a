# Corner crossings

This record was written by `benches/crossings.py` (`make crossings`) from commit f0aea22. The run started on 2026-12-24 at 10:03 UTC and ended at 13:40 UTC. It took 434.3 core-minutes and 217.3 minutes of wall time.

This run holds bias, pfd, tspc, pump, vforce, cp_offset and top_op at ss_cold, ff_hot_low, ss_bcs and ff_wcs. Of `make crossings`, divider, quad, vco, loop_filter, loop_fallback, quad_samples, model, noise and spur are still to be run (section 5). Since this run, top_op starts its transient from the whole chip's operating point and runs at ss_cold (section 4.7), and tspc runs no sweep point above its first failure and no deck twice (section 4.3). The tspc change leaves every figure of section 4.3 as it is, and the top_op change left its figures as they were at ff_hot_low, the one point where it was checked (note cross-13).

## 1. Runs

Each block's shortest bench runs once at every crossing of the specification's ranges that the three sign-off corners leave out, outside CI, and each bench of `signoff/baztailpll.toml` runs at one crossing or more. The points of this run are listed in the following table.

| point | MOS | resistors | capacitors | HBT | vdd (V) | temperature (C) |
|---|---|---|---|---|---|---|
| ss_cold | ss | wcs | wcs | wcs | 1.14 | -40 |
| ff_hot_low | ff | bcs | bcs | bcs | 1.14 | 105 |
| ss_bcs | ss | bcs | bcs | bcs | 1.14 | 105 |
| ff_wcs | ff | wcs | wcs | wcs | 1.26 | -40 |

Every bench ran in its own run folder, `build/crossings/<bench>/<point>`, with BENCH_WORKERS=1, and 2 benches ran side by side on 8 cores. Each run's full log is `build/crossings/<bench>_<point>.log` (not committed). Stand-alone runs read `spice/*.sp`, so every block is its schematic, quadgen included. The following table lists the benches of this run, what each one runs, and where its bias currents come from.

| bench | command | what it runs | bias currents | points |
|---|---|---|---|---|
| bias | `python3 benches/pump.py --bias-only` | the bias block with the pump bench's loads: outputs, power, VBN_CML's loop step and start-up from two supply ramps without the solver aid | the bias block's own | ss_cold, ff_hot_low, ss_bcs, ff_wcs |
| pfd | `python3 benches/pfd.py` | the pfd alone from REF and FB pulse sources, 30 fF on each output, at seven phase errors | no bias input | ss_cold, ff_hot_low, ss_bcs, ff_wcs |
| tspc | `python3 benches/tspc.py` | the three TSPC cells from a pulse with 40 ps edges through 300 ohm: fmax sweep, every code, slow edges | no bias input | ss_cold, ff_hot_low, ss_bcs, ff_wcs |
| pump | `python3 benches/pump.py` | bias, cp and lf with UP and DN from bench levels: Icp sweeps, R1, VFORCE, VWIN, power, lock-like drive | the bias block's own | ss_cold, ff_hot_low, ss_bcs, ff_wcs |
| vforce | `python3 benches/vforce.py` | bias, cp and lf with VFORCE = 1 through band search, the filter precharged to 0 V and to vdd | the bias block's own | ss_cold, ff_hot_low, ss_bcs, ff_wcs |
| cp_offset | `python3 benches/cp_offset.py` | bias, pfd and cp at code 1 with VCP held behind the filter, three FB delays at each of three VCP points | the bias block's own | ss_cold, ff_hot_low, ss_bcs, ff_wcs |
| top_op | `python3 benches/top_op.py` | pll_top's open-loop deck of the loop bench, pump off, VCP held at VMID, band 2, filter mode, N = 31 | the bias block's own | ss_cold, ff_hot_low, ss_bcs, ff_wcs |

## 2. Summary

The following table gives each bench's exit status at each point, the number of figures outside their goals, and the bench's cost over all its points. A dash marks a point at which the bench did not run.

| bench | ss_cold | ff_hot_low | ss_bcs | ff_wcs | misses | core-minutes | wall (min) |
|---|---|---|---|---|---|---|---|
| bias | 0 | 0 | 0 | 0 | 0 | 3.6 | 3.6 |
| pfd | 1 | 1 | 0 | 0 | 2 | 30.5 | 30.5 |
| tspc | 0 | 0 | 0 | 0 | 0 | 121.1 | 121.2 |
| pump | 0 | 0 | 0 | 0 | 1 | 98.9 | 99.0 |
| vforce | 0 | 1 | 0 | 0 | 1 | 38.0 | 38.0 |
| cp_offset | 0 | 0 | 0 | 0 | 3 | 128.2 | 128.3 |
| top_op | 1, no figure | 0 | 0 | 0 | 0 | 13.9 | 13.9 |

The whole run took 434.3 core-minutes. At commit f0aea22 the whole `make crossings` was estimated at 488 core-minutes. With the costs recorded in this run and since, it is estimated at 728 core-minutes and 94 minutes of wall time on 8 cores with BENCH_WORKERS=1 (`python3 benches/crossings.py --estimate` at commit da4145a).

## 3. Misses

The following runs gave no figures, so the generator exits non-zero.

| bench | point | exit status | what was missing | last messages |
|---|---|---|---|---|
| top_op | ss_cold | 1 | no value printed for f_ghz, divider_ratio, power_mw | top_op failed: ngspice exited 1 in /work/wt-cross/build/crossings/top_op/ss_cold/top_op_tran_aid_b2_filter/open.sp; see /work/wt-cross/build/crossings/top_op/ss_cold/top_op_tran_aid_b2_filter/open.log |

Every figure outside its goal is listed below. The last column gives the key of `signoff/pending` under which the miss is known, and reads no for a miss that is not listed there.

| bench | point | figure | value | goal | on signoff/pending |
|---|---|---|---|---|---|
| cp_offset | ss_cold | static offset at VMID (ps) | 25.84 | -12 to 12 | crossing-cp-offset |
| cp_offset | ff_hot_low | static offset at VCP 0.35 V (ps) | -17.10 | -12 to 12 | crossing-cp-offset |
| cp_offset | ff_wcs | static offset at VCP 0.35 V (ps) | -17.70 | -12 to 12 | crossing-cp-offset |
| pump | ss_bcs | largest up/down mismatch, codes 0 to 3 (%) | 2.157 | <= 2 | crossing-pump-mismatch |
| vforce | ff_hot_low | largest \|VTUNE - VMID\| at the count starts (mV) | 10.204 | <= 10 | crossing-vforce |
| pfd | ss_cold | reset delay, N1 to RESET_B (ps) | 330.8 | 150 to 250 | crossing-pfd |
| pfd | ff_hot_low | reset delay, N1 to RESET_B (ps) | 131.2 | 150 to 250 | crossing-pfd |

## 4. Figures

The goals are the architecture's block goals and the specification's rows, as the earlier records judged them at the crossings. Figures outside their goals are in bold.

### 4.1 bias

The bias bench runs the bias block with the pump bench's loads: outputs, power, VBN_CML's loop step and start-up from two supply ramps without the solver aid (schematic). The following table gives its figures.

| figure | goal | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| IREF_CP (uA) |  | 42.57 | 52.58 | 51.50 | 48.60 |
| IREF_VCO (uA) | 85 to 115 | 88.28 | 105.74 | 104.84 | 98.52 |
| unit CML tail at Vds 0.3 V (uA) |  | 113.5 | 119.4 | 116.1 | 128.9 |
| VBN_CML (V) |  | 0.7680 | 0.7729 | 0.8821 | 0.6793 |
| bias power (mW) | <= 0.6 | 0.341 | 0.424 | 0.412 | 0.433 |
| started from 1 us and 50 us supply ramps (1 = yes) | >= 1 | 1 | 1 | 1 | 1 |
| exit status |  | 0 | 0 | 0 | 0 |
| core-minutes |  | 1.1 | 0.7 | 1.0 | 0.8 |
| wall (s) |  | 66 | 44 | 56 | 49 |

### 4.2 pfd

The pfd bench runs the pfd alone from REF and FB pulse sources, 30 fF on each output, at seven phase errors (schematic). The following table gives its figures.

| figure | goal | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| reset delay, N1 to RESET_B (ps) | 150 to 250 | **330.8** | **131.2** | 173.8 | 238.7 |
| AND delay (ps) |  | 76.1 | 55.9 | 79.9 | 42.9 |
| RESET_B to Q (ps) |  | 378.2 | 239.4 | 366.5 | 206.0 |
| reset pulse, UP and DN both high (ps) |  | 769.4 | 414.2 | 603.8 | 479.4 |
| skew UP/UPB (ps) | <= 10 | 5.02 | 2.48 | 0.76 | 0.96 |
| skew DN/DNB (ps) | <= 10 | 3.75 | 2.48 | 0.75 | 1.00 |
| gain over +-20 ps |  | 1.064 | 1.069 | 1.067 | 1.068 |
| error at +-5 ps (ps) | <= 2.5 | 1.68 | 1.02 | 1.06 | 0.61 |
| dt at zero phase error (ps) |  | -1.39 | 0.64 | -0.74 | 0.24 |
| power (uW) | <= 200 | 72.0 | 76.1 | 72.1 | 91.2 |
| exit status |  | 1 | 1 | 0 | 0 |
| core-minutes |  | 7.8 | 7.4 | 7.7 | 7.6 |
| wall (s) |  | 465 | 444 | 464 | 455 |

At ss_cold the bench printed: FAIL: reset delay outside 150-250 ps.
At ff_hot_low the bench printed: FAIL: reset delay outside 150-250 ps.

### 4.3 tspc

The tspc bench runs the three TSPC cells from a pulse with 40 ps edges through 300 ohm: fmax sweep, every code, slow edges (schematic). The following table gives its figures.

| figure | goal | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| fmax, P[3:1] = 111 (GHz) | >= 2.3 | 3.00 | 4.70 | 3.00 | 5.00 |
| failed code, low-frequency and slow-edge runs (of 11) | = 0 | 0 | 0 | 0 | 0 |
| power at 2.0 GHz (uW) |  | 186.6 | 204.7 | 190.2 | 245.8 |
| input capacitance (fF) |  | 20.74 | 22.31 | 20.55 | 22.74 |
| FIN to FO2 rising (ps) |  | 129.5 | 98.5 | 137.8 | 80.0 |
| FIN to MODOUT2 rising (ps) |  | 149.9 | 106.6 | 155.3 | 86.4 |
| MODOUT2 high time (ps) |  | 531.7 | 520.2 | 532.3 | 516.1 |
| exit status |  | 0 | 0 | 0 | 0 |
| core-minutes |  | 28.9 | 29.5 | 30.2 | 32.4 |
| wall (s) |  | 1737 | 1772 | 1814 | 1948 |

Each point above ran the whole sweep, 48 decks. Since this run the sweep stops after its first failure (commit 1c955e2) and its 2.0 and 2.3 GHz points reuse the power run and the code-7 run at 2.3 GHz, which are the same decks (commit 4e5972e). At ss_cold the bench then ran 27 decks in 18.3 core-minutes and 1103 s against 28.9 and 1737 s, and gave every figure above to the printed digit (`make crossings ONLY=tspc POINTS=ss_cold JOBS=1 RECORD=build/cut/tspc_ss_cold.md`). The other points are estimated from this run's times deck by deck at 26.9 (ff_hot_low, 44 decks), 16.4 (ss_bcs, 27) and 31.1 core-minutes (ff_wcs, 46).

### 4.4 pump

The pump bench runs bias, cp and lf with UP and DN from bench levels: Icp sweeps, R1, VFORCE, VWIN, power, lock-like drive (schematic). The following table gives its figures.

| figure | goal | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| largest up/down mismatch, codes 0 to 3 (%) | <= 2 | 0.878 | 1.492 | **2.157** | 1.038 |
| Icp at VMID, code 1 (uA) |  | 119.03 | 164.52 | 152.54 | 149.79 |
| Icp R1, code 1 (V) |  | 0.5569 | 0.6463 | 0.5992 | 0.7008 |
| VFORCE output resistance (ohm) | <= 100 | 28.21 | 40.07 | 43.68 | 19.61 |
| VFORCE current for 10 mV, least of sink and source (uA) | >= 100 | 150 | 170 | 160 | 188 |
| VWIN low threshold (V) |  | 0.2510 | 0.2510 | 0.2510 | 0.2770 |
| VWIN high threshold (V) |  | 0.8890 | 0.8870 | 0.8870 | 0.9830 |
| cp power, code 1 (mW) | <= 0.8 | 0.4352 | 0.6152 | 0.5680 | 0.6073 |
| bias power (mW) | <= 0.6 | 0.3407 | 0.4243 | 0.4116 | 0.4331 |
| filter capacitance from VCP (pF) |  | 147.96 | 121.16 | 121.16 | 147.96 |
| lock-like net current (nA) |  | -389.17 | -47.88 | -369.27 | 33.11 |
| EN = 0 leakage into VCP (nA) |  | 22.401 | 1.575 | 2.823 | 0.518 |
| bias started from both ramps (1 = yes) | >= 1 | 1 | 1 | 1 | 1 |
| exit status |  | 0 | 0 | 0 | 0 |
| core-minutes |  | 27.6 | 25.5 | 22.9 | 22.8 |
| wall (s) |  | 1662 | 1537 | 1372 | 1370 |

### 4.5 vforce

The vforce bench runs bias, cp and lf with VFORCE = 1 through band search, the filter precharged to 0 V and to vdd (schematic). The following table gives its figures.

| figure | goal | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| largest \|VTUNE - VMID\| at the count starts (mV) | <= 10 | 2.356 | **10.204** | 3.502 | 0.509 |
| exit status |  | 0 | 1 | 0 | 0 |
| core-minutes |  | 9.9 | 10.1 | 9.0 | 9.0 |
| wall (s) |  | 594 | 603 | 541 | 542 |

At ff_hot_low the bench printed: limit 10 mV: NOT MET.

### 4.6 cp_offset

The cp_offset bench runs bias, pfd and cp at code 1 with VCP held behind the filter, three FB delays at each of three VCP points (schematic). The following table gives its figures.

| figure | goal | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| static offset at VCP 0.35 V (ps) | -12 to 12 | -3.00 | **-17.10** | -1.64 | **-17.70** |
| static offset at VMID (ps) | -12 to 12 | **25.84** | -1.68 | 11.90 | -4.17 |
| static offset at VCP 0.85 V (ps) | -12 to 12 | -7.99 | -6.55 | 5.15 | -10.78 |
| exit status |  | 0 | 0 | 0 | 0 |
| core-minutes |  | 34.5 | 33.0 | 30.5 | 30.2 |
| wall (s) |  | 2069 | 1983 | 1832 | 1812 |

### 4.7 top_op

The top_op bench runs pll_top's open-loop deck of the loop bench, pump off, VCP held at VMID, band 2, filter mode, N = 31 (schematic). The following table gives its figures.

| figure | goal | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| VCO frequency, band 2, VCP at VMID (GHz) |  | no figure | 3.902043 | 4.014160 | 3.705529 |
| divider ratio | = 31 | no figure | 31 | 31 | 31 |
| supply power between FB edges (mW) |  | no figure | 23.358 | 17.863 | 25.292 |
| exit status |  | 1 | 0 | 0 | 0 |
| core-minutes |  | 0.9 | 4.1 | 4.3 | 4.6 |
| wall (s) |  | 51 | 246 | 259 | 277 |

At ss_cold the bench printed: top_op failed: ngspice exited 1 in /work/wt-cross/build/crossings/top_op/ss_cold/top_op_tran_aid_b2_filter/open.sp; see /work/wt-cross/build/crossings/top_op/ss_cold/top_op_tran_aid_b2_filter/open.log.

The transient's own operating point failed at ss_cold (note cross-13). With the transient started from the whole chip's operating point (commit 874a2a8), the bench gave 3.824673 GHz, ratio 31 and 15.359 mW at ss_cold in 5.3 core-minutes and 322 s (`make crossings ONLY=top_op POINTS=ss_cold JOBS=1 RECORD=build/cut/top_op_ss_cold.md`).

## 5. Not run

These benches were not part of this run. Their recorded cost is given for the points that `make crossings` would run.

| bench | points | estimated core-minutes |
|---|---|---|
| divider | ss_cold, ff_hot_low, ss_bcs, ff_wcs | 34.0 |
| quad | ss_cold, ff_hot_low, ss_bcs, ff_wcs | 15.6 |
| vco | ss_cold, ff_hot_low, ss_bcs, ff_wcs | 42.0 |
| loop_filter | ff_hot_low | 27.7 |
| loop_fallback | ff_hot_low | 27.9 |
| quad_samples | ss_cold | 9.3 |
| model | ss_cold | 7.2 |
| noise | ss_cold | 20.0 |
| spur | ss_cold, ff_hot_low | 8.8 |

The sign-off configuration's benches without corners do not run at the crossings:

- flow: the flow runs once and times the slow and fast corners itself.
- logic: a logic simulation has no process corner; it runs once.
