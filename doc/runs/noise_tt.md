# Noise bench at tt

<!-- written by benches/noise_record.py from the bench's log; edit the generator, not this file -->

## 1. Run

The noise bench takes every noise source of the loop to the quadrature outputs on the 3.875 GHz channel (N = 31) and
integrates the phase noise from 10 kHz to 62.5 MHz. Every figure below is an estimate from simulated sensitivities
and device noise: ngspice has no periodic noise analysis and its devices are silent in transient, so the VCO's noise
comes from the ISF kicks and `.noise` at bias points of the cycle (isf/vco_noise.py), and the other blocks' noise
from `.noise` at their switching points, read through the band of the stage each drives and taken through the loop
model (model/noise.py).

- Command: `CORNER=tt BENCH_WORKERS=2 python3 benches/noise.py --plot doc/plots/pn_sources_tt.png`, exit status 0.
  `signoff sim signoff/baztailpll.toml noise --corner tt` runs the same script.
- Date: 2026-12-24, 00:59 to 01:09 UTC; commit e0d7480; 613 s wall.
- Corner: tt, 1.2 V, 25 C (the stand-alone header of benches/spicerun.py).
- Netlists: quadgen schematic, every other block schematic (a stand-alone run does not read the extraction).
- Plot: doc/plots/pn_sources_tt.png, phase noise at the outputs by source in filter mode and the total of each mode.

## 2. Figures

The rows of the specification that the bench prints are given below.

| figure | limit | value | verdict |
|---|---|---|---|
| rj_filter_ps | ≤ 1.5 | 0.5350 | met |
| rj_fallback_ps | ≤ 2 | 0.5160 | met |
| pn_gain_db (stretch) | ≥ 3 | -3.527 | missed |

The VCO's phase noise at 1 MHz by source is listed below in dBc/Hz (note noise-01).

| mode | tail | pair | tank | sum |
|---|---|---|---|---|
| filter | -116.21 | -119.40 | -117.94 | -112.88 |
| fallback | -123.30 | -121.24 | -119.72 | -116.41 |

The VCO's cycle at the channel, from the ISF estimate, is listed below.

| mode | netlist | f0 GHz | α | differential amplitude V | core-s |
|---|---|---|---|---|---|
| filter | schematic | 3.8772 | 0.137 | 0.354 | 251 |
| fallback | schematic | 3.8799 | 1.000 | 0.399 | 203 |

## 3. Loop at the channel

The loop is evaluated at the VTUNE where the chosen band reaches 3.875 GHz, from the VCO points that the bench
measures itself. The following table gives the loop in each mode.

| mode | band | VTUNE V | Kvco MHz/V | Icp uA | VCO load pF | fc MHz | PM deg |
|---|---|---|---|---|---|---|---|
| filter | 2 | 0.6452 | 499.6 | 152.56 | 1.43 | 1.598 | 61.9 |
| fallback | 2 | 0.6438 | 471.2 | 152.50 | 1.43 | 1.513 | 62.3 |

The PFD's reset overlap is 521.2 ps, so the pump conducts 6.5 % of each reference period in lock. REF to UP takes
384.5 ps, which the loop model adds to the half-period delay.

## 4. Sources

Each source's rj alone and its share of the total variance are listed below. pfd is the timing noise of the REF and
FB edges through the PFD's flip-flops and the pump's steering gates, divider that of FB through cmlbuf d and the
first 2/3 cell, and quadgen that of the worst output edge (IN) of cmlbuf a and quadgen, outside the loop.

| source | filter rj ps | filter share % | fallback rj ps | fallback share % |
|---|---|---|---|---|
| pfd | 0.3383 | 40.0 | 0.3358 | 42.4 |
| pump | 0.2456 | 21.1 | 0.2395 | 21.5 |
| r1 | 0.1757 | 10.8 | 0.1702 | 10.9 |
| r3 | 0.1667 | 9.7 | 0.1613 | 9.8 |
| divider | 0.1426 | 7.1 | 0.1405 | 7.4 |
| vco_tail | 0.0937 | 3.1 | 0.0446 | 0.7 |
| vco_tank | 0.0862 | 2.6 | 0.0718 | 1.9 |
| reference | 0.0799 | 2.2 | 0.0787 | 2.3 |
| vco_pair | 0.0728 | 1.9 | 0.0598 | 1.3 |
| quadgen | 0.0669 | 1.6 | 0.0669 | 1.7 |
| total | 0.5350 | 100 | 0.5160 | 100 |

## 5. Stages

The rms jitter a single edge receives from each stage is listed below, with the slope of its edge at the read node
and the band through which the stage it drives reads the node's noise (0.35 over the edge's shortest 10–90 % time,
note noise-03). The sum over a path is taken in power.

| stage | fs | slope V/ns | band GHz |
|---|---|---|---|
| ref_clkneg | 87.46 | 24.61 | 8.5 |
| ref_clkpos | 146.28 | 29.57 | 9.9 |
| ref_net1 | 136.91 | 20.90 | 7.2 |
| ref_q | 119.38 | 16.77 | 5.9 |
| up_cu | 77.67 | 13.33 | 4.7 |
| up | 171.15 | 15.18 | 5.4 |
| fb_clkneg | 87.46 | 24.61 | 8.5 |
| fb_clkpos | 146.28 | 29.57 | 9.9 |
| fb_net1 | 139.47 | 20.90 | 7.2 |
| fb_q | 118.45 | 16.31 | 5.7 |
| dn_cd | 73.28 | 14.22 | 5.0 |
| dn | 168.09 | 15.50 | 5.5 |
| pump_vub | 141.56 | 13.18 | 4.6 |
| pump_vu | 194.36 | 11.33 | 3.8 |
| pump_vdb | 124.47 | 15.07 | 5.2 |
| pump_vd | 197.13 | 11.15 | 3.7 |
| cmlbuf_d | 81.01 | 8.62 | 4.8 |
| latch_q1 | 368.97 | 8.28 | 3.5 |
| fo_f1 | 74.29 | 15.97 | 6.1 |
| fo_f2 | 74.37 | 19.64 | 6.7 |
| fo_f3 | 79.63 | 24.43 | 8.2 |
| fo | 48.63 | 26.98 | 9.0 |
| modout | 101.46 | 13.54 | 4.8 |
| cmlbuf_a | 38.98 | 9.84 | 5.3 |
| quad_ip | 186.39 | 13.86 | 5.1 |
| quad_in | 187.70 | 13.75 | 5.1 |
| quad_qp | 186.55 | 13.84 | 5.1 |
| quad_qn | 187.54 | 13.76 | 5.1 |

## 6. Cost

The run took 1107 core-seconds (18.4 core-minutes) against 25 budgeted a corner: the ISF estimate of both modes 454
core-seconds, the bench's own runs (VCO points, block measurements, edge transients and the `.noise` of the stages
and the pump) 653.

## 7. Notes

- The stage noise is read with each stage's input held at its switching point by a bench source, so a stage's DC
  gain applies to its own flicker noise. The first divider cell's latch (latch_q1) is read in its held state with
  the clock balanced, since a regenerating latch has no DC switching point.
- pn_gain_db is -3.527 dB against the stretch row's ≥ 3 dB (note noise-01).
