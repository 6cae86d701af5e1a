# pll_ctrl

## 1. Design

pll_ctrl is the control logic of baztailpll. It is synthesisable SystemVerilog, clocked by REF at 125 MHz, and
is made of four blocks: the register file `regs`, the sequencer and band search `seq`, the frequency counter
`fcount` and the lock detector `lockdet`. Constants and state codes are in `pll_ctrl_pkg`. Everything runs on
REF except the Gray counter in `fcount`, which is clocked by FBC. The asynchronous active-low reset clears every
flop at once, and its release is synchronised by two flops on REF and by two flops on FBC. VWIN, the pump's
window comparator, and AMP_HI, the VCO's amplitude comparator, are asynchronous to REF, and each passes two
flops on REF before it is used.

From reset the logic brings the loop up with its preset codes (N = 31, filter mode, pump code 1) and no
register write. It precharges the filter through VFORCE, picks the VCO band by counting FB cycles, trims the
VCO's reference current until its amplitude sits just below the pair's Vth, closes the loop and flags lock once
the loop has held for eight windows.

## 2. Ports

The ports are listed below. Outputs to the analog side come straight from flops.

| port | dir | width | function |
|---|---|---|---|
| `ref_clk` | in | 1 | REF, 125 MHz, clocks all logic but the counter |
| `rst_n` | in | 1 | asynchronous reset, active low |
| `fbc` | in | 1 | count clock: the last divider cell's MODOUT through two inverters, high about 2 ns |
| `fb` | in | 1 | not used (its 0.26-0.5 ns pulse is too narrow to clock logic at ss) |
| `vwin` | in | 1 | high while VCP is outside 0.25 V to vdd - 0.25 V |
| `amp_hi` | in | 1 | high while the VCO's amplitude is above a replica of the pair's Vth |
| `we`, `addr`, `wdata` | in | 1, 3, 8 | synchronous write port |
| `rdata` | out | 8 | read data of `addr`, combinational |
| `p` | out | 4 | divider code, N = 16 + p |
| `band` | out | 3 | VCO band, number of unit caps on (a higher code is a lower frequency) |
| `icp` | out | 2 | pump current code (75, 150, 225, 300 uA) |
| `amp` | out | 3 | VCO reference current trim, a higher code is more current |
| `tail_en` | out | 1 | tail filter in (1) or fallback (0) |
| `cp_en` | out | 1 | pump enabled |
| `vforce` | out | 1 | pump amplifier holds VCP at VMID |
| `locked`, `lol`, `cal_fail` | out | 1 each | copies of the STATUS flags |

## 3. Registers

The register map is given in the table below. Writes take effect on the next REF edge. Writes in the first two
REF cycles after reset release are lost, because the REF-side reset is still held there.

| addr | name | bits | reset | access | function |
|---|---|---|---|---|---|
| 0 | CTRL | 0 enable, 1 auto_band, 2 tail_en, 3 relock | 0x0F | rw | a change of tail_en re-enters SEARCH |
| 1 | DIV | 4:0 N | 31 | rw | 16 to 31 is taken and re-enters SEARCH, any other value is refused and sets err |
| 2 | BAND | 2:0 | 0 | rw | a write sets the manual band and re-enters SEARCH, a read gives the band in use |
| 3 | ICP | 1:0 | 1 | rw | pump current code |
| 4 | STATUS | 0 locked, 1 lol, 2 cal_fail, 3 fb_alive, 4 err, 7:5 state | | r, w1c | writing 1 to bit 1 or 4 clears lol or err |
| 5 | COUNT_LO | 7:0 | 0 | r | last FB count of the band search |
| 6 | COUNT_HI | 0 | 0 | r | bit 8 of the count |
| 7 | AMP | 2:0 code, 3 auto_amp | 0x0C | rw | a read gives the code in use, a written code is used at once when bit 3 is 0, and a write with bit 3 set re-enters SEARCH |

A write to DIV or BAND, a change of tail_en or a write of AMP with auto_amp set restarts nothing in RESET and
BIAS, since the search that follows uses the new value anyway. With auto_band = 0 the SEARCH state skips the
band search and keeps the written band. With auto_amp = 0 it skips the amplitude calibration, and the code
written to AMP drives `amp` from the write's own REF edge without leaving the present state.

## 4. Sequencer

The sequencer states are listed below with the pump controls that each drives.

| state | code | vforce | cp_en | leaves when |
|---|---|---|---|---|
| RESET | 0 | 1 | 0 | to BIAS while enable = 1 |
| BIAS | 1 | 1 | 0 | to SEARCH after 125 cycles |
| SEARCH | 2 | 1 | 0 | to ACQUIRE with the chosen band and amplitude code, or to PARK with cal_fail if the best count is more than 3 from target |
| ACQUIRE | 3 | 0 | 1 | to LOCKED once lock is qualified, to RETRY on the first VWIN high, or to PARK with cal_fail on a second VWIN high or after 1250 cycles (10 us) |
| LOCKED | 4 | 0 | 1 | on a slip or VWIN high, lol is set and the state goes to SEARCH if relock = 1, else to PARK |
| RETRY | 5 | 1 | 0 | to ACQUIRE after 125 cycles, with the band stepped once |
| PARK | 6 | 1 | 0 | to SEARCH on a write to DIV or BAND, a change of tail_en or a write of AMP with auto_amp set, to RESET when enable is cleared |

The BIAS wait is the parameter BiasCycles of pll_ctrl (125 by default). The loop bench's settling run builds it
with 16, because its bias block starts at its DC point. RETRY waits 125 cycles in every build.

Clearing enable returns to RESET from any state. cal_fail is cleared when SEARCH is entered again. The outputs
vforce and cp_en follow the state one REF cycle later.

## 5. Band search

The search is a 3-bit successive approximation on BAND that starts at 100. Each trial settles for 32 cycles with
VCP held at VMID and then counts FBC edges over W = 256 REF cycles, so the target count is 256 and one count is
N fref / W (about 15 MHz at the VCO). A count above 256 keeps the trial bit (more capacitance), any other count
clears it. The search keeps the best count seen so far. If the code left by the three trials has not been
counted (this is code 000 only), it is counted as a fourth trial. The band whose count is nearest 256 is chosen,
the earlier trial winning a tie, and a best count more than 3 from 256 ends the search in cal_fail. Three trials
take 864 cycles (6.9 us) and four take 1152 cycles (9.2 us).

## 6. Amplitude calibration

Once the band is chosen, SEARCH runs a 3-bit successive approximation on `amp` from the MSB while VFORCE still
holds VCP at VMID. Each trial sets its code, waits AMP_SETTLE = 48 REF cycles (the amplitude cell's settle time,
taken as 384 ns until that cell is characterised) and reads AMP_HI through its two synchroniser flops, so a
trial takes 50 cycles. A trial whose AMP_HI is 1 clears its bit. The result is the largest code with AMP_HI = 0,
and code 0 when even code 0 is above the replica. The calibration adds 150 cycles (1.2 us) to every SEARCH with
auto_amp = 1, the one with manual band included.

Through the band search `amp` keeps the code in use, which is 4 after reset and the last calibrated code after
that, so the bands are counted at the current the loop will run at and a relock puts no step on the tail. A
RETRY keeps the code, although the stepped band changes the tank's loss a little.

## 7. Band retry

When VWIN goes high in ACQUIRE, the band is stepped once and acquisition starts again after a 125-cycle precharge.
VWIN does not tell which rail VCP reached, so the step is toward lower frequency (code + 1) when the chosen band
counted COUNT_TARGET (256) or more, and toward higher frequency otherwise. A second VWIN miss ends in cal_fail.

## 8. Frequency count

FBC clocks a 9-bit Gray counter whose reset is released by two FBC edges, so the counter sits at zero, never
unknown, while FB is absent. The Gray code is taken into the REF domain by two flops on REF's rising edge and
converted to binary. In lock FBC rises about 14 VCO periods (3.3-3.5 ns) before REF, near REF's falling edge,
which is why nothing samples the count on the falling edge. fb_alive is set when the count moved during the last
window of 32 REF cycles.

## 9. Lock and loss of lock

In ACQUIRE and LOCKED the count must move by exactly one every REF cycle. Any other step is a change of the slip
count (REF cycles less FB cycles). VWIN counts as high only after 16 consecutive REF cycles, and it is not
counted in the first 64 cycles after the pump is enabled. While the pump is off the tri-state PFD can be left
holding UP, and the first pull-in from such a release holds VCP beyond the window for up to 23 cycles (note
logic-07). Lock is qualified
after eight consecutive windows of 32 cycles with neither a slip nor VWIN high, so a loop parked at a rail with
slow slips is never reported locked. In LOCKED a slip or VWIN high is a loss of lock, and lol stays set until it
is cleared by a write.

## 10. Co-simulation in ngspice

`tb/cosim/pll_ctrl_cosim.sv` wraps pll_ctrl on one input and one output vector for ngspice's d_cosim with Icarus
(`simulation="ivlng"`), and `tb/cosim/cosim.py` compiles it (`build(folder)`). The vectors are listed below in
the order of the d_cosim instance's node lists, whose first node is the vector's top bit.

| vector | nodes, in order |
|---|---|
| input (17) | ref_clk, rst_n, fbc, fb, vwin, we, addr[2:0], wdata[7:0] |
| output (15) | p[3:0], band[2:0], icp[1:0], tail_en, cp_en, vforce, locked, lol, cal_fail |

Two settings of the bridges are required. The adc_bridge must have in_low equal to in_high, because a bridge
that passes an unknown gives 0, x, 1 on a rising edge, which Verilog counts as two rising edges. The d_cosim
model needs `delay=10p`, since its output delay is 1 ns by default. `tb/cosim/pll_ctrl_cosim.cir` runs the
logic with FBC held at 125 MHz and checks the search and lock times. The decks that use the wrapper have no
amplitude cell, so the wrapper holds `amp_hi` low and leaves `amp` open, and the calibration ends on code 7. The
vectors keep the widths above until a deck drives the cell.

## 11. Verification

`make logic` (`python3 tb/run.py`) runs the cocotb bench in Icarus, closing the loop each REF period through the
event-driven model `model/lock.py` with the tt block figures of `tests/cases/logic_blocks_tt.json`, and then the
d_cosim deck. The testbench's amplitude cell gives 0.380 V plus 15 mV a code, and AMP_HI follows the code 47.5
cycles late, just inside AMP_SETTLE. Its replica lies between codes 3 and 4 unless a case moves it. Every case also
counts unknown outputs at every REF edge from the first reset on, and fails when the lock flag stays up for 24
cycles while VCP is outside the window or FB is lost. The cases are listed below.

| case | design review | what it checks |
|---|---|---|
| registers | | reset values (AMP included), ICP, manual band through the amplitude trials, tail_en, enable |
| reset_fb_absent | R7 | reset asserted between REF edges with FB absent: outputs known 1 ps later, search ends in cal_fail, fb_alive low |
| search_mid_step | R3 | target midway between bands 3 and 4: every count within 1 of the model, nearest count chosen, lock |
| search_band_edge | R3 | target at band 5's top window edge: a nearest band chosen, lock with VTUNE in the window |
| search_band_000, search_band_111 | R3 | targets in the end bands, 000 reached as the untried neighbour |
| div_change_in_lock | R5 | DIV 31 to 30 in lock: lock drops, SEARCH, relock at N = 30 within 20 us |
| fb_stopped | R5 | divider stops in lock: lock drops within 8 cycles, lol, cal_fail, parked |
| vco_stuck_at_rail | R5 | VCO stops tuning in lock: lol, cal_fail, parked, never locked again |
| single_slip | R5 | one extra FBC pulse in lock: lol within 0.2 us, relock, lol held until written |
| vwin_debounce | R14, R16 | VWIN high for 15 REF samples keeps lock, for 16 is a loss of lock, and relock = 0 parks |
| acquire_timeout | R5 | an extra FBC pulse every 100 cycles with VCP in the window after the VWIN blanking: cal_fail after 1250 cycles, parked |
| calfail_beyond_top_band | R14 | band 000 reaches only 3.865 GHz against 3.875 GHz, FB slips once in about 387 cycles: cal_fail, parked, never locked |
| calfail_far_below | R14 | every band far below the target: cal_fail from the search |
| drift_in_lock | R16 | VCO drifts 10 MHz/us in lock: loss of lock by VWIN before any slip, relock in a faster band |
| div_out_of_range | | DIV 15, 32, 0, 255 refused with err and lock kept, err cleared by a write of one |
| fbc_offset_duty_45, _55 | R22 | REF duty 45 % and 55 %, REF tree 0.2 ns late, FBC at its 14-period lead: lock held over 40 windows |
| amp_between_codes | R29 | Vth replica between codes 5 and 6: trials 4, 6, 5 one trial of 50 cycles apart, code 5 read back, lock |
| amp_top_code, amp_bottom_code | R29 | amplitude below the replica at every code (code 7) and above it at every code (code 0), lock |
| amp_manual | R29 | a manual code drives `amp` at once with no trial, a write in lock keeps LOCKED, auto_amp re-enters SEARCH with the band search at the last code, then calibrates |
| lock_time_filter, _fallback | | lock from reset with preset codes, N = 31 filter and N = 30 fallback, code 3 calibrated |

In this zero-delay simulation the capture edge cannot land in the middle of a Gray change, so the R22 cases
show the ordering of FBC and REF edges at both duties, not the timing margin, which the flow's timing checks.
The bench prints `failures`, `calfail_flagged` and `reset_x_outputs`. Its last results are in
`doc/runs/logic.md`.

`python3 model/lock.py BLOCKS.json` runs the two lock-time cases on any block figures and prints
`lock_filter_us` and `lock_fallback_us`. Lock time runs from reset release until the lock flag is up and every
REF-to-FB edge error stays within 25 ps, held for 2 us.
