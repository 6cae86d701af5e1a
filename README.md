# baztailpll

baztailpll is an integer-N LC charge-pump clock PLL, product IP for the PHY of a wide stacked-memory interface, on
IHP SG13G2 at 1.2 V ±5 % from −40 to 105 °C. It takes a 125 MHz reference and divides by 30 or 31, so that its LC
VCO runs at 3.75 or 3.875 GHz. A CML divide-by-two turns that into four quadrature clocks at 1.875 or
1.9375 GHz, each loaded by 20 fF. Its mark is a cap_cmim tail filter on the NMOS cross-coupled VCO, sized in the
large-capacitor regime of the tail ISF analysis (α = 1 − exp(−T0/τ) ≤ 0.2), with a register bit (TAIL_EN) that
switches it out. Both modes lock and both are measured.

Every analog block is a hand-written SPICE subcircuit on the kit's devices, one block a file in `spice/`, with
the reason for each size beside the device. The control logic `pll_ctrl` (register map, start-up sequencer,
band search, frequency counter and lock detector) is synthesisable SystemVerilog in `rtl/`. `signoff/pending`
lists every row not met yet and every part not built yet.

## 1. Block diagram

```
 REF 125M ──►┌─────┐ UP/UPB ┌──────┐ VCP ┌────┐ VTUNE ┌──────────────────────────┐ OUTP/N ┌──────────┐   IP IN
             │ pfd │───────►│  cp  │────►│ lf │──────►│ vco + coil (pi, Q = 10)   │─┬─ac──►│ cmlbuf q │─►quadgen─► QP QN
        FB ┌►│     │ DN/DNB │      │     └────┘       │ tail Mt ║ CT + Msw (CT in │ │      └──────────┘ (÷2, 4 × CML→CMOS,
           │ └─────┘        └──────┘                  │ when TAIL_EN = 1)         │ │                     20 fF each)
           │        VFORCE → VMID, VWIN ▲ replica      │ bank B2..B0, varactor     │ │      ┌──────────┐
           │                                          └──────────────────────────┘ └─ac──►│ cmlbuf d │─►div23_cml─►3 × div23_tspc
           └──────────────── FB (÷N, N = 16 + P[3:0]) ◄─── FBC (last cell's MODOUT, 2 inverters) ─┴──────────┘
   bias: IREF_CP = V/R (rppd matched to R1), IREF_VCO = 4 × that V/R branch, VBN_CML (replica loop holding
         a unit tail's I·R_L at 0.42 vdd), VMID = vdd/2
   pll_ctrl (rtl/, clocked by REF): counts FBC, searches the band, drives B, P, ICP, CP_EN, VFORCE, TAIL_EN; LOCKED
```

`spice/pll_top.sp` wires the ten leaf blocks (bias, pfd, cp, lf, vco, coil, cmlbuf, div23_cml, div23_tspc,
quadgen), and the decks `.include` it.

## 2. Blocks

The table below gives each block's main figures. Every figure is a schematic figure from the run named in its
row, except where the row says extracted, and the records are in `doc/runs/`.

| block | file | figures | run |
|---|---|---|---|
| bias | `spice/bias.sp` | IREF_CP 50.1 µA, IREF_VCO 101.7 µA, unit CML tail 125.4 µA, 0.422 mW at tt; IREF_VCO 88 to 106 µA and the unit tail 100 to 129 µA over ss and the crossings; starts from 1 µs and 50 µs supply ramps at every corner and crossing without the solver aid | `python3 benches/pump.py --bias-only`, `doc/runs/crossings_bias.md`, `bias_startup.md` |
| pfd | `spice/pfd.sp` | reset delay 200.4 ps, skew 1.8 ps, gain 1.068, 81.1 µW at tt | `make pfd`, `doc/runs/pfd_tt.md` |
| cp | `spice/cp.sp` | Icp 150.6 µA at code 1 and VMID, Icp·R1 0.647 V, mismatch 1.36 % at most, VFORCE hold 1.28 mV at tt | `make pump`, `make vforce`, `doc/runs/pump_tt.md`, `vforce_tt.md` |
| cp static offset | `spice/cp.sp` | −9.3 / +3.3 / −3.3 ps (tt), −9.2 / +8.5 / +3.4 ps (ss), −14.1 / −4.0 / −7.4 ps (ff) at VCP 0.35 V / VMID / 0.85 V | `make cp_offset`, `doc/runs/cp_offset_<corner>.md` |
| lf | `spice/lf.sp` | R1 4.29 kΩ, C1 131.0 pF, C2 2.91 pF, R3 3.51 kΩ, C3 0.60 pF | sized by `model/loop_plan.py`, `doc/runs/loop_plan.md` |
| vco + coil | `spice/vco.sp`, `spice/coil.sp` | 3.511 to 4.136 GHz (filter) at tt, α 0.143, 3.18 mW; ISF α 0.137 (filter) and 0.9999 (fallback) at tt in band 2, L(1 MHz) −113.2 / −112.8 dBc/Hz at VMID | CI 2026-12-22, `doc/runs/vco_tt.md`; `make isf`, `doc/runs/isf_tt.md` |
| cmlbuf | `spice/cmlbuf.sp` | 1.22 mW at tt | `doc/runs/vco_tt.md` |
| div23_cml, div23_tspc | `spice/div23_cml.sp`, `spice/div23_tspc.sp` | FO through a differential stage on a VBN tail; divides right up to 4.8 GHz at ss (6.6 GHz at tt); with the bias block's own currents it divides right to 1.05 × the fastest band at ff_hot_low, and at ss_cold N = 31 counts 32 above the fastest band (`crossing-divider` on the pending list); FBC high 2.03 ns at 3.875 GHz, ss; div23_cml 2.64 mW at tt, over its 2.5 mW budget | `make divider`, `doc/runs/divider_ss.md`, `divider_tt.md`, `crossings_divider.md` |
| quadgen (drawn) | `spice/quadgen.sp`, `layout/quadgen.tcl` | a preamplifier a latch, one AC-coupled self-biased inverter an output; 123.1 × 123.0 µm, drc and lvs clean; alone from a CML source 0.13 / 0.15 / 0.09 deg at tt / ss / ff extracted (0.09 / 0.10 / 0.06 schematic), 11.3 mW at tt extracted | `make div2-layout`, `signoff run signoff/quadgen.toml`, `doc/runs/quadgen_layout.md` |
| ampcal | `spice/ampcal.sp` | VCO reference trimmed by a 3-bit code (0.78 to 1.79 × IREF_VCO, 1.12 to 1.13 × a step) and a peak detector against a replica of the pair's Vth; the search ends in 0.8 to 1.0 Vth in 12 of 16 cases, so ampcal is not wired into pll_top (`crossing-vco-amplitude` on the pending list) | `python3 benches/vco.py --run ampcal`, `doc/runs/ampcal.md` |
| pll_ctrl | `rtl/`, `flow/` | band search over W = 256 REF cycles, amplitude search in SEARCH (register AMP), 24 self-checking cases, lock time 11.3 µs at tt in the model; routed with the kit's OpenROAD flow, 1241 cells, 20,114 µm², setup / hold slack 1.448 / 0.223 ns at slow and 2.882 / 0.066 ns at fast, no route or pulse-width violation | `make logic`, `doc/runs/logic.md`; `make pnr`, `doc/runs/flow.md` |

## 3. Results

The rows below come from the CI run on a clean clone of 2026-12-25 08:38 UTC (`doc/runs/ci_2026-12-25_0838.md`,
commit f05d3ac), written by `doc/datasheet.py --readme` from that run's values files. quadgen is its extracted
layout in every bench, every other block is its schematic, bw, pm and the lock times are model figures, and rj and
pn_gain are model estimates from simulated sensitivities and device noise. Each cell gives the worst figure at that
corner, and the last column the margin at the worst corner, in per cent of the limit (in dB for dB rows and in the
row's unit for counts, flags and limits of 0). That run ended SIGNOFF PASS for baztailpll, with 44 of 44 items and
every fault caught, and SIGNOFF PASS for quadgen alone (`signoff/quadgen.toml`). Three rows that it meets are not
met in a deck outside it that holds more of the chip as `pll_top` wires it; the table sets them in bold, with that
miss in the last column. quad_err is 1.47 deg with VBN from the quad bench's unit tail at 100 µA and 2.1305 deg in
sample 1 of 20 with the bias block's own VBN_CML (`doc/runs/quad_extracted_ss_bias_vbn.md`, pending
quad-err-bias-vbn). lock_tt_filter and lock_err_filter are 19.1 ps at tt in the loop bench's settling run, whose VCO
and dividers are a phase accumulator, and the whole-transistor settling run at tt of commit a49be4a fails them at
45.22 ps (`doc/runs/loop_full_tt.md` section 3, pending full-run-static-offset), not made again since the bias
block, the pump's DNB trim and div23_cml changed. The quad_*_pvt rows are nominal runs of the quad bench, without
mismatch, at -40 and 105 °C with 1.14 and 1.26 V at ss and ff. The stretch row pn_gain gates nothing and is missed,
as the pending list says.

| row | limit | tt | ss | ff | margin at the worst corner |
|---|---|---|---|---|---|
| vco_fmin_filter / _fallback (GHz) | ≤ 3.72 | 3.511 / 3.531 | 3.473 / 3.488 | 3.546 / 3.571 | +4.7 % (ff) / +4.0 % (ff) (within 5 %) |
| vco_fmax_filter / _fallback (GHz) | ≥ 3.91 | 4.136 / 4.126 | 4.083 / 4.075 | 4.181 / 4.167 | +4.4 % (ss) / +4.2 % (ss) (within 5 %) |
| vco_overlap_filter / _fallback (%) | ≥ 20 | 428 / 430.1 | 319.3 / 324.1 | 574.5 / 561.7 | +1497 % (ss) / +1520 % (ss) |
| bw_filter / _fallback (MHz) | 1.0 to 2.0 | 1.712 / 1.123 | 1.083 / 1.071 | 1.876 / 1.749 | +6.2 % (ff) / +7.1 % (ss) |
| pm_filter / _fallback (deg) | ≥ 55 | 61.66 / 62.28 | 62.11 / 62.8 | 60.95 / 60.82 | +10.8 % (ff) / +10.6 % (ff) |
| rj_filter / _fallback (ps rms) | ≤ 1.5 / ≤ 2.0 | 0.5372 / 0.5182 | 0.7492 / 0.7345 | 0.3931 / 0.3821 | +50.1 % (ss) / +63.3 % (ss) |
| lock_filter / _fallback (µs) | ≤ 20 | 11.21 / 11.21 | 13.72 / 11.21 | 11.21 / 11.21 | +31.4 % (ss) / +43.9 % (tt) |
| pn_gain (dB) | ≥ 3 | **-3.536** (pending) | **-2.774** (pending) | **-2.468** (pending) | -6.54 dB (tt) |
| ref_spur (dBc) | ≤ -40 | -82.65 | -87.56 | -81.2 | +41.20 dB (ff) |
| **quad_err (deg)** | ≤ 2.0 at ss |  | 1.47 |  | +26.5 % (ss); not met with the bias block's VBN_CML: 2.1305 deg at ss against 2 deg, in sample 1 of 20 (pending quad-err-bias-vbn) |
| duty_min (%) | ≥ 48 at ss |  | 48.74 |  | +1.5 % (ss) (within 5 %) |
| duty_max (%) | ≤ 52 at ss |  | 49.12 |  | +5.5 % (ss) |
| quad_err_pvt (deg) | ≤ 2.0 at ss, ff |  | 0.055 | 0.0377 | +97.2 % (ss) |
| duty_min_pvt (%) | ≥ 48 at ss, ff |  | 48.89 | 49.14 | +1.9 % (ss) (within 5 %) |
| duty_max_pvt (%) | ≤ 52 at ss, ff |  | 49.37 | 49.43 | +4.9 % (ff) (within 5 %) |
| **lock_tt_filter / _fallback (ps)** | ≤ 25 at tt | 19.1 / 16.97 |  |  | +23.6 % (tt) / +32.1 % (tt); lock_tt_filter not met in the whole-transistor settling run at tt of commit a49be4a, filter mode, N = 31: lock_err 45.22 ps against 25 ps (pending full-run-static-offset) |
| locked_filter / _fallback | ≥ 1 | 1 / 1 | 1 / 1 | 1 / 1 | +0 (tt) / +0 (tt) |
| **lock_err_filter / _fallback (ps)** | ≤ 25 | 19.1 / 16.97 | 17.5 / 19.62 | 18.01 / 15.35 | +23.6 % (tt) / +21.5 % (ss); lock_err_filter not met in the whole-transistor settling run at tt of commit a49be4a, filter mode, N = 31: lock_err 45.22 ps against 25 ps (pending full-run-static-offset) |
| step_err_filter / _fallback (%) | ≤ 20 | 7.03 / 5.71 | 5.52 / 10.64 | 5.42 / 5.83 | +64.8 % (tt) / +46.8 % (ss) |
| count_err_filter / _fallback | 0 | 0 / 0 | 0 / 0 | 0 / 0 | +0 (tt) / +0 (tt) |
| correction_filter / _fallback (mV) | ≥ 0.5 | 1.169 / 3.659 | 4.712 / 5.999 | 5.568 / 6.528 | +134 % (tt) / +632 % (tt) |
| power_filter / _fallback (mW) | ≤ 50 at tt | 22.32 / 22.44 |  |  | +55.4 % (tt) / +55.1 % (tt) |
| logic_failures | ≤ 0 at tt | 0 |  |  | +0 (tt) |
| logic_calfail | ≥ 1 at tt | 1 |  |  | +0 (tt) |
| logic_reset_x | ≤ 0 at tt | 0 |  |  | +0 (tt) |
| flow_route | ≤ 0 at tt | 0 |  |  | +0 (tt) |
| flow_setup_slow (ns) | ≥ 0 at tt | 1.448 |  |  | +1.45 ns (tt) |
| flow_hold_slow (ns) | ≥ 0 at tt | 0.2234 |  |  | +0.223 ns (tt) |
| flow_setup_fast (ns) | ≥ 0 at tt | 2.882 |  |  | +2.88 ns (tt) |
| flow_hold_fast (ns) | ≥ 0 at tt | 0.0656 |  |  | +0.0656 ns (tt) |
| flow_pulse_width | ≤ 0 at tt | 0 |  |  | +0 (tt) |

quadgen alone, extracted, without mismatch (`signoff/quadgen.toml`):

| row | limit | tt | ss | ff | margin at the worst corner |
|---|---|---|---|---|---|
| div2_quad_err (deg) | ≤ 2 | 0.1284 | 0.1514 | 0.0919 | +92.4 % (ss) |

Five lines are met within 5 % of their limit at their worst corner, each for the reason below.

- vco_fmin and vco_fmax: the margin is in per cent of 3.72 and 3.91 GHz, so the thinnest, 4.0 %, is still
  149 MHz of tuning beyond the limit (fallback at ff for fmin, ss for fmax). The row's limits are frequencies, and
  5 % of them is more than the whole 190 MHz span that the row asks for.
- duty_min (48.74 % at ss): the margin is in per cent of 48 %, so a duty of exactly 50 % would give 4.2 %, and
  5 % cannot be reached inside the row's 48 to 52 % window. Without mismatch the div2 bench gives 48.95 % at ss on
  quadgen's extraction against 49.50 % on its schematic (`doc/runs/quadgen_layout.md`), and the mismatch spread
  takes another 0.2 % (`doc/runs/quad_extracted_ss.md`). The inverters' P/N ratio was set on the schematic and
  not trimmed again on the extraction.
- duty_min_pvt (48.89 % at ss) and duty_max_pvt (49.43 % at ff): as for duty_min, a duty of exactly 50 % would
  give 4.2 % against 48 % and 3.8 % against 52 %, so 5 % cannot be reached inside the window.

bw_filter (1.876 MHz at ff) and bw_fallback (1.071 MHz at ss), the loop bandwidth as the open-loop unity-gain
frequency, hold 6.2 % and 7.1 % with the lock detector's W = 256, and lock_err_fallback (19.62 ps at ss) 21.5 % with
the pump's DNB trim of note cpfix-06.

All four faults were caught in that run. The logic fault (a lock detector that ignores VWIN) fails
logic_failures, the filter fault (R3 ten times too long) fails pm_filter, the pump fault (the code-1 sink leg ten
times too wide) fails ref_spur at every corner, and the layout fault of quadgen (its latch loads drawn 0.2 µm too
far out) fails drc.

The stretch row pn_gain is missed at every corner: in the ISF estimate the filter mode's VCO phase noise at 1 MHz is
2.5 to 3.5 dB higher than fallback's (pn_gain in the run above), not 3 dB lower. Its causes and three recorded
attempts are in notes isf-04, noise-01 and vco-08 and in `doc/runs/pn_gain_attempts.md`. The phase noise at the
outputs by source is `doc/plots/pn_sources_<corner>.png` (`doc/runs/noise_<corner>.md`) and the ISFs of the VCO are
`doc/plots/isf_<corner>.png` (`doc/runs/isf_<corner>.md`).

quadgen's quadrature error on the schematic and on the extraction is compared below (runs at ss of commit a49be4a's
netlist and 0927fb9's layout; the schematic figures are from `doc/runs/quad_converter_ss.md` and `CORNER=ss python3
benches/div2.py`, the extracted ones from `doc/runs/quad_extracted_ss.md`, `doc/runs/quad_extracted_ss_bias_vbn.md`
and `doc/runs/quadgen_layout.md`). VBN comes from a bench unit tail at 100 µA, as in the sign-off configuration,
except in the row that names the bias block. The schematic and the extraction draw different samples, and the kit
draws its width and length mismatch once an instance, which the extraction's one-finger instances average (note
cml-09).

| figure at ss | schematic | extracted |
|---|---|---|
| quad_err, cmlbuf a + quadgen, worst of 20 samples (deg) | 2.09 | 1.48 |
| quad_err as above with the bias block's VBN_CML and its mismatch (deg) | not run | 2.13, not met (pending quad-err-bias-vbn) |
| spacing sigma over the 20 samples (deg) | 0.92 (1.19 with quadgen's mismatch alone) | 0.55 |
| duty cycle over the 20 samples (%) | 49.34 to 49.68 | 48.75 to 49.12 |
| quad_err of quadgen alone, no mismatch (deg) | 0.10 | 0.15 |

The layout is `doc/plots/quadgen_layout.png` (`layout/finish_gds.py --plot`).

![quadgen layout](doc/plots/quadgen_layout.png)

The lock transients of the loop benches are `doc/plots/lock_<corner>_<mode>.png` (stand-alone runs named in
`doc/runs/loop_<corner>.md`), the model's lock transient with band search is `doc/plots/model_lock_tt.png` and
its Bode plot `doc/plots/model_bode_tt.png` (`doc/runs/model_tt.md`), and the VCO's tuning curves are
`doc/plots/vco_tuning.png` (`doc/runs/vco_sweep_tt.md`). `doc/design_review.rst` names the test or run that
covers each review finding.

Each block's shortest bench is run at the corner crossings (ss_cold, ff_hot_low, ss_bcs, ff_wcs) with the bias
block's own currents by `make crossings`, outside CI. Its record, `doc/runs/crossings.md`, is the one to read
first; it holds the block benches of the run of commit f0aea22, and the benches of the whole chip at the crossings
are still to be run (`crossings-record` on the pending list). The older per-block records
`doc/runs/crossings_<block>.md` are kept as history, and every miss is on `signoff/pending` with its note.

## 4. What the project needs

- `signoff`, the project's sign-off command, installed on this kind of machine. It judges every row of the
  specification (`signoff/baztailpll.limits.toml`, locked) on the project's benches at the corners tt, ss and ff.
  Its last line is the verdict, and **only SIGNOFF PASS is signed off**. SIGNOFF OPEN means that every miss is on
  `signoff/pending`.
- ngspice 45 with OSDI (the kit's PSP models) and the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`).
- Icarus Verilog and Yosys for the logic. Python 3 with NumPy, SciPy, Matplotlib, pytest and cocotb, which
  `.ci/run` installs. GNU make.
- Magic, and a Python with KLayout's module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`), for quadgen's
  layout.
- OpenROAD with OpenSTA and OpenROAD-flow-scripts with its ihp-sg13g2 platform (`$FLOW_HOME`, default
  `/opt/orfs/flow`), for the flow of `pll_ctrl`.

## 5. Commands

On a fresh clone:

    make loop      # the closed loop on transistors at tt, tail filter in (CORNER=, TAIL=filter|fallback)
    make test      # pytest on every measurement the benches make (tests/, cases in tests/cases/)

`make loop` runs `benches/loop.py`. The band is placed on the VCO alone and checked on `pll_top`, and the landing
band's f(VTUNE) is measured on `pll_top` as one staircase. The settling run then steps the phase by 1 ns, with
transistor bias, PFD, pump and filter, the VCO and dividers as a fitted phase accumulator, and `pll_ctrl` from
reset by ngspice's d_cosim with Icarus. The filter starts at VMID, where VFORCE holds it, and `pll_ctrl` is built
for this run with a BIAS wait of 16 reference cycles in place of 125, because the bias block starts at its DC
point. The run stops once the edge error has held within 20 ps for a microsecond with the lock flag up, or 4 µs
after the pump is enabled, and `lock_err` is the largest error of its last microsecond. Last come ten reference
cycles on transistors alone. `make loop FULL=1`
runs the whole-transistor settling run instead (`doc/runs/loop_full_tt.md` has its time).

`make div2-layout` draws quadgen with Magic from `layout/quadgen.tcl` (the kit's device generators placed and
wired by coordinates), adds the EXTBlock layer that Magic leaves out of the GDS (`layout/finish_gds.py`), and
extracts it with `signoff extract`. Every bench that holds quadgen then simulates the extraction, and
`signoff/quadgen.toml` signs the drawn block off alone (drc, lvs, pex and bench `div2`).

`make isf CORNER=ss` takes the VCO's ISFs of the tail node, the cross-coupled pair and the tank from charge
kicks and from the tail-capacitor formulas in both tail modes, prints α and each source's phase noise, and plots
them (`doc/plots/isf_<corner>.png`). `make model` runs the loop model and then the noise bench, which takes every
source to the quadrature outputs and plots the phase noise by source (`doc/plots/pn_sources_<corner>.png`).
`make pnr` takes `pll_ctrl` through the kit's stock OpenROAD flow and times it at slow and fast
(`doc/runs/flow.md`). `make datasheet VALUES=... RUN=...` writes the results tables of `doc/datasheet.md` from a
sign-off run's values files.

Other targets, each with `CORNER=`: `make vco`, `vco-sweep`, `vco-drift`, `vco-checks`, `pump`, `cp_offset`,
`vforce`, `pfd`, `divider`, `tspc`, `quad`, `top_op`, `noise`, `spur`, `model` (`SWEEP=1` for the corner
crossings), `logic`, `behav` (the behavioural loop, a design aid) and `signoff`. CORNER takes tt, ss, ff or a
crossing (ss_cold, ff_hot_low, ss_bcs, ff_wcs), and SIGNOFF_VDD and SIGNOFF_TEMP move its supply and temperature
as signoff's `at` points do; each bench measures its own drive, landing and tank amplitude there.
`make crossings` runs each block's shortest bench at the four crossings and writes `doc/runs/crossings.md`
(`ONLY=`, `POINTS=`, `JOBS=` and `DRY=1`, which prints the plan and its estimated cost).

CI (`.ci/run`) installs what it uses, runs `make test` and `make div2-layout`, then `signoff run` on
`signoff/baztailpll.toml` with `signoff/quadgen.toml` beside it, prints `signoff/pending`, and prints its wall
time and core-minutes.

## 6. Benches

The benches of `signoff/baztailpll.toml` are listed below with the core-minutes that each printed in the CI run
of 2026-12-25 08:38 UTC (`doc/runs/ci_2026-12-25_0838.md`, commit f05d3ac), in which every bench and corner ran
side by side on 8 cores. Each bench runs one ngspice a run folder, one thread a run. The budgets are the
architecture's, a corner.

| bench | what it runs | core-min tt / ss / ff | budget (core-min a corner) |
|---|---|---|---|
| `vco` | vco + coil + two cmlbuf loads, 48 runs from a preset amplitude and 4 from rest | 20.1 / 19.8 / 21.5 | 10 |
| `loop_filter` | band check and staircase on pll_top, settling run with pll_ctrl, ten cycles; N = 31 | 48.2 / 52.5 / 56.4 | 12 |
| `loop_fallback` | as loop_filter, tail capacitor out, N = 30 | 52.1 / 57.4 / 56.0 | 12 |
| `quad` | cmlbuf a + quadgen from the tank's drive measured at the point: 20 mismatch samples at ss, and nominal runs at -40 and 105 C with 1.14 and 1.26 V at ss and ff | 64.3 for the samples, 29.6 for the eight points | 12 in all |
| `model` | block figures, loop model, lock time with the RTL | 12.1 / 11.5 / 12.2 | 8 |
| `noise` | ISF kicks and .noise of the VCO in both modes, .noise of the other blocks, the noise model | 31.4 / 31.0 / 30.5 | 25 |
| `spur` | Kvco on the VCO alone, pump offset, pfd + cp + lf in lock with the VCO | 6.3 / 5.8 / 7.3 | 2 |
| `flow` | the kit's OpenROAD flow on pll_ctrl, OpenSTA at slow and fast, once | 6.9 | 10 |
| `logic` | cocotb bench of pll_ctrl on Icarus, once | not printed (1.1 in the run of 2026-12-24 03:35 UTC) | 2 |

That run took 110 minutes of wall time and 727.9 core-minutes, over the 400 core-minutes and 70 minutes of the
ceiling (`ci-budget` on the pending list). The cuts, each measured under equal load, are listed in
`doc/notes/ci-01-cost-cuts.md`. The loop benches are most of the cost. Their settling runs and ten cycles are fixed
by their rows, and they start last because signoff takes the rows in the locked file's order, so their settling runs
set the wall time. On a 2-core machine the run would take far over the landing's 120 minutes.

## 7. Folders

| folder | contents |
|---|---|
| `spice/` | the blocks and `pll_top.sp` |
| `layout/` | quadgen's Magic script, the GDS finishing and plot script, and a per-net capacitance report |
| `rtl/`, `tb/` | pll_ctrl and its cocotb bench, with the d_cosim wrapper in `tb/cosim/` |
| `benches/` | bench scripts (`spicerun.py` runs decks, `measure.py` measures waveforms) |
| `model/` | block figures, loop model, lock model, loop-filter sizing and the phase-noise model |
| `isf/` | the VCO's ISFs from charge kicks and from the tail-capacitor formulas, and each source's phase noise |
| `flow/` | the OpenROAD flow of `pll_ctrl`: its script, settings and SDC |
| `behav/` | the behavioural loop |
| `signoff/` | configuration, locked limits and the pending list |
| `tests/` | pytest, its cases (`tests/cases/`) and planted faults (`tests/faults/`) |
| `doc/` | the datasheet (`datasheet.md` and its generator), the design review table (`design_review.rst`), run records (`runs/`), design-failure notes (`notes/`) and plots (`plots/`) |
