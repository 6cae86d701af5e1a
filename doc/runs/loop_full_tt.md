# The whole-transistor settling run at tt (`make loop FULL=1`)

- Command: `CORNER=tt BENCH_WORKERS=8 python3 benches/loop.py --tail filter --n 31 --full` (what `make loop FULL=1`
  runs), under `/usr/bin/time -v`; started 2026-12-21 20:20 UTC on the 8-core machine while other benches'
  runs shared it (load average 8 to 27). Schematic: every block of spice/ as of 20:20 UTC (the pump
  before its switching rework).
- What it ran: the landing measurement (pll_top open loop, 8 bands at VMID and 6 more points; band 2,
  Kvco 479 MHz/V at the lock point), an open-loop pass of 56 ns, then the whole chip on transistors for 4 us
  from VTUNE = VMID with FB 1 ns late, 50 steps a VCO cycle (maximum step 5.16 ps).
- Outcome: **not finished.** The kernel killed ngspice at 21:16 UTC, 52 minutes into the 4 us run, with 24 GB
  resident: ngspice held every node's waveform (doc/notes/loop-06-full-run-memory.md). Wall time until then
  1 h 01 min (landing 4 min, open-loop pass 4 min). Figures: none.
- A second start with only the measured vectors saved (`.save`, the fix of loop-06) and a 0.5 us run, to time
  the rate, was stopped at 21:51 UTC before it finished, to give the CI run on a clean clone the machine.
- Rate from the runs that did finish: the ten-cycle run's second pass (136 ns of the whole chip at the same
  step) took 2 minutes on a lightly loaded machine (19:18-19:20 UTC) and 5-7 minutes with the machine full;
  a settling run of 4 us is therefore about 60 minutes at best and 3 hours with the machine shared, at one
  corner: beyond the 30 minutes a corner of the specification's check. The two runs of the loop benches
  (`loop_filter`, `loop_fallback`) stand in for it, as the specification allows.
