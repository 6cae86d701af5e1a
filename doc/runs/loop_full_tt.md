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

## 3. The finished run (2026-12-23)

The whole-transistor settling run was run in one piece at tt from commit a49be4a, which holds quadgen's
preamplifier converters (every other block as at 34ba36d).

    CORNER=tt BENCH_WORKERS=2 /usr/bin/time -v make loop FULL=1

It started at 13:05 UTC and ended at 16:57 UTC with exit status 0. A first start at 12:33 UTC on 34ba36d
was stopped at 13:05, because its deck had been written from a working copy of `spice/quadgen.sp` that was
never committed. From 14:06 to 15:13 UTC the CI run on a clean clone shared the machine with it; the rest of the
time it had a core to itself.

The run placed the band on the VCO alone and checked it on pll_top (landing band 2, VTUNE at lock
0.6323 V, Kvco 477.43 MHz/V), then made the placement run and one batch run of the whole chip on transistors
for 4 us after the pump was enabled, from VTUNE = VMID with FB 1 ns late, 50 steps a VCO cycle, with REF, FB and
VTUNE written to disk. The batch run's first FB edge came 0 fs from the placement run's. Its figures are
listed below beside the loop bench's settling run at tt in the CI run of 14:06 UTC
(`doc/runs/ci_2026-12-23_1406.md`, same netlists; transistor bias, pfd, cp and lf with pll_ctrl, the VCO and
dividers as a phase accumulator).

| figure | whole-transistor run | settling run (loop_filter, tt) | limit |
|---|---|---|---|
| lock_err (ps), largest edge error of the last microsecond | **45.22** | 19.63 | 25 |
| settle time after the pump was enabled (us), every edge within 25 ps from then on | none (never held) | 1.080 | |
| edge error at the end (ps) | +44.9 | | |
| wall time | 3 h 51 min (`make`), 227.9 min (bench) | 16.7 min (settling run alone) | |
| core-minutes | 213.2 (the bench's ledger), 213.2 by `time` | 9.8 (settling run alone), 27.1 (the whole bench) | |
| peak resident memory of any process | 769 MB | | |

The loop settles without a slip from 1 ns late, but to a static edge error of +44.9 ps (FB late), so the error never
holds within 25 ps and lock_err is 45.22 ps against the row's 25 ps. The settling run does not show this offset
(note loop-13). The peak resident memory is that of the bench's Python reading the vectors after the run; ngspice
itself stayed at about 68 MB throughout, as section 2 predicts. The bench's ledger gives 213.2 core-minutes for all
its runs, 208.1 of them the batch run (13624 s of wall time).

The lock transient is `doc/plots/lock_full_tt_filter.png`, written by the bench.
