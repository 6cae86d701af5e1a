# ci-01: CI over its core-minutes and wall time

**Seen.** The CI run on a clean clone of 2026-12-24 03:35 UTC took 475.9 core-minutes and 76 minutes of wall time
on 8 cores (`doc/runs/ci_2026-12-24_0335.md`), against 400 and 70 at most and 240 aimed at. A landing of the same
commit ran past its 120 minutes. The locked quad rows over the supply and temperature extremes add eight quad
runs.

**Cuts.** Each cut is listed below with its cost before and after, from runs of the same bench under equal load.
No row, sample, corner or tolerance was dropped.

| cut | bench | before | after | runs |
|---|---|---|---|---|
| sessions keep their saved vectors only, pump-charge decks at 10 ps, no extra operating point before the VTUNE load | loop_filter, tt | 42.1 core-min | 37.7 core-min | note loop-15 |
| settling part at 50 steps a cycle, window restarted from every node 10 output periods ahead | quad, one sample at ss | 275.5 core-s | 183.0 core-s | `doc/runs/quad_cost.md`, note cml-12 |
| drive measured once a point and shared by the samples of one signoff run | quad, 20 samples | 20 drive runs | 1 drive run (74 core-s) | CI record of 20:29 UTC |
| divider run stopped once two FB periods count N, shorter quadgen run, coarse then fine trip sweep | noise, tt | 31.9 core-min | 22.2 core-min | `doc/runs/cost_noise_model_spur.md`, note noise-04 |
| KLU in the VCO decks, divider runs stopped once three FB periods count N | model, tt | 688 ns simulated | 608 ns simulated | note model-05 |
| KLU in the lock and pump-offset decks | spur, tt | 6.3 core-min | 5.6 core-min | note spur-02 |

The model bench's core count did not fall with its simulated time in that record, because its run after the cut
shared the machine at a load of 12 to 16.

quadgen's configuration runs beside the whole chip's, so that its 8 minutes or so no longer follow it; its div2 bench ran past its 5-minute time-out there at the start of the run, and has 20 minutes since
(`doc/runs/ci_2026-12-24_2029.md`). No CI has run with that setting yet.

**Tried and not carried.** `.options xtrtol=7` in the loop bench's settling run (note loop-15).

**Result.** The CI run of 20:29 UTC took the core-minutes and wall time its record gives, on a machine that ran
the same reference deck 1.3 times slower than with 8 copies at once in the morning, so its totals do not show the
cuts. The loop benches, six runs of 48 to 58 core-minutes in it, are now most of CI. Their settling run (about
2.5 to 3.5 us after release, the lock flag up after 2.06 us) and the ten cycles at 50 steps a VCO cycle are both
fixed by their rows, and they start last, because signoff takes the rows in the locked file's order.

**Open.** CI is still over 400 core-minutes and 70 minutes. What is left to try: the loop bench's ngspice runs
kept at normal priority and every other bench's niced, so that the settling runs, which set the end of the spec
check, get a whole core.
