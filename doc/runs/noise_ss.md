# Noise bench at ss

<!-- written by benches/noise_record.py from the bench's log; edit the generator, not this file -->

## 1. Run

The noise bench takes every noise source of the loop to the quadrature outputs on the 3.875 GHz channel (N = 31) and
integrates the phase noise from 10 kHz to 62.5 MHz. Every figure below is an estimate from simulated sensitivities
and device noise: ngspice has no periodic noise analysis and its devices are silent in transient, so the VCO's noise
comes from the ISF kicks and `.noise` at bias points of the cycle (isf/vco_noise.py), and the other blocks' noise
from `.noise` at their switching points, read through the band of the stage each drives and taken through the loop
model (model/noise.py).

- Command: `CORNER=ss BENCH_WORKERS=2 python3 benches/noise.py --plot doc/plots/pn_sources_ss.png`, exit status 0.
  `signoff sim signoff/baztailpll.toml noise --corner ss` runs the same script.
- Date: 2026-12-24, 00:59 to 01:09 UTC; commit e0d7480; 603 s wall.
- Corner: ss, 1.14 V, 105 C (the stand-alone header of benches/spicerun.py).
- Netlists: quadgen schematic, every other block schematic (a stand-alone run does not read the extraction).
- Plot: doc/plots/pn_sources_ss.png, phase noise at the outputs by source in filter mode and the total of each mode.

## 2. Figures

The rows of the specification that the bench prints are given below.

| figure | limit | value | verdict |
|---|---|---|---|
| rj_filter_ps | ≤ 1.5 | 0.7452 | met |
| rj_fallback_ps | ≤ 2 | 0.7305 | met |
| pn_gain_db (stretch) | ≥ 3 | -2.774 | missed |

The VCO's phase noise at 1 MHz by source is listed below in dBc/Hz (note noise-01).

| mode | tail | pair | tank | sum |
|---|---|---|---|---|
| filter | -117.24 | -117.80 | -116.42 | -112.34 |
| fallback | -128.22 | -119.21 | -117.63 | -115.12 |

The VCO's cycle at the channel, from the ISF estimate, is listed below.

| mode | netlist | f0 GHz | α | differential amplitude V | core-s |
|---|---|---|---|---|---|
| filter | schematic | 3.8775 | 0.114 | 0.328 | 244 |
| fallback | schematic | 3.8794 | 1.000 | 0.359 | 188 |

## 3. Loop at the channel

The loop is evaluated at the VTUNE where the chosen band reaches 3.875 GHz, from the VCO points that the bench
measures itself. The following table gives the loop in each mode.

| mode | band | VTUNE V | Kvco MHz/V | Icp uA | VCO load pF | fc MHz | PM deg |
|---|---|---|---|---|---|---|---|
| filter | 1 | 0.5571 | 471.8 | 126.52 | 1.47 | 1.390 | 62.2 |
| fallback | 1 | 0.5601 | 458.3 | 126.58 | 1.46 | 1.354 | 62.4 |

The PFD's reset overlap is 682.2 ps, so the pump conducts 8.5 % of each reference period in lock. REF to UP takes
539.1 ps, which the loop model adds to the half-period delay.

## 4. Sources

Each source's rj alone and its share of the total variance are listed below. pfd is the timing noise of the REF and
FB edges through the PFD's flip-flops and the pump's steering gates, divider that of FB through cmlbuf d and the
first 2/3 cell, and quadgen that of the worst output edge (IN) of cmlbuf a and quadgen, outside the loop.

| source | filter rj ps | filter share % | fallback rj ps | fallback share % |
|---|---|---|---|---|
| pfd | 0.5118 | 47.2 | 0.5098 | 48.7 |
| pump | 0.3166 | 18.0 | 0.3125 | 18.3 |
| divider | 0.2349 | 9.9 | 0.2330 | 10.2 |
| r1 | 0.2106 | 8.0 | 0.2073 | 8.1 |
| r3 | 0.2004 | 7.2 | 0.1970 | 7.3 |
| quadgen | 0.1320 | 3.1 | 0.1320 | 3.3 |
| vco_tank | 0.1101 | 2.2 | 0.0968 | 1.8 |
| vco_tail | 0.0960 | 1.7 | 0.0286 | 0.2 |
| vco_pair | 0.0940 | 1.6 | 0.0805 | 1.2 |
| reference | 0.0768 | 1.1 | 0.0763 | 1.1 |
| total | 0.7452 | 100 | 0.7305 | 100 |

## 5. Stages

The rms jitter a single edge receives from each stage is listed below, with the slope of its edge at the read node
and the band through which the stage it drives reads the node's noise (0.35 over the edge's shortest 10–90 % time,
note noise-03). The sum over a path is taken in power.

| stage | fs | slope V/ns | band GHz |
|---|---|---|---|
| ref_clkneg | 141.82 | 16.45 | 5.9 |
| ref_clkpos | 221.26 | 21.60 | 7.4 |
| ref_net1 | 221.08 | 14.59 | 5.3 |
| ref_q | 182.29 | 11.55 | 4.2 |
| up_cu | 121.08 | 9.40 | 3.4 |
| up | 253.75 | 11.29 | 4.2 |
| fb_clkneg | 141.82 | 16.45 | 5.9 |
| fb_clkpos | 221.26 | 21.60 | 7.4 |
| fb_net1 | 224.31 | 14.60 | 5.3 |
| fb_q | 181.18 | 11.22 | 4.1 |
| dn_cd | 115.40 | 9.93 | 3.6 |
| dn | 260.80 | 11.01 | 4.1 |
| pump_vub | 204.88 | 9.91 | 3.6 |
| pump_vu | 281.03 | 8.51 | 3.0 |
| pump_vdb | 202.63 | 10.06 | 3.7 |
| pump_vd | 284.14 | 8.40 | 2.9 |
| cmlbuf_d | 99.83 | 7.03 | 4.9 |
| latch_q1 | 739.63 | 5.34 | 3.0 |
| fo_f1 | 126.53 | 9.57 | 4.1 |
| fo_f2 | 122.28 | 12.90 | 4.7 |
| fo_f3 | 128.52 | 16.79 | 6.0 |
| fo | 76.28 | 19.04 | 6.6 |
| modout | 155.44 | 9.56 | 3.5 |
| cmlbuf_a | 54.13 | 7.96 | 5.1 |
| quad_ip | 290.27 | 8.68 | 3.5 |
| quad_in | 291.10 | 8.65 | 3.5 |
| quad_qp | 291.03 | 8.65 | 3.5 |
| quad_qn | 290.75 | 8.66 | 3.5 |

## 6. Cost

The run took 1109 core-seconds (18.5 core-minutes) against 25 budgeted a corner: the ISF estimate of both modes 432
core-seconds, the bench's own runs (VCO points, block measurements, edge transients and the `.noise` of the stages
and the pump) 677.

## 7. Notes

- The stage noise is read with each stage's input held at its switching point by a bench source, so a stage's DC
  gain applies to its own flicker noise. The first divider cell's latch (latch_q1) is read in its held state with
  the clock balanced, since a regenerating latch has no DC switching point.
- pn_gain_db is -2.774 dB against the stretch row's ≥ 3 dB (note noise-01).
