# Noise bench at ff

<!-- written by benches/noise_record.py from the bench's log; edit the generator, not this file -->

## 1. Run

The noise bench takes every noise source of the loop to the quadrature outputs on the 3.875 GHz channel (N = 31) and
integrates the phase noise from 10 kHz to 62.5 MHz. Every figure below is an estimate from simulated sensitivities
and device noise: ngspice has no periodic noise analysis and its devices are silent in transient, so the VCO's noise
comes from the ISF kicks and `.noise` at bias points of the cycle (isf/vco_noise.py), and the other blocks' noise
from `.noise` at their switching points, read through the band of the stage each drives and taken through the loop
model (model/noise.py).

- Command: `CORNER=ff BENCH_WORKERS=2 python3 benches/noise.py --plot doc/plots/pn_sources_ff.png`, exit status 0.
  `signoff sim signoff/baztailpll.toml noise --corner ff` runs the same script.
- Date: 2026-12-24, 00:59 to 01:09 UTC; commit e0d7480; 612 s wall.
- Corner: ff, 1.26 V, -40 C (the stand-alone header of benches/spicerun.py).
- Netlists: quadgen schematic, every other block schematic (a stand-alone run does not read the extraction).
- Plot: doc/plots/pn_sources_ff.png, phase noise at the outputs by source in filter mode and the total of each mode.

## 2. Figures

The rows of the specification that the bench prints are given below.

| figure | limit | value | verdict |
|---|---|---|---|
| rj_filter_ps | ≤ 1.5 | 0.3916 | met |
| rj_fallback_ps | ≤ 2 | 0.3799 | met |
| pn_gain_db (stretch) | ≥ 3 | -2.666 | missed |

The VCO's phase noise at 1 MHz by source is listed below in dBc/Hz (note noise-01).

| mode | tail | pair | tank | sum |
|---|---|---|---|---|
| filter | -117.09 | -120.67 | -119.36 | -114.01 |
| fallback | -120.55 | -122.79 | -121.31 | -116.68 |

The VCO's cycle at the channel, from the ISF estimate, is listed below.

| mode | netlist | f0 GHz | α | differential amplitude V | core-s |
|---|---|---|---|---|---|
| filter | schematic | 3.8780 | 0.161 | 0.373 | 268 |
| fallback | schematic | 3.8798 | 1.000 | 0.427 | 197 |

## 3. Loop at the channel

The loop is evaluated at the VTUNE where the chosen band reaches 3.875 GHz, from the VCO points that the bench
measures itself. The following table gives the loop in each mode.

| mode | band | VTUNE V | Kvco MHz/V | Icp uA | VCO load pF | fc MHz | PM deg |
|---|---|---|---|---|---|---|---|
| filter | 2 | 0.6360 | 445.9 | 181.38 | 1.62 | 1.538 | 61.5 |
| fallback | 2 | 0.6260 | 436.7 | 180.91 | 1.64 | 1.505 | 61.5 |

The PFD's reset overlap is 391.1 ps, so the pump conducts 4.9 % of each reference period in lock. REF to UP takes
278.2 ps, which the loop model adds to the half-period delay.

## 4. Sources

Each source's rj alone and its share of the total variance are listed below. pfd is the timing noise of the REF and
FB edges through the PFD's flip-flops and the pump's steering gates, divider that of FB through cmlbuf d and the
first 2/3 cell, and quadgen that of the worst output edge (QP) of cmlbuf a and quadgen, outside the loop.

| source | filter rj ps | filter share % | fallback rj ps | fallback share % |
|---|---|---|---|---|
| pfd | 0.2336 | 35.6 | 0.2330 | 37.6 |
| pump | 0.1805 | 21.2 | 0.1785 | 22.1 |
| r1 | 0.1342 | 11.7 | 0.1329 | 12.2 |
| r3 | 0.1264 | 10.4 | 0.1251 | 10.8 |
| vco_tail | 0.0850 | 4.7 | 0.0592 | 2.4 |
| divider | 0.0812 | 4.3 | 0.0809 | 4.5 |
| reference | 0.0795 | 4.1 | 0.0791 | 4.3 |
| vco_tank | 0.0740 | 3.6 | 0.0597 | 2.5 |
| vco_pair | 0.0635 | 2.6 | 0.0497 | 1.7 |
| quadgen | 0.0508 | 1.7 | 0.0508 | 1.8 |
| total | 0.3916 | 100 | 0.3799 | 100 |

## 5. Stages

The rms jitter a single edge receives from each stage is listed below, with the slope of its edge at the read node
and the band through which the stage it drives reads the node's noise (0.35 over the edge's shortest 10–90 % time,
note noise-03). The sum over a path is taken in power.

| stage | fs | slope V/ns | band GHz |
|---|---|---|---|
| ref_clkneg | 61.66 | 31.40 | 10.4 |
| ref_clkpos | 100.08 | 38.37 | 12.3 |
| ref_net1 | 99.52 | 25.07 | 8.3 |
| ref_q | 81.22 | 23.52 | 7.9 |
| up_cu | 57.85 | 16.92 | 5.7 |
| up | 120.03 | 20.03 | 6.8 |
| fb_clkneg | 61.66 | 31.40 | 10.4 |
| fb_clkpos | 100.08 | 38.37 | 12.3 |
| fb_net1 | 101.65 | 25.07 | 8.3 |
| fb_q | 80.60 | 22.91 | 7.7 |
| dn_cd | 55.35 | 17.76 | 6.0 |
| dn | 118.04 | 20.43 | 6.9 |
| pump_vub | 95.37 | 17.65 | 5.9 |
| pump_vu | 122.03 | 16.47 | 5.2 |
| pump_vdb | 95.16 | 17.72 | 5.9 |
| pump_vd | 123.82 | 16.20 | 5.2 |
| cmlbuf_d | 67.66 | 9.61 | 4.8 |
| latch_q1 | 129.36 | 11.01 | 3.9 |
| fo_f1 | 49.65 | 22.20 | 8.0 |
| fo_f2 | 48.03 | 28.51 | 9.4 |
| fo_f3 | 51.31 | 33.75 | 10.8 |
| fo | 30.97 | 37.93 | 12.1 |
| modout | 64.94 | 19.30 | 6.5 |
| cmlbuf_a | 30.07 | 11.19 | 5.7 |
| quad_ip | 139.89 | 19.24 | 6.7 |
| quad_in | 141.82 | 18.96 | 6.7 |
| quad_qp | 142.94 | 18.81 | 6.6 |
| quad_qn | 139.05 | 19.36 | 6.8 |

## 6. Cost

The run took 1129 core-seconds (18.8 core-minutes) against 25 budgeted a corner: the ISF estimate of both modes 465
core-seconds, the bench's own runs (VCO points, block measurements, edge transients and the `.noise` of the stages
and the pump) 665.

## 7. Notes

- The stage noise is read with each stage's input held at its switching point by a bench source, so a stage's DC
  gain applies to its own flicker noise. The first divider cell's latch (latch_q1) is read in its held state with
  the clock balanced, since a regenerating latch has no DC switching point.
- pn_gain_db is -2.666 dB against the stretch row's ≥ 3 dB (note noise-01).
