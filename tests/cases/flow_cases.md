# Flow report cases

The `flow_*` files in this folder are excerpts of the flow's reports, written by hand in the tools' formats with
chosen numbers. None comes from a tool run. `tests/test_flow.py` reads them with the readers of `flow/pnr.py`
and makes its garbled variants from them in memory.

The known answers are listed in the table below.

| file | what it holds | known answer |
|---|---|---|
| `flow_route_clean.log` | detailed route log, iterations at 264, 79 and 0 violations, antenna check 0 nets | 0 markers, 0 antenna nets |
| `flow_route_clean_drc.rpt` | the router's DRC report with no marker (empty) | 0 markers |
| `flow_route_dirty.log` | antenna check of 5 nets after global route, iterations at 1, 7 and 3, then antenna checks of 2 and 1 nets | 3 markers, 1 antenna net |
| `flow_route_dirty_drc.rpt` | three markers (short, metal spacing, cut spacing) | 3 markers |
| `flow_timing_slow.rpt` | `flow/timing.tcl` output at slow, three register clock pins with a high and a low check each, all met | setup 1.7100 ns, hold 0.2242 ns, 0 pulse-width violations |
| `flow_timing_fast.rpt` | as above at fast, with a negative hold slack and the FBC pin's high pulse 0.0150 ns short | setup 2.9831 ns, hold -0.0312 ns, 1 pulse-width violation |
