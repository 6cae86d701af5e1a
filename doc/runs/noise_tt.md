# Noise bench at tt

## 1. Run

The noise bench takes every noise source of the loop to the quadrature outputs on the 3.875 GHz channel (N = 31)
and integrates the phase noise from 10 kHz to 62.5 MHz. Every figure below is an estimate from simulated
sensitivities and device noise: ngspice has no periodic noise analysis and its devices are silent in transient,
so the VCO's noise comes from the ISF kicks and `.noise` at bias points of the cycle (isf/vco_noise.py), and the
other blocks' noise from `.noise` at their switching points, taken through the loop model (model/noise.py).

- Command: `CORNER=tt BENCH_WORKERS=2 python3 benches/noise.py --plot doc/plots/pn_sources_tt.png`, exit
  status 0. `signoff sim signoff/baztailpll.toml noise --corner tt` runs the same script.
- Date: 2026-12-23, 05:28 to 05:36 UTC, 501 s wall.
- Under signoff: `BENCH_WORKERS=2 signoff sim signoff/baztailpll.toml noise --corner tt --schematic`, 05:39 to
  05:47 UTC, exit status 0, printed the same figures and judged rj_filter and rj_fallback met and pn_gain missed.
  Without `--schematic` signoff simulates the extracted quadgen from build/layout/quadgen.gds, which this work
  tree does not hold (it comes from `make div2-layout`), so no run on the extraction was made.
- Corner: tt models, typical passives, 1.2 V, 25 C (the stand-alone header of benches/spicerun.py).
- Netlists: every block schematic, quadgen included (a stand-alone run does not read the extraction).
- Plot: doc/plots/pn_sources_tt.png, phase noise at the outputs by source in filter mode and the total of each
  mode.

## 2. Figures

The rows of the specification that the bench prints are given below.

| figure | limit | value | verdict |
|---|---|---|---|
| rj_filter_ps | ≤ 1.5 | 0.5479 | met |
| rj_fallback_ps | ≤ 2.0 | 0.5293 | met |
| pn_gain_db (stretch) | ≥ 3 | -3.527 | missed |
| noise_core_s | | 879 | |

The filter lowers nothing here. The VCO's own phase noise at 1 MHz is -112.88 dBc/Hz in filter mode and
-116.41 dBc/Hz in fallback, so the filter mode is 3.5 dB worse (note noise-01). The sources' shares at 1 MHz
are listed below in dBc/Hz.

| mode | tail | pair | tank | sum |
|---|---|---|---|---|
| filter | -116.21 | -119.40 | -117.94 | -112.88 |
| fallback | -123.30 | -121.24 | -119.72 | -116.41 |

## 3. Loop at the channel

The loop is evaluated at the VTUNE where the chosen band reaches 3.875 GHz, from the VCO points that the bench
measures itself. The following table gives the loop in each mode.

| mode | band | VTUNE V | Kvco MHz/V | Icp uA | VCO load pF | fc MHz | PM deg |
|---|---|---|---|---|---|---|---|
| filter | 2 | 0.6452 | 499.6 | 152.19 | 1.43 | 1.594 | 61.9 |
| fallback | 2 | 0.6438 | 471.2 | 152.14 | 1.43 | 1.510 | 62.3 |

The PFD's reset overlap is 521.2 ps, so the pump conducts 6.5 % of each reference period in lock. REF to UP
takes 384.5 ps, which the loop model adds to the half-period delay.

## 4. Sources

Each source's rj alone and its share of the total variance are listed below. pfd is the timing noise of the
REF and FB edges through the PFD's flip-flops and the pump's steering gates, divider that of FB through cmlbuf d
and the first 2/3 cell, and quadgen that of the worst output edge (QP) of cmlbuf a and quadgen, outside the loop.

| source | filter rj ps | filter share % | fallback rj ps | fallback share % |
|---|---|---|---|---|
| pfd | 0.3417 | 38.9 | 0.3390 | 41.0 |
| pump | 0.2458 | 20.1 | 0.2396 | 20.5 |
| r1 | 0.1759 | 10.3 | 0.1704 | 10.4 |
| r3 | 0.1669 | 9.3 | 0.1615 | 9.3 |
| divider | 0.1460 | 7.1 | 0.1442 | 7.4 |
| quadgen | 0.1225 | 5.0 | 0.1225 | 5.4 |
| vco_tail | 0.0939 | 2.9 | 0.0447 | 0.7 |
| vco_tank | 0.0863 | 2.5 | 0.0719 | 1.8 |
| reference | 0.0798 | 2.1 | 0.0787 | 2.2 |
| vco_pair | 0.0729 | 1.8 | 0.0599 | 1.3 |
| total | 0.5479 | 100 | 0.5293 | 100 |

The pump's current noise in its on state peaks near 28 MHz (2.0e-10 A/√Hz against 1.8e-11 at 10 MHz), which shows
at the outputs as the narrow peak of the pump's curve in the plot. The pump conducts for a few per cent of each
period only, so the peak adds little to rj.

The VCO's cycle at the channel is listed below, from the ISF estimate.

| mode | f0 GHz | α | differential amplitude V | core-s |
|---|---|---|---|---|
| filter | 3.8772 | 0.137 | 0.354 | 227 |
| fallback | 3.8799 | 1.000 | 0.399 | 154 |

The rms jitter a single edge receives from each stage is given below in femtoseconds. The sum over a path is
taken in power.

| stage | fs | stage | fs | stage | fs |
|---|---|---|---|---|---|
| ref_clkneg | 96.91 | fb_clkneg | 96.91 | cmlbuf_d | 104.51 |
| ref_clkpos | 153.95 | fb_clkpos | 153.95 | latch_q1 | 276.56 |
| ref_net1 | 154.35 | fb_net1 | 156.70 | fo_f1 | 173.55 |
| ref_q | 129.28 | fb_q | 128.72 | fo_f2 | 75.16 |
| up_cu | 100.45 | dn_cd | 94.12 | fo_f3 | 63.41 |
| up | 175.96 | dn | 172.71 | fo | 47.54 |
| pump_vub | 145.52 | pump_vdb | 127.60 | modout | 103.35 |
| pump_vu | 202.60 | pump_vd | 206.30 | cmlbuf_a | 63.03 |
| quad_ip | 591.95 | quad_in | 591.11 | quad_qp | 594.18 |
| quad_qn | 591.46 | | | | |

## 5. Cost

The run took 879 core-seconds (14.7 core-minutes) against 25 budgeted a corner. The ISF estimate of both modes
took 381 core-seconds (6.4 core-minutes), and the bench's own runs (VCO points, block measurements, edge
transients and the `.noise` of 28 stages and the pump) took 498 core-seconds (8.3 core-minutes) against the 8
set for them. The divider transient alone takes about 175 core-seconds.

## 6. Misses

- pn_gain_db is -3.527 dB against the stretch row's 3 dB (note noise-01).
- The bench's own runs took 8.3 core-minutes, 0.3 over their share of the budget.
- The run recorded here is the second at tt. The first, at 04:45 with the FO driver's deck still letting cell 2
  follow FO, gave the same figures but for the fo stage (48.80 fs) and rj_filter_ps 0.5480.
- The stage noise is read with each stage's input held at its switching point by a bench source, so a stage's
  DC gain applies to its own flicker noise. The estimate is pessimistic where a stage switches faster than its
  noise's bandwidth. Every node's noise still falls to a thin floor at 1 THz, which the kit's device models
  keep, so the sweep's top decade is counted once more as the part beyond it.
