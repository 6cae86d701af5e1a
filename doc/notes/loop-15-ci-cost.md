# loop-15: the loop bench's sessions saved every node

**Seen.** `signoff sim signoff/baztailpll.toml loop_filter --corner tt` took 42.1 core-minutes at commit 7d0a9a5
(user time of the command, three workers, nothing else of the bench's on the machine), against about 33 in the
CI run of 2026-12-24 03:35 UTC.

**Cause.** Three costs that no row needs. A session's first transient clears its stops with `delete all`, which
also drops the deck's `.save` lines, so the staircase, the settling run and the ten cycles kept every node at
every time point (note loop-12). The pump-charge decks of the block figures stepped at 5 ps at most, as the
pump bench does, where the loop model reads only their average current. The VTUNE-load deck solved an operating
point of its own before the nine `.ac` points, each of which solves its own.

**Fix.** `start_tran` gives the `save` again after `delete all` (commit 321a7f4), the pump-charge decks step at
10 ps at most (451cd53), and the VTUNE-load deck goes straight to its `.ac` points (33e1de3).

**Result.** The same command at commit 33e1de3 took 37.7 core-minutes. Every figure it printed is the one of
the run before, but step_err, which moved from 7.02 to 7.03 %. The cost of each part, as the bench printed it,
is listed below.

| part | core-s |
|---|---|
| band placement on the VCO alone | 99 |
| operating point | 34 |
| VTUNE load | 76 |
| staircase | 265 |
| block figures | 186 |
| ten cycles | 635 |
| settling run | 970 |
| all | 2265 |

The settling run and the ten cycles are the bench's cost. The ten cycles are fixed at 50 steps a VCO cycle by
their rows. In the settling run XSPICE sets trtol to 1, and a variant with `.options xtrtol=7` (ngspice's usual
trtol) and 100 ps delays on the bridges and d_cosim, which a time reversal otherwise ends, was tried at tt
(fallback) and ss (filter). It moved lock_err by about 2 ps and saved nothing that could be told from the load
of the shared machine, so it was not carried.
