# Run: pll_ctrl through the stock OpenROAD flow

pll_ctrl is taken from `rtl/` to a routed, filled GDS by the kit's stock OpenROAD-flow-scripts flow on the
ihp-sg13g2 platform, with the settings of `flow/config.mk` and the constraints of `flow/pll_ctrl.sdc`. OpenSTA
then times the final netlist with the flow's extracted parasitics at the slow and the fast corner, one corner
loaded at a time, by `flow/timing.tcl`. Every figure here comes from the routed layout, not from a schematic or
a model. No corner of the analog blocks bears on it, so the rows sit at tt.

    python3 flow/pnr.py

## 1. Run

The run is described in the table below.

| item | value |
|---|---|
| date | 2026-12-23, 20:31 UTC, exit status 0 |
| commit | d735772 (band search over W = 256, VWIN blanking, amplitude calibration with `amp_hi`, `amp` and their SDC lines), run from an export of that commit |
| run folder | `build/flow/` of the export (`$SIGNOFF_DIR` under signoff) |
| tools | OpenROAD 26Q2 (`openroad -version`), OpenROAD-flow-scripts in `/opt/orfs/flow`, Yosys 0.69 with its built-in read_slang, OpenSTA 3.1.0 |
| kit | IHP SG13G2 0.3.0, the platform's Liberty `sg13g2_stdcell_slow_1p08V_125C` and `sg13g2_stdcell_fast_1p32V_m40C` |
| cores | 2 (`NUM_CORES=2`, fixed in `flow/pnr.py`), on a machine shared with other benches' runs (load average near 8) |
| wall time | 194.3 s |
| core time | 272.0 s (4.5 core-minutes against a budget of 10) |

The run before, on 2026-12-23 at 04:15 UTC (the files of 5e70a83, W = 128 and no amplitude calibration), gave
setup slacks of 1.7252 and 3.0014 ns and hold slacks of 0.2093 and 0.0525 ns at slow and fast, with 1090 cells
and 18,212.9 um2. The new logic adds 17 flops (the AMP code and its trial bit, auto_amp, the AMP_HI
synchroniser and the VWIN blanking counter) and 151 cells. `signoff sim` was not run on this commit. No row
failed, so no attempt is recorded beyond this run.

## 2. Figures

The script printed the following.

```
# DRC markers 0, antenna nets 0 after detailed routing
route_violations = 0
setup_slack_slow_ns = 1.4476
hold_slack_slow_ns = 0.2234
setup_slack_fast_ns = 2.8817
hold_slack_fast_ns = 0.0656
pulse_width_violations = 0
cells = 1241
cell_area_um2 = 20114.4
flow_wall_s = 194.3
flow_core_s = 272.0
```

route_violations is the detailed router's last count of DRC markers, which must agree with the markers in its
report (`5_route_drc.rpt`), plus the nets of the antenna check that follows routing. The slacks are OpenSTA's
worst setup and hold slacks over every path group, recovery and removal included. pulse_width_violations counts
the violated minimum-pulse-width checks at both corners, and the script fails unless every register's clock pin
has both its high and its low check in the report.

## 3. Flow settings

The settings of `flow/config.mk` are listed below. Every other setting is the platform's default.

| setting | value | reason |
|---|---|---|
| SYNTH_HDL_FRONTEND | slang | SystemVerilog read by Yosys's built-in read_slang, package first |
| ABC_CLOCK_PERIOD_IN_PS | 6667 | FBC's period, the faster of the two clocks |
| CORNERS | slow fast | repair sees both corners, with the platform's SLOW_LIB_FILES and FAST_LIB_FILES |
| HOLD_SLACK_MARGIN | 0.05 ns | hold repair margin |
| CORE_UTILIZATION, PLACE_DENSITY | 35 %, 0.60 | |
| MAKE_TRACKS | `flow/make_tracks.tcl` | 0.48 um in x and 0.42 um in y on Metal1 to Metal5, the cells' grid |
| FASTROUTE_TCL | `flow/fastroute.tcl` | layer adjustment 0.3 on Metal2 to Metal5 |
| CTS_CLUSTER_SIZE, CTS_BUF_DISTANCE | 8, 100 um | the Liberty's fanout limit of 8 holds on clock nets too |
| FILL_CELLS | sg13g2_fill_1, sg13g2_fill_2 | no decap cells, which break rule M1.b |
| OR_SEED | 1 | fixed seed |

## 4. Constraints

The clocks of `flow/pll_ctrl.sdc` are given in the table below. Both clocks have 100 ps of setup uncertainty and
50 ps of hold uncertainty, and a derate of 0.95 early and 1.05 late applies to cell and net delays.

| clock | port | period (ns) | high (ns) | basis |
|---|---|---|---|---|
| ref | `ref_clk` | 8.000 | 3.600 | 125 MHz, high pulse at the 45 % end of the duty range that the logic bench takes (R22) |
| fbc | `fbc` | 6.667 | 1.750 | N = 30 at 4.5 GHz |

In lock FBC has a period of 8 ns. It is high for 7.88 to 7.94 VCO periods at every point of the divider bench
(`doc/runs/divider_ss.md`, `divider_tt.md`, `divider_ff.md`), which is 1.79 ns at least at ss. The counter sees
its fastest FBC when VTUNE runs to a rail in acquisition before VWIN parks the loop. Band 0 reaches 4.18 GHz at
the top of the tuning window at ff (`doc/runs/vco_sweep_ff.md`) and at most about 4.3 GHz at the rail by its slope, and
the divider itself counts right only up to 4.4 GHz at ss. The SDC takes 4.5 GHz at N = 30, the architecture's
150 MHz, so both the high pulse (1.750 ns) and the low pulse (4.917 ns) are shorter than any that the divider
gives at N = 30 or 31. The two clocks are unrelated, and the SDC does not declare them as clock groups, because
a group would remove the bound on the Gray bits.

The ports are constrained as listed below.

| ports | constraint | assumption |
|---|---|---|
| `we`, `addr`, `wdata` | input delay 2.0 ns max, 0 min, against REF, driven by sg13g2_buf_4 | the PHY's register bus launches on REF with a quarter period outside, and its own clock tree earns no hold credit |
| `rdata` | output delay 2.0 ns max, 0 min, 20 fF | the bus captures on the next REF edge with a quarter period outside |
| `p`, `band`, `icp`, `amp`, `tail_en`, `cp_en`, `vforce`, `locked`, `lol`, `cal_fail` | output delay 0 against REF | static levels, each settled within the REF cycle that sets it |
| `fbc` | driven by sg13g2_inv_2, 40 fF | pll_top's second FBC inverter and its 200 um of route |
| `vwin` | input delay 0 against REF, driven by sg13g2_inv_1, 20 fF | the pump's window comparator output stage and its 100 um of route, unrelated to REF |
| `amp_hi` | input delay 0 against REF, driven by sg13g2_inv_1, 20 fF | the amplitude comparator's output taken like VWIN's, unrelated to REF |
| `fb` | none | no load in pll_ctrl |

The loads on the analog controls are the gates that each one drives in `spice/`, at 1.8 fF per um of gate width,
plus 200 um of route at 0.2 fF/um. The gate figure was read once from an .ac point at tt on a single 10 um
sg13_lv_nmos (17.9 fF with its gate at 1.2 V, 11.0 fF at 0 V), in a deck that is not part of the project. The
loads are given in the table below.

| port | gates driven | load (fF) |
|---|---|---|
| `p[*]` | divider cell P inverters | 45 |
| `band[0]`, `band[1]`, `band[2]` | bank switch and tail leg switch (50, 90, 180 um) | 130, 200, 365 |
| `tail_en` | Msw, 480 um | 905 |
| `icp[*]` | pump code inverters and gates | 50 |
| `amp[*]` | the amplitude cell's trim code, taken as the pump's code inputs until that cell is drawn | 50 |
| `cp_en` | pump enable inverters and gates | 70 |
| `vforce` | pump force switches and inverters | 75 |
| `locked`, `lol`, `cal_fail` | the PHY's status inputs | 20 |

The flow drives the 905 fF of `tail_en` with a sg13g2_buf_4 at the port. Its edge is 1.46 ns at slow against the
Liberty's limit of 2.51 ns, and no pin has a slew, capacitance or fanout violation at either corner. That was
checked once with `report_check_types` in OpenSTA on the final netlist, and the bench does not print it. The
timing exceptions are listed below, each with the paths it matches in the routed netlist.

| exception | paths | reason |
|---|---|---|
| set_max_delay 6.667 ns -ignore_clock_latency, FBC registers to REF registers | the nine Gray bits into `gray_meta` | the captured count is never more than one step off |
| set_false_path -hold, the same | the same | hold has no meaning across the unrelated clocks |
| set_max_delay 8.0 ns -ignore_clock_latency from `rst_n` | the clear pins of `ref_release[1:0]` and `fbc_release[1:0]` | reset is asynchronous and each release is taken again by two flops on its own clock |
| set_false_path -hold from `rst_n` | the same | as above |
| set_max_delay 4.0 ns -ignore_clock_latency from `vwin` | the first flop of the VWIN synchroniser, `vwin_sync[0]` | half a REF period leaves the second flop a settling time of one period |
| set_false_path -hold from `vwin` | the same | vwin has no relation to REF |
| set_max_delay 4.0 ns -ignore_clock_latency from `amp_hi` | the first flop of the AMP_HI synchroniser, `amp_sync[0]` | as for vwin |
| set_false_path -hold from `amp_hi` | the same | amp_hi has no relation to REF |

VWIN passes two flops on REF before the lock detector's run counter, and AMP_HI two flops before the sequencer
reads it, so a change near a REF edge can only move either by a cycle.

## 5. Layout

The routed block is described in the table below. The figures are read from the flow's own metrics and reports
(`logs/.../6_report.json`, `5_2_route.log`, `6_final.v`).

| figure | value |
|---|---|
| standard cells (fill excluded) | 1241 |
| flip-flops | 188 (sg13g2_dfrbpq_1) |
| clock buffers, clock inverters | 46, 24 |
| timing repair buffers | 122 |
| cell area | 20,114.4 um2 |
| die, core | 69,828 um2, 51,928 um2 |
| utilisation | 38.7 % |
| DRC markers after each router iteration | 361, 102, 83, 0 |
| antenna nets after routing | 0 |
| clock skew at the end (setup, hold) | 0.145 ns, 0.158 ns |

## 6. Timing

The script prints the worst setup and hold slack over every path group at each corner, recovery and removal
included, and the table of the worst path of each group was not made again for this run. The worst setup slack
fell by 0.28 ns at slow and 0.12 ns at fast against the run before, and the hold slacks rose. The worst
pulse-width check is the high pulse of FBC at the counter's flops, 1.7219 ns against 0.1672 ns at slow and
1.7408 ns against 0.0588 ns at fast. The thinnest margin of the run is the worst hold slack at fast, 65.6 ps.

## 7. Limits of this run

- The platform's OpenRCX rules hold a single corner, so the flow's one extraction (`6_final.spef`) is used at
  both corners. No RC corner is applied beyond the 5 % derate.
- DIV codes below 30, which the register accepts, give a faster FBC than the SDC's clock and are not timed.
- The layout's DRC is the detailed router's own. KLayout's DRC deck and an LVS were not run, and the flow's
  `make lvs` fails as installed.
