# Noise bench at ss

## 1. Run

The noise bench takes every noise source of the loop to the quadrature outputs on the 3.875 GHz channel (N = 31)
and integrates the phase noise from 10 kHz to 62.5 MHz. Every figure below is an estimate from simulated
sensitivities and device noise: ngspice has no periodic noise analysis and its devices are silent in transient,
so the VCO's noise comes from the ISF kicks and `.noise` at bias points of the cycle (isf/vco_noise.py), and the
other blocks' noise from `.noise` at their switching points, taken through the loop model (model/noise.py).

- Command: `CORNER=ss BENCH_WORKERS=2 python3 benches/noise.py --plot doc/plots/pn_sources_ss.png`, exit
  status 0. `signoff sim signoff/baztailpll.toml noise --corner ss` runs the same script.
- Date: 2026-12-23, 05:09 to 05:17 UTC, 444 s wall.
- Corner: ss models, worst-case passives, 1.14 V, 105 C (the stand-alone header of benches/spicerun.py).
- Netlists: every block schematic, quadgen included (a stand-alone run does not read the extraction).
- Plot: doc/plots/pn_sources_ss.png, phase noise at the outputs by source in filter mode and the total of each
  mode.

## 2. Figures

The rows of the specification that the bench prints are given below. ss is the worst corner of both rj rows.

| figure | limit | value | verdict |
|---|---|---|---|
| rj_filter_ps | ≤ 1.5 | 0.7679 | met |
| rj_fallback_ps | ≤ 2.0 | 0.7534 | met |
| pn_gain_db (stretch) | ≥ 3 | -2.774 | missed |
| noise_core_s | | 809 | |

The VCO's own phase noise at 1 MHz is -112.34 dBc/Hz in filter mode and -115.12 dBc/Hz in fallback (note
noise-01). The sources' shares at 1 MHz are listed below in dBc/Hz.

| mode | tail | pair | tank | sum |
|---|---|---|---|---|
| filter | -117.24 | -117.80 | -116.42 | -112.34 |
| fallback | -128.22 | -119.21 | -117.63 | -115.12 |

## 3. Loop at the channel

The loop is evaluated at the VTUNE where the chosen band reaches 3.875 GHz, from the VCO points that the bench
measures itself. The following table gives the loop in each mode.

| mode | band | VTUNE V | Kvco MHz/V | Icp uA | VCO load pF | fc MHz | PM deg |
|---|---|---|---|---|---|---|---|
| filter | 1 | 0.5571 | 471.8 | 126.64 | 1.47 | 1.391 | 62.2 |
| fallback | 1 | 0.5601 | 458.3 | 126.70 | 1.46 | 1.355 | 62.4 |

The PFD's reset overlap is 682.2 ps, so the pump conducts 8.5 % of each reference period in lock. REF to UP
takes 539.1 ps, which the loop model adds to the half-period delay.

## 4. Sources

Each source's rj alone and its share of the total variance are listed below. pfd is the timing noise of the
REF and FB edges through the PFD's flip-flops and the pump's steering gates, divider that of FB through cmlbuf d
and the first 2/3 cell, and quadgen that of the worst output edge (IN) of cmlbuf a and quadgen, outside the loop.

| source | filter rj ps | filter share % | fallback rj ps | fallback share % |
|---|---|---|---|---|
| pfd | 0.5166 | 45.3 | 0.5146 | 46.7 |
| pump | 0.3165 | 17.0 | 0.3124 | 17.2 |
| divider | 0.2891 | 14.2 | 0.2869 | 14.5 |
| r1 | 0.2105 | 7.5 | 0.2072 | 7.6 |
| r3 | 0.2003 | 6.8 | 0.1970 | 6.8 |
| quadgen | 0.1364 | 3.2 | 0.1364 | 3.3 |
| vco_tank | 0.1101 | 2.1 | 0.0968 | 1.7 |
| vco_tail | 0.0960 | 1.6 | 0.0286 | 0.1 |
| vco_pair | 0.0939 | 1.5 | 0.0805 | 1.1 |
| reference | 0.0768 | 1.0 | 0.0763 | 1.0 |
| total | 0.7679 | 100 | 0.7534 | 100 |

The pump's current noise in its on state peaks near 20 MHz (4.4e-10 A/√Hz against 1.9e-11 at 10 MHz), which shows
at the outputs as the narrow peak of the pump's curve in the plot. The pump conducts for a few per cent of each
period only, so the peak adds little to rj.

The VCO's cycle at the channel is listed below, from the ISF estimate.

| mode | f0 GHz | α | differential amplitude V | core-s |
|---|---|---|---|---|
| filter | 3.8775 | 0.114 | 0.328 | 192 |
| fallback | 3.8794 | 1.000 | 0.359 | 141 |

The rms jitter a single edge receives from each stage is given below in femtoseconds. The sum over a path is
taken in power.

| stage | fs | stage | fs | stage | fs |
|---|---|---|---|---|---|
| ref_clkneg | 158.20 | fb_clkneg | 158.20 | cmlbuf_d | 118.28 |
| ref_clkpos | 232.09 | fb_clkpos | 232.09 | latch_q1 | 777.93 |
| ref_net1 | 247.84 | fb_net1 | 250.76 | fo_f1 | 391.78 |
| ref_q | 199.45 | fb_q | 199.27 | fo_f2 | 135.81 |
| up_cu | 156.85 | dn_cd | 148.57 | fo_f3 | 102.63 |
| up | 260.42 | dn | 267.72 | fo | 74.78 |
| pump_vub | 210.36 | pump_vdb | 207.91 | modout | 164.15 |
| pump_vu | 292.03 | pump_vd | 296.55 | cmlbuf_a | 79.90 |
| quad_ip | 659.09 | quad_in | 659.56 | quad_qp | 658.24 |
| quad_qn | 658.69 | | | | |

## 5. Cost

The run took 809 core-seconds (13.5 core-minutes) against 25 budgeted a corner. The ISF estimate of both modes
took 332 core-seconds (5.5 core-minutes), and the bench's own runs (VCO points, block measurements, edge
transients and the `.noise` of 28 stages and the pump) took 476 core-seconds (7.9 core-minutes) against the 8
set for them.

## 6. Misses

- pn_gain_db is -2.774 dB against the stretch row's 3 dB (note noise-01).
- The first two attempts at ss stopped before any figure. In the first, the FO driver's `.noise` deck lost its
  operating point with FO near mid-supply, because the next 2/3 cell's dynamic nodes follow it. Cell 2's output
  is now held at the supply in that deck. In the second, the VCO points bracketed the lock point (0.518 and
  0.570 V for 3.875 GHz at 0.557 V), but the bench asked for the two nearest points to lie on either side. It now
  asks for a measured point on each side within 0.12 V.
- The stage noise is read with each stage's input held at its switching point by a bench source, so a stage's
  DC gain applies to its own flicker noise. The estimate is pessimistic where a stage switches faster than its
  noise's bandwidth. The first divider cell's latch (latch_q1) is read in its held state with the clock
  balanced, since a regenerating latch has no DC switching point.
