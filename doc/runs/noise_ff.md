# Noise bench at ff

## 1. Run

The noise bench takes every noise source of the loop to the quadrature outputs on the 3.875 GHz channel (N = 31)
and integrates the phase noise from 10 kHz to 62.5 MHz. Every figure below is an estimate from simulated
sensitivities and device noise: ngspice has no periodic noise analysis and its devices are silent in transient,
so the VCO's noise comes from the ISF kicks and `.noise` at bias points of the cycle (isf/vco_noise.py), and the
other blocks' noise from `.noise` at their switching points, taken through the loop model (model/noise.py).

- Command: `CORNER=ff BENCH_WORKERS=2 python3 benches/noise.py --plot doc/plots/pn_sources_ff.png`, exit
  status 0. `signoff sim signoff/baztailpll.toml noise --corner ff` runs the same script.
- Date: 2026-12-23, 05:18 to 05:27 UTC, 490 s wall.
- Corner: ff models, best-case passives, 1.26 V, -40 C (the stand-alone header of benches/spicerun.py).
- Netlists: every block schematic, quadgen included (a stand-alone run does not read the extraction).
- Plot: doc/plots/pn_sources_ff.png, phase noise at the outputs by source in filter mode and the total of each
  mode.

## 2. Figures

The rows of the specification that the bench prints are given below.

| figure | limit | value | verdict |
|---|---|---|---|
| rj_filter_ps | ≤ 1.5 | 0.4215 | met |
| rj_fallback_ps | ≤ 2.0 | 0.4107 | met |
| pn_gain_db (stretch) | ≥ 3 | -2.666 | missed |
| noise_core_s | | 870 | |

The VCO's own phase noise at 1 MHz is -114.01 dBc/Hz in filter mode and -116.68 dBc/Hz in fallback (note
noise-01). The sources' shares at 1 MHz are listed below in dBc/Hz.

| mode | tail | pair | tank | sum |
|---|---|---|---|---|
| filter | -117.09 | -120.67 | -119.36 | -114.01 |
| fallback | -120.55 | -122.79 | -121.31 | -116.68 |

Design review R29 asks the noise bench to show the rj rows at ff's larger amplitude. The differential amplitude
is 0.373 V in filter mode and 0.427 V in fallback here, against 0.328 and 0.359 V at ss, and both rows hold.

## 3. Loop at the channel

The loop is evaluated at the VTUNE where the chosen band reaches 3.875 GHz, from the VCO points that the bench
measures itself. The following table gives the loop in each mode.

| mode | band | VTUNE V | Kvco MHz/V | Icp uA | VCO load pF | fc MHz | PM deg |
|---|---|---|---|---|---|---|---|
| filter | 2 | 0.6360 | 445.9 | 180.71 | 1.62 | 1.533 | 61.5 |
| fallback | 2 | 0.6260 | 436.7 | 180.24 | 1.64 | 1.500 | 61.5 |

The PFD's reset overlap is 391.1 ps, so the pump conducts 4.9 % of each reference period in lock. REF to UP
takes 278.2 ps, which the loop model adds to the half-period delay.

## 4. Sources

Each source's rj alone and its share of the total variance are listed below. pfd is the timing noise of the
REF and FB edges through the PFD's flip-flops and the pump's steering gates, divider that of FB through cmlbuf d
and the first 2/3 cell, and quadgen that of the worst output edge (QP) of cmlbuf a and quadgen, outside the loop.

| source | filter rj ps | filter share % | fallback rj ps | fallback share % |
|---|---|---|---|---|
| pfd | 0.2360 | 31.3 | 0.2353 | 32.8 |
| pump | 0.1802 | 18.3 | 0.1783 | 18.8 |
| quadgen | 0.1521 | 13.0 | 0.1521 | 13.7 |
| r1 | 0.1344 | 10.2 | 0.1331 | 10.5 |
| r3 | 0.1266 | 9.0 | 0.1253 | 9.3 |
| divider | 0.0958 | 5.2 | 0.0954 | 5.4 |
| vco_tail | 0.0852 | 4.1 | 0.0594 | 2.1 |
| reference | 0.0795 | 3.6 | 0.0790 | 3.7 |
| vco_tank | 0.0741 | 3.1 | 0.0598 | 2.1 |
| vco_pair | 0.0636 | 2.3 | 0.0498 | 1.5 |
| total | 0.4215 | 100 | 0.4107 | 100 |

The pump's current noise in its on state peaks near 40 MHz (7.9e-10 A/√Hz against 1.6e-11 at 10 MHz), which shows
at the outputs as the narrow peak of the pump's curve in the plot. The pump conducts for a few per cent of each
period only, so the peak adds little to rj.

The VCO's cycle at the channel is listed below, from the ISF estimate.

| mode | f0 GHz | α | differential amplitude V | core-s |
|---|---|---|---|---|
| filter | 3.8780 | 0.161 | 0.373 | 222 |
| fallback | 3.8798 | 1.000 | 0.427 | 158 |

The rms jitter a single edge receives from each stage is given below in femtoseconds. The sum over a path is
taken in power.

| stage | fs | stage | fs | stage | fs |
|---|---|---|---|---|---|
| ref_clkneg | 68.40 | fb_clkneg | 68.40 | cmlbuf_d | 93.80 |
| ref_clkpos | 106.01 | fb_clkpos | 106.01 | latch_q1 | 153.77 |
| ref_net1 | 113.97 | fb_net1 | 115.93 | fo_f1 | 121.95 |
| ref_q | 87.05 | fb_q | 86.55 | fo_f2 | 48.00 |
| up_cu | 73.51 | dn_cd | 70.04 | fo_f3 | 40.55 |
| up | 123.46 | dn | 121.35 | fo | 29.95 |
| pump_vub | 98.18 | pump_vdb | 97.93 | modout | 65.82 |
| pump_vu | 127.25 | pump_vd | 129.45 | cmlbuf_a | 53.00 |
| quad_ip | 491.87 | quad_in | 493.78 | quad_qp | 495.50 |
| quad_qn | 492.42 | | | | |

## 5. Cost

The run took 870 core-seconds (14.5 core-minutes) against 25 budgeted a corner. The ISF estimate of both modes
took 381 core-seconds (6.4 core-minutes), and the bench's own runs (VCO points, block measurements, edge
transients and the `.noise` of 28 stages and the pump) took 489 core-seconds (8.2 core-minutes) against the 8
set for them.

## 6. Misses

- pn_gain_db is -2.666 dB against the stretch row's 3 dB (note noise-01).
- The bench's own runs took 8.2 core-minutes, 0.2 over their share of the budget. The divider transient takes
  about 175 of those core-seconds.
- The stage noise is read with each stage's input held at its switching point by a bench source, so a stage's
  DC gain applies to its own flicker noise. The estimate is pessimistic where a stage switches faster than its
  noise's bandwidth.
