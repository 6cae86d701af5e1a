# baztailpll datasheet

Integer-N LC charge-pump clock PLL with a switchable VCO tail filter, IHP SG13G2

## 1. Description

baztailpll generates the quadrature clocks of the PHY of a wide stacked-memory interface. It locks an LC VCO to a
125 MHz reference with a divide ratio of 30 or 31, so the VCO runs at 3.75 or 3.875 GHz, and a CML divide-by-two
turns the VCO output into four quadrature clocks at 1.875 or 1.9375 GHz. The IP runs from one 1.2 V supply.

The VCO is an NMOS cross-coupled pair on a tail current mirror. A cap_cmim capacitor (CT) across the tail source
filters the tail node. CT is sized in the large-capacitor regime of the tail ISF analysis ("Effect of Tail
Capacitor on Phase Noise in LC Cross-connected Oscillators: An Analytical Investigation", section 2), where
α = 1 − exp(−T0/τ) ≤ 0.2, so tail noise near the second harmonic is not down-converted into the tank. The
register bit TAIL_EN switches CT out. Both modes, tail filter in and fallback, lock and are measured.

The IP is delivered as two parts. The analog part `pll_top` (`spice/pll_top.sp`) wires ten hand-written SPICE
blocks on the kit's devices, and quadgen, the quadrature divider, is drawn (`layout/quadgen.tcl`). The control
logic `pll_ctrl` (`rtl/`) is synthesisable SystemVerilog clocked by the reference. It holds the register file,
the start-up sequencer with band search, the frequency counter and the lock detector.

The main parameters are listed below. They are the specification's, and section 7 gives the measured figures.

| parameter | value |
|---|---|
| process | IHP SG13G2, 1.2 V core devices |
| supply | 1.2 V ± 5 % |
| temperature | −40 to 105 °C |
| reference | 125 MHz |
| divide ratio N | 30 or 31 (DIV accepts 16 to 31) |
| VCO | 3.75 or 3.875 GHz, tuning range 3.72 to 3.91 GHz or wider, 8 bands |
| outputs | four quadrature clocks at 1.875 or 1.9375 GHz, CMOS levels, 20 fF load each |
| loop bandwidth (open-loop unity-gain frequency), phase margin | 1.0 to 2.0 MHz, 55° or more |
| lock time | 20 µs or less from reset release, band search included |
| power | 50 mW or less at the typical corner |

## 2. Block diagram

The analog blocks and the logic are connected as drawn below.

```
 REF 125M ──►┌─────┐ UP/UPB ┌──────┐ VCP ┌────┐ VTUNE ┌──────────────────────────┐ OUTP/N ┌──────────┐   IP IN
             │ pfd │───────►│  cp  │────►│ lf │──────►│ vco + coil (pi, Q = 10)   │─┬─ac──►│ cmlbuf q │─►quadgen─► QP QN
        FB ┌►│     │ DN/DNB │      │     └────┘       │ tail Mt ║ CT + Msw (CT in │ │      └──────────┘ (÷2, 4 × CML→CMOS,
           │ └─────┘        └──────┘                  │ when TAIL_EN = 1)         │ │                     20 fF each)
           │        VFORCE → VMID, VWIN ▲ replica      │ bank B2..B0, varactor     │ │      ┌──────────┐
           │                                          └──────────────────────────┘ └─ac──►│ cmlbuf d │─►div23_cml─►3 × div23_tspc
           └──────────────── FB (÷N, N = 16 + P[3:0]) ◄─── FBC (last cell's MODOUT, 2 inverters) ─┴──────────┘
   bias: IREF_CP = V/R (rppd matched to R1), IREF_VCO (constant gm), VBN_CML (CML replica), VMID = vdd/2
   pll_ctrl (rtl/, clocked by REF): counts FBC, searches the band, drives B, P, ICP, CP_EN, VFORCE, TAIL_EN; LOCKED
```

The blocks are listed in the table below.

| block | file | function |
|---|---|---|
| bias | `spice/bias.sp` | pump reference current, VCO tail reference, CML tail bias, VMID |
| pfd | `spice/pfd.sp` | tri-state phase-frequency detector with a delayed reset |
| cp | `spice/cp.sp` | current-steering charge pump with replica, VFORCE hold amplifier and VWIN window comparator |
| lf | `spice/lf.sp` | passive third-order loop filter (rppd, cap_cmim) |
| vco, coil | `spice/vco.sp`, `spice/coil.sp` | NMOS cross-coupled LC VCO, 3-bit capacitor bank, MOS varactor, tail filter CT with switch Msw; the coil is a pi model with a Q of 10 |
| cmlbuf | `spice/cmlbuf.sp` | AC-coupled CML buffer, one for quadgen and one for the divider |
| div23_cml, div23_tspc | `spice/div23_cml.sp`, `spice/div23_tspc.sp` | divider of four 2/3 cells, the first in CML and three in TSPC |
| quadgen | `spice/quadgen.sp`, `layout/quadgen.tcl` | CML master-slave divide-by-two, a CML preamplifier a latch and four AC-coupled self-biased output inverters, drawn |
| pll_ctrl | `rtl/` | registers, sequencer and band search, frequency counter, lock detector |

## 3. Pins

### 3.1 Analog part

The ports of `pll_top` are listed below in the order of the subcircuit. The control inputs are CMOS levels from
`pll_ctrl`. VCP, VTUNE, OUTP, OUTN and FB are brought out for the testbenches. Nothing must be connected to VCP or
VTUNE in the PHY, because any load there becomes part of the loop filter.

| port | direction | function |
|---|---|---|
| REF | in | reference clock, 125 MHz |
| VDD, VSS | supply | 1.2 V supply and ground |
| B0, B1, B2 | in | VCO band code, from `band[2:0]`; each bit switches 2^k unit capacitors onto the tank, so a higher code is a lower frequency |
| TAIL_EN | in | 1: tail filter CT in, 0: fallback |
| ICP0, ICP1 | in | pump current code, from `icp[1:0]` |
| CP_EN | in | pump enabled |
| VFORCE | in | pump amplifier holds VCP at VMID |
| P0 to P3 | in | divider code, N = 16 + P |
| FB | out | divider output to the PFD, a pulse of 0.26 to 0.5 ns |
| FBC | out | count clock of the logic, the last divider cell's MODOUT through two inverters, high about 2 ns |
| VCP | analog | pump output and loop filter input |
| VTUNE | analog | varactor tuning voltage, loop filter output |
| VWIN | out | high while VCP is outside 0.25 V to vdd − 0.25 V |
| OUTP, OUTN | analog | VCO tank |
| IP, IN, QP, QN | out | quadrature clocks, CMOS levels, 20 fF load each; IP and IN are complementary, as are QP and QN, and I and Q are a quarter period apart |

### 3.2 Control logic

The ports of `pll_ctrl` are listed below. Every output to the analog part comes straight from a flop.

| port | direction | width | function |
|---|---|---|---|
| `ref_clk` | in | 1 | REF, clocks all logic except the frequency counter |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `fbc` | in | 1 | FBC from `pll_top`, clocks the frequency counter |
| `fb` | in | 1 | not used, because FB is too narrow to clock logic at ss |
| `vwin` | in | 1 | VWIN from `pll_top` |
| `amp_hi` | in | 1 | high while the VCO's amplitude is above a replica of the pair's Vth; tied low, because `pll_top` has no amplitude detector |
| `we`, `addr`, `wdata` | in | 1, 3, 8 | synchronous register write port |
| `rdata` | out | 8 | read data of `addr`, combinational |
| `p` | out | 4 | divider code to P3..P0 |
| `band` | out | 3 | band code to B2..B0 |
| `icp` | out | 2 | pump current code to ICP1..ICP0 (75, 150, 225, 300 µA) |
| `amp` | out | 3 | VCO reference current trim, a higher code is more current; drives nothing in `pll_top` |
| `tail_en` | out | 1 | to TAIL_EN |
| `cp_en` | out | 1 | to CP_EN |
| `vforce` | out | 1 | to VFORCE |
| `locked`, `lol`, `cal_fail` | out | 1 each | copies of the STATUS flags |

No netlist joins the two parts. In the loop benches ngspice's d_cosim runs `pll_ctrl` in Icarus beside `pll_top`
(`tb/cosim/`), with the connections of the table above, `amp_hi` held low and `amp` left open. The pins that face
the PHY are REF, `rst_n`, the register port, the three flags, the four quadrature outputs and the supply.

## 4. Registers

The register map is given below. Writes take effect on the next REF edge. Writes in the first two REF cycles
after reset release are lost, because the REF-side reset is still held there.

| addr | name | bits | reset | access | function |
|---|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 auto_band, 2 tail_en, 3 relock | 0x0F | rw | a change of tail_en re-enters SEARCH |
| 1 | DIV | 4:0 N | 31 | rw | 16 to 31 is taken and re-enters SEARCH, any other value is refused and sets err |
| 2 | BAND | 2:0 | 0 | rw | a write sets the manual band and re-enters SEARCH, a read gives the band in use |
| 3 | ICP | 1:0 | 1 | rw | pump current code |
| 4 | STATUS | 0 locked, 1 lol, 2 cal_fail, 3 fb_alive, 4 err, 7:5 state | | r, w1c | writing 1 to bit 1 or 4 clears lol or err |
| 5 | COUNT_LO | 7:0 | 0 | r | last FBC count of the band search, over 256 REF cycles, so 256 on target |
| 6 | COUNT_HI | 0 | 0 | r | bit 8 of the count |
| 7 | AMP | 2:0 code, 3 auto_amp | 0x0C | rw | a read gives the code in use, a written code is used at once when bit 3 is 0, and a write with bit 3 set re-enters SEARCH; `amp` drives nothing in `pll_top` |

## 5. Operation

### 5.1 Start-up

From reset the IP comes up with its preset codes (N = 31, tail filter in, pump code 1) and needs no register
write. The sequencer passes through the states below. The outputs vforce and cp_en follow the state one REF cycle
later, and clearing enable returns to RESET from any state.

| state | code | vforce | cp_en | leaves when |
|---|---|---|---|---|
| RESET | 0 | 1 | 0 | to BIAS while enable = 1 |
| BIAS | 1 | 1 | 0 | to SEARCH after 125 cycles |
| SEARCH | 2 | 1 | 0 | to ACQUIRE with the chosen band and amplitude code, or to PARK with cal_fail if the best count is more than 3 from target |
| ACQUIRE | 3 | 0 | 1 | to LOCKED once lock is qualified, to RETRY on the first VWIN high, or to PARK with cal_fail on a second VWIN high or after 1250 cycles (10 µs) |
| LOCKED | 4 | 0 | 1 | on a slip or VWIN high, lol is set and the state goes to SEARCH if relock = 1, else to PARK |
| RETRY | 5 | 1 | 0 | to ACQUIRE after 125 cycles, with the band stepped once |
| PARK | 6 | 1 | 0 | to SEARCH on a write to DIV or BAND, a change of tail_en or a write of AMP with auto_amp set, to RESET when enable is cleared |

While vforce is high the pump amplifier holds the filter at VMID, so the band search counts the VCO at mid-range
and the loop closes from there.

### 5.2 Band search

The search is a 3-bit successive approximation on BAND that starts at code 100. Each trial settles for 32 REF
cycles and then counts FBC edges over 256 REF cycles, so the target count is 256 and one count is N × 125 MHz /
256, about 15 MHz at the VCO. A count above 256 keeps the trial bit (more capacitance), and any other count clears
it. Code 000 is counted as a fourth trial when the three trials leave it uncounted. The band whose count is
nearest 256 is chosen, the earlier trial winning a tie, and a best count more than 3 from 256 (about 45 MHz at the
VCO) ends the search in cal_fail. Three trials take 864 cycles (6.9 µs) and four take 1152 (9.2 µs). COUNT_LO and
COUNT_HI read back the last count, 256 on target. If VWIN goes high during ACQUIRE, the band is stepped once and
acquisition starts again after a 125-cycle precharge. The step is toward lower frequency when the chosen band
counted 256 or more and toward higher frequency otherwise, because VWIN does not tell which rail VCP reached. A
second VWIN miss ends in cal_fail. With auto_band = 0 the written band is used without a search.

Once the band is chosen, SEARCH with auto_amp = 1 (the reset value) runs a 3-bit search on `amp` against
`amp_hi`, which adds 150 cycles (1.2 µs). With `amp_hi` tied low the search ends on code 7, and `amp` drives
nothing in `pll_top`, whose VCO runs on the bias block's IREF_VCO.

### 5.3 Lock and loss of lock

In ACQUIRE and LOCKED the FBC count must advance by exactly one every REF cycle. Any other step is a slip. VWIN
counts as high only after 16 consecutive REF cycles. Lock is flagged after eight consecutive windows of 32 REF
cycles with neither a slip nor VWIN high, so a loop parked at a rail is never reported locked. In LOCKED a slip or
VWIN high is a loss of lock. lol stays set until it is cleared by a write, and the loop searches again if relock
is set or parks otherwise. A loop parked with cal_fail has its filter held at VMID and never reports lock.

### 5.4 Tail filter and fallback

With tail_en = 1 (the reset value) the switch Msw connects CT, 75 pF at tt, across the tail source. With
tail_en = 0 Msw is off and only its junction, about 0.45 pF at tt, stays on the tail. The VCO bench measured
α = 0.143, 0.123 and 0.168 in filter mode at tt, ss and ff, and α = 1 in fallback (schematic,
`doc/runs/vco_tt.md`, `vco_ss.md`, `vco_ff.md`, runs of 2026-12-22 02:29 to 02:39 UTC). The tail mirror sets
2.2 mA + 75 µA × BAND from a 100 µA reference in both modes. A change of tail_en re-enters SEARCH, because the
two modes tune differently.

### 5.5 Register writes in operation

A write to DIV with a value from 16 to 31, a write to BAND, a change of tail_en or a write of AMP with auto_amp set
re-enters SEARCH and relocks with the new setting. Writes in RESET and BIAS restart nothing, since the search that
follows uses the new value. A DIV value outside 16 to 31 is refused, sets err and leaves lock in place. ICP changes
the pump current at the next REF edge without a search. The results in section 7 were measured at N = 30 and 31 with
pump code 1 only.

## 6. Operating conditions

The rows are judged at the three corners below, which hold the specification's extremes of process, supply,
temperature and passives. A row that names fewer corners is judged at those alone.

| corner | process | supply | temperature | resistors, capacitors, bipolars |
|---|---|---|---|---|
| tt | typical | 1.2 V | 25 °C | typical |
| ss | slow | 1.14 V | 105 °C | worst case (wcs) |
| ff | fast | 1.26 V | −40 °C | best case (bcs) |

Each block's shortest bench was also run once at the crossings that these corners leave out (slow and cold, fast
and hot at low supply, passives against transistors). Several blocks miss their design targets there, among
them the VCO amplitude in fallback at ff_hot_low, the bias currents, the divider at ss_cold and the pump's static
offset. Each miss is listed in `signoff/pending` with its record (`doc/runs/crossings_<block>.md`) and note, as
not mended or not run again.

## 7. Results

Every figure of the two results tables below comes from the sign-off run that its table names, judged against
the specification's limits (`signoff/baztailpll.limits.toml`, `signoff/quadgen.limits.toml`). The figures of
earlier runs are kept in `doc/runs/`, one record a run. The netlist column says what each figure is made from,
in the terms below.

| netlist | made from |
|---|---|
| schematic | the SPICE blocks with estimated wire loads, on the kit's device models |
| quadgen extracted | quadgen's extracted layout (capacitance only) in place of its schematic |
| model | the phase-domain loop model (`model/`), fed by block figures that the bench measures on the schematics at the same corner |
| model estimate | random jitter and phase noise estimated from the ISF and .noise of the schematics, because ngspice has no periodic noise analysis and its devices are silent in transient |
| RTL in Icarus | the logic's self-checking bench and reset test |
| routed pll_ctrl | the kit's OpenROAD flow on the logic |

The loop benches run N = 31 in filter mode and N = 30 in fallback. Their locked, lock_err and step_err figures come
from the settling run, in which the bias, PFD, pump and filter are transistors, `pll_ctrl` runs by d_cosim, and the
VCO and dividers are a phase accumulator fitted on `pll_top` at that corner. The whole-transistor settling run at tt
(filter mode, N = 31, commit a49be4a, `doc/runs/loop_full_tt.md` section 3) settles with FB 44.9 ps late and fails
lock_err at 45.22 ps against 25 ps (pending full-run-static-offset), so lock_tt_filter and lock_err_filter are not
met on the whole chip at tt. It has not been made again since the bias block, the pump's DNB trim and div23_cml
changed, and fallback has not been run on whole transistors. count_err and correction come from ten reference cycles
on transistors alone, and power from `pll_top` in lock. The model row bw is the loop bandwidth (open-loop unity-gain
frequency), as `signoff/baztailpll.limits.toml` defines it, and not the closed-loop −3 dB bandwidth, which is
higher. pm is the phase margin at that frequency. Both are the worst of N = 30 and 31 and of both ends of the tuning
range that the chosen band can settle at. quad_err, duty_min and duty_max are the worst of 20 fixed-seed mismatch
samples at ss, with quadgen's cmlbuf driving the extracted quadgen and VBN from a bench unit tail at 100 µA. With
the bias block's own VBN_CML in the deck, as `pll_top` wires it, quad_err is 2.1305 deg in sample 1 of 20 and is not
met (`doc/runs/quad_extracted_ss_bias_vbn.md`, pending quad-err-bias-vbn). The logic runs once, with no process
corner, and its rows are listed under tt.

The worst figure at a corner is the one with the least margin over every run and mismatch sample at that corner. The
margin is its distance inside the limit in per cent of the limit, and for a window row in per cent of the nearer
bound. It is negative outside the limit and is given for the corner where it is least. dB and dBc rows take their
margin in dB. Limits of 0 and rows without a unit (counts and flags) take it in the row's unit and are never marked.
A met row within 5 % of its limit (0.21 dB for a dB row, 5 % in power) is marked "within 5 %" in the status column.
A row that is not met is set in bold. A row that the run meets and a deck outside it does not is set in bold as
well, and its status gives that deck's miss from `signoff/pending` first and the run's figure after it. A row with
no figure in the run reads "not in this run", and a pending row carries the first words of its reason from
`signoff/pending`.

<!-- begin generated part baztailpll: written by `make datasheet` (doc/datasheet.py) from build/signoff/baztailpll/spec/values.csv, run CI on a clean clone, 2026-12-25 08:38 UTC, commit f05d3ac; edit the generator, not this part -->

The table below gives the worst figure of every row of baztailpll at each corner, from `signoff run` (CI on a clean
clone, 2026-12-25 08:38 UTC, commit f05d3ac, which ended SIGNOFF PASS, values file
`build/signoff/baztailpll/spec/values.csv`). Of its 45 rows, 41 are met, 1 not met, 3 met in this run and not met in
a deck outside it, as their status says and 0 not in this run. 5 lines are marked within 5 % of their limit.

| row | unit | limit | tt | ss | ff | margin at the worst corner | netlist | status |
|---|---|---|---|---|---|---|---|---|
| vco_fmin_filter / _fallback | GHz | ≤ 3.72 | 3.511 / 3.531 | 3.473 / 3.488 | 3.546 / 3.571 | +4.7 % (ff) / +4.0 % (ff) | schematic | met, within 5 % |
| vco_fmax_filter / _fallback | GHz | ≥ 3.91 | 4.136 / 4.126 | 4.083 / 4.075 | 4.181 / 4.167 | +4.4 % (ss) / +4.2 % (ss) | schematic | met, within 5 % |
| vco_overlap_filter / _fallback | % | ≥ 20 | 428 / 430.1 | 319.3 / 324.1 | 574.5 / 561.7 | +1497 % (ss) / +1520 % (ss) | schematic | met |
| bw_filter / _fallback | MHz | 1.0 to 2.0 | 1.712 / 1.123 | 1.083 / 1.071 | 1.876 / 1.749 | +6.2 % (ff) / +7.1 % (ss) | model | met |
| pm_filter / _fallback | deg | ≥ 55 | 61.66 / 62.28 | 62.11 / 62.8 | 60.95 / 60.82 | +10.8 % (ff) / +10.6 % (ff) | model | met |
| rj_filter / _fallback | ps rms | ≤ 1.5 / ≤ 2.0 | 0.5372 / 0.5182 | 0.7492 / 0.7345 | 0.3931 / 0.3821 | +50.1 % (ss) / +63.3 % (ss) | model estimate | met |
| lock_filter / _fallback | µs | ≤ 20 | 11.21 / 11.21 | 13.72 / 11.21 | 11.21 / 11.21 | +31.4 % (ss) / +43.9 % (tt) | model | met |
| **pn_gain** | dB | ≥ 3 | **-3.536** | **-2.774** | **-2.468** | -6.54 dB (tt) | model estimate | not met (pending: -3.54 dB at tt, -2.77 at ss, -2.47 at ff ...), stretch row, gates nothing |
| ref_spur | dBc | ≤ -40 | -82.65 | -87.56 | -81.2 | +41.20 dB (ff) | schematic | met |
| **quad_err** | deg | ≤ 2.0 at ss |  | 1.47 |  | +26.5 % (ss) | schematic | not met with the bias block's VBN_CML: 2.1305 deg at ss against 2 deg, in sample 1 of 20 (pending quad-err-bias-vbn); 1.47 deg at ss with a bench unit tail at 100 µA in this run |
| duty_min | % | ≥ 48 at ss |  | 48.74 |  | +1.5 % (ss) | schematic | met, within 5 % |
| duty_max | % | ≤ 52 at ss |  | 49.12 |  | +5.5 % (ss) | schematic | met |
| quad_err_pvt | deg | ≤ 2.0 at ss, ff |  | 0.055 | 0.0377 | +97.2 % (ss) | schematic | met |
| duty_min_pvt | % | ≥ 48 at ss, ff |  | 48.89 | 49.14 | +1.9 % (ss) | schematic | met, within 5 % |
| duty_max_pvt | % | ≤ 52 at ss, ff |  | 49.37 | 49.43 | +4.9 % (ff) | schematic | met, within 5 % |
| **lock_tt_filter / _fallback** | ps | ≤ 25 at tt | 19.1 / 16.97 |  |  | +23.6 % (tt) / +32.1 % (tt) | schematic | not met in the whole-transistor settling run at tt of commit a49be4a, filter mode, N = 31: lock_err 45.22 ps against 25 ps (pending full-run-static-offset); 19.1 ps at tt with the VCO and dividers as a phase accumulator in this run / met |
| locked_filter / _fallback |  | ≥ 1 | 1 / 1 | 1 / 1 | 1 / 1 | +0 (tt) / +0 (tt) | schematic | met |
| **lock_err_filter / _fallback** | ps | ≤ 25 | 19.1 / 16.97 | 17.5 / 19.62 | 18.01 / 15.35 | +23.6 % (tt) / +21.5 % (ss) | schematic | not met in the whole-transistor settling run at tt of commit a49be4a, filter mode, N = 31: lock_err 45.22 ps against 25 ps (pending full-run-static-offset); 19.1 ps at tt with the VCO and dividers as a phase accumulator in this run / met |
| step_err_filter / _fallback | % | ≤ 20 | 7.03 / 5.71 | 5.52 / 10.64 | 5.42 / 5.83 | +64.8 % (tt) / +46.8 % (ss) | schematic | met |
| count_err_filter / _fallback |  | 0 | 0 / 0 | 0 / 0 | 0 / 0 | +0 (tt) / +0 (tt) | schematic | met |
| correction_filter / _fallback | mV | ≥ 0.5 | 1.169 / 3.659 | 4.712 / 5.999 | 5.568 / 6.528 | +134 % (tt) / +632 % (tt) | schematic | met |
| power_filter / _fallback | mW | ≤ 50 at tt | 22.32 / 22.44 |  |  | +55.4 % (tt) / +55.1 % (tt) | schematic | met |
| logic_failures |  | ≤ 0 at tt | 0 |  |  | +0 (tt) | RTL in Icarus | met |
| logic_calfail |  | ≥ 1 at tt | 1 |  |  | +0 (tt) | RTL in Icarus | met |
| logic_reset_x |  | ≤ 0 at tt | 0 |  |  | +0 (tt) | RTL in Icarus | met |
| flow_route |  | ≤ 0 at tt | 0 |  |  | +0 (tt) | routed pll_ctrl | met |
| flow_setup_slow | ns | ≥ 0 at tt | 1.448 |  |  | +1.45 ns (tt) | routed pll_ctrl | met |
| flow_hold_slow | ns | ≥ 0 at tt | 0.2234 |  |  | +0.223 ns (tt) | routed pll_ctrl | met |
| flow_setup_fast | ns | ≥ 0 at tt | 2.882 |  |  | +2.88 ns (tt) | routed pll_ctrl | met |
| flow_hold_fast | ns | ≥ 0 at tt | 0.0656 |  |  | +0.0656 ns (tt) | routed pll_ctrl | met |
| flow_pulse_width |  | ≤ 0 at tt | 0 |  |  | +0 (tt) | routed pll_ctrl | met |

<!-- end generated part baztailpll -->

quadgen is also signed off alone by `signoff/quadgen.toml`, with drc, lvs and the one row below, on its
extracted layout without mismatch. Its table is written in the same way from that configuration's values file.

<!-- begin generated part quadgen: written by `make datasheet` (doc/datasheet.py) from build/signoff/quadgen/spec/values.csv, run CI on a clean clone, 2026-12-25 08:38 UTC, commit f05d3ac; edit the generator, not this part -->

The table below gives the worst figure of every row of quadgen at each corner, from `signoff run` (CI on a clean
clone, 2026-12-25 08:38 UTC, commit f05d3ac, which ended SIGNOFF PASS, values file
`build/signoff/quadgen/spec/values.csv`). Its one row is met. No line is within 5 % of its limit.

| row | unit | limit | tt | ss | ff | margin at the worst corner | netlist | status |
|---|---|---|---|---|---|---|---|---|
| div2_quad_err | deg | ≤ 2 | 0.1284 | 0.1514 | 0.0919 | +92.4 % (ss) | extracted | met |

<!-- end generated part quadgen -->

## 8. Plots

### 8.1 VCO tuning curves

The tuning curves of the eight bands in both modes are shown below, at tt (typical process and passives,
1.2 V, 25 °C). They are schematic figures of the vco bench's seven-point sweep, run on 2026-12-22 at 02:01 UTC
(`doc/runs/vco_sweep_tt.md`) by the command below.

    CORNER=tt BENCH_WORKERS=2 python3 benches/vco.py --run sweep --plot doc/plots/vco_tuning.png

![VCO tuning curves at tt](plots/vco_tuning.png)

### 8.2 Lock transient on transistors

The settling run of the loop bench in filter mode (N = 31) is shown below, at tt (typical process and passives,
1.2 V, 25 °C). It is a schematic run with the VCO and dividers as a fitted phase accumulator, made at commit
4c4b629 on 2026-12-22 from 16:59 UTC (`doc/runs/loop_tt.md`, section 4) by the command below. That run predates
the resized quadgen, which takes no part in the settling run.

    CORNER=tt BENCH_WORKERS=3 python3 benches/loop.py --tail filter --n 31 --plot doc/plots/lock_tt_filter.png

![lock transient at tt, filter mode](plots/lock_tt_filter.png)

### 8.3 Lock from reset in the model

The lock from reset release with band search is shown below in both modes, at tt (typical process and passives,
1.2 V, 25 °C). It is a model figure of `model/lock.py` with `pll_ctrl` in Icarus, on block figures that the
model bench measured on the schematics at tt. It was made at commit 206f0aa on 2026-12-22 from 06:32 UTC
(`doc/runs/model_tt.md`) by the command below.

    CORNER=tt BENCH_WORKERS=1 python3 benches/model_bench.py --json doc/runs/model_blocks_tt.json \
        --bode doc/plots/model_bode_tt.png --lock-plot doc/plots/model_lock_tt.png

![model lock from reset at tt](plots/model_lock_tt.png)

### 8.4 Phase noise by source

The phase noise at the quadrature outputs on the 3.875 GHz channel (N = 31) is shown below by source in filter
mode, with the total of each mode, at ss (slow process, worst-case passives, 1.14 V, 105 °C), the worst corner of
both rj rows. It is a model estimate from simulated sensitivities and device noise: the VCO's sources come from
the ISF kicks and `.noise` at 32 bias points of the cycle, the other blocks' from `.noise` at their switching
points, read through the band of the stage each drives (note noise-03) and taken through the loop model. It was
made on 2026-12-24 from 00:59 UTC with the bench as committed in e0d7480 (`doc/runs/noise_ss.md`) by the command
below. The figures at tt and ff are in `doc/runs/noise_tt.md` and
`noise_ff.md`, with their plots beside this one.

    CORNER=ss BENCH_WORKERS=2 python3 benches/noise.py --plot doc/plots/pn_sources_ss.png

![phase noise by source at ss](plots/pn_sources_ss.png)

### 8.5 quadgen layout

The drawn quadgen is shown below. It measures 123.1 × 123.0 µm. The plot is drawn from the GDS of commit
0fd7ada by `layout/finish_gds.py --plot` (`doc/runs/quadgen_layout.md`).

![quadgen layout](plots/quadgen_layout.png)
