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

## 2. Memory of whole-chip runs (2026-12-23)

The resident memory of ngspice was sampled once a second from `/proc/<pid>/status` in four 50 ns runs of the
whole-chip deck at tt (band 2, N = 31, 50 steps a VCO cycle), built by the loop bench's own `chip_deck` and
`full_deck`. The command was run from commit a842330 at 11:56 UTC and took 8.3 minutes and 8.5 core-minutes on
one core.

    CORNER=tt BENCH_WORKERS=1 python3 benches/full_memory.py

The batch runs write their vectors to disk (`ngspice -b -r`). The interactive runs are `Session`s of
`benches/spicerun.py` with the pre-roll of 12 ns and then resumes of 5 ns, with and without the two alters
(`@vref[pulse]`, `@vcpen[pwl]`) after the pre-roll. The table gives the resident memory at four points of
simulated time and its peak, reached near 50 ns.

| case | 10 ns (MB) | 20 ns (MB) | 30 ns (MB) | 40 ns (MB) | peak (MB) | wall (s) |
|---|---|---|---|---|---|---|
| batch, all 5197 vectors | 68 | 68 | 68 | 68 | 68 | 120 |
| batch, measured vectors (`.save`) | 67 | 67 | 67 | 67 | 67 | 121 |
| interactive, stop and resume | 192 | 252 | 334 | 415 | 476 | 122 |
| interactive, two alters in the pause | 172 | 253 | 334 | 415 | 476 | 122 |

Both interactive runs grow by about 8 MB a nanosecond, which is all 5197 vectors at every time point, with or
without the alters. The session's `delete all` removes the deck's `.save` entries (note loop-12). The batch run
with `.save` repeated the first FB edge of the session to the femtosecond.
