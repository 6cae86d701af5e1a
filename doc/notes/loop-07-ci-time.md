# loop-07: the loop benches take longer than their CI budget

**Seen.** In the CI run on a clean clone (2026-12-21 21:29 UTC) each loop bench took 41 to 45 minutes a corner,
81 core-minutes at tt for loop_filter alone, against a budget of 12 core-minutes a corner.

**Cause.** The bench simulated the whole chip at 50 steps a VCO cycle far more than its rows need: eight open-loop
runs of 44 ns for the band and its tuning curve, each with its own operating point of about 15 s, three passes of
56 to 136 ns for the ten cycles, and a settling run of a fixed 4 us.

**Fix.** The bench was reworked (commits a63bba8 to 1589c39):

- the band is placed on the VCO alone with benches/vco.py's `measure_fv`, two or three bands at VMID;
- pll_top's operating point is computed once (14 to 22 core-s) and seeds every later run (.nodeset), whose own
  operating points then take under 2 s;
- the landing band's f(VTUNE) is measured on pll_top in one staircase of 58 to 82 ns, with VCP overdriven at each
  step so that VTUNE settles through R3 within about 10 ns;
- the ten cycles run in one pass of 104 ns: the run is stopped after a 12 ns pre-roll, REF is placed from the
  VCO's measured period, and the run is resumed;
- the settling run is checked every 0.1 us and stopped once the edge error has held within 25 ps for 1 us, with a
  cap of 4 us after release.

**Result.** The costs measured stand-alone with two workers on a shared machine are listed below
(`doc/runs/loop_tt.md`, `doc/runs/loop_ss.md`, schematic). The ss filter run reached the 6 us cap it had then,
because its static offset keeps the error at -37 ps (`doc/runs/loop_r17_ss.md`).

| corner, mode | core-minutes | wall minutes | largest parts (core-s) |
|---|---|---|---|
| tt, filter | 17.2 | 11.9 | ten cycles 323, settling run 223, block figures 174, staircase 143 |
| tt, fallback | 20.3 | 14.3 | ten cycles 364, settling run 315, staircase 216, block figures 155 |
| ss, filter | 27.5 | 18.7 | settling run 732 (to the cap), ten cycles 342, staircase 248 |
| ss, fallback | 22.4 | 16.2 | settling run 375, ten cycles 362, staircase 235 |

**Still over.** The bench takes 17 to 23 core-minutes a corner and mode where the settling run holds, against 12.
About half of it is pll_top at 2.5 to 3.5 core-seconds per simulated nanosecond under load. The ten cycles alone
(104 ns) cost about 5.5 core-minutes and are fixed by their row. To reach 12 core-minutes the bench would need all
of the following, and even then it would sit at about 13:

- the band placed on the VCO from a preset amplitude (the reworked `measure_fv`, about half of today's 95 to
  145 core-s);
- the staircase cut to three points when the lock point lies near VMID (58 ns instead of about 80 ns);
- the pump's static charge taken from the pump bench's function once it exists, if it is cheaper than the three
  runs of pfd and cp used now (about 150 core-s);
- a settling run that holds by about 1.5 us at ss, which needs the pump's static offset reduced (R17).

Otherwise the budget of each loop bench must be raised to about 20 core-minutes a corner, 120 core-minutes for
the two benches at three corners, which the 240 core-minutes of the whole CI can't carry beside the vco, quad,
model and noise benches.

**CI of 2026-12-22.** With pll_ctrl in the settling run by d_cosim, the loop benches took 29.1 to 35.5
core-minutes a corner and mode in the CI run on a clean clone (`doc/runs/ci_2026-12-22.md`), and the whole CI
took 289.7 core-minutes and 43 minutes of wall time on 8 cores. That is over the 240 aimed at and under the 480
ceiling. The settling run grew to 857 to 1276 core-s, because the logic waits about 1.05 us in BIAS before it
enables the pump and the d_cosim run costs about 0.2 core-s a simulated ns against 0.12 without it. The ten
cycles took 358 to 445 core-s. Two loop benches at three corners therefore cost 197 core-minutes, about 2.7
times their budget of 72. Reaching 240 for the whole CI needs the settling run to skip the BIAS wait (a reset
into ACQUIRE with the bias already settled, or a shorter BIAS count for the bench alone if the logic gains a
register for it) and the staircase and ten cycles cut as listed above.

**CI of 2026-12-22 16:09 UTC.** The settling run now starts the filter at VMID and builds pll_ctrl with a BIAS
wait of 16 cycles (note model-04), so it no longer simulates about 1 us before the pump is enabled. It stops once
the error has held within 20 ps for the judged microsecond. The loop benches then took 25.6 to 30.8
core-minutes a corner and mode, 168 in all against 197, and the whole CI took 259.3 core-minutes
(`doc/runs/ci_2026-12-22_1609.md`). That is still over the 240 aimed at. The settling run costs 680 to 1010
core-s (2.5 to 4.2 us at about 0.25 core-s a simulated ns with d_cosim), and the ten cycles 300 to 410 core-s.
Reaching 240 needs about 20 core-minutes more from the loop benches, for example the ten cycles' 12 ns
pre-roll started from a preset tank amplitude, or the pump figures (about 150 core-s a bench) measured once a
corner and shared by the two modes, which the rule that benches share no results does not allow today.
A second CI run at commit 384084c, with nothing else on the machine, took 262.7 core-minutes and 38 minutes of
wall time (`doc/runs/ci_2026-12-22_1746.md`).

**Solver aid and KLU, 2026-12-23.** The cuts of the list above were checked against the bench as it stands. The
band is already placed on the VCO alone from a preset amplitude (`measure_fv` runs its "preset" points), and
the staircase already takes three points when the lock point lies within 50 mV of VMID (40 to 52 ns at tt and
ss). The ten cycles' pre-roll from a preset tank amplitude was not made, because the start-up push on VTUNE that
places the ten cycles in lock is measured in the staircase's start from rest, and the pre-roll is 12 ns of the
run's 105 ns.
The cut made is KLU in every transient deck of the bench (staircase, settling run, ten cycles, pump charge,
commit 4ca181a). Operating points and .ac keep the default solver. The ff loop benches were not run with KLU. The pump's offset at ss was also trimmed (note
cpfix-06), so that the ss settling run comes closer to holding within 20 ps. Each run had one worker on the
shared machine. The costs by part, in core-s, are listed below.

| part | tt filter, CI 14:06 | tt filter, aid and KLU | ss fallback, aid | ss fallback, aid, KLU, trim |
|---|---|---|---|---|
| band placement | | 52 | 42 | 39 |
| operating point and VTUNE load | | 39 | 64 | 67 |
| staircase | | 144 | 218 | 208 |
| settling run | | 701 | 1343 (to the cap) | 1097 (held at 3.97 us) |
| ten cycles | | 354 | 423 | 342 |
| block figures | | 230 | 219 | 264 |
| all (core-minutes) | 27.1 | 25.3 | 38.5 | 33.6 |

The tt runs are `doc/runs/loop_tt.md` section 5 and the CI record of 14:06 UTC, which printed no parts and
simulated quadgen's extracted netlist, so the tt comparison is not of equal decks. The ss runs are
`doc/runs/lock_err_ss_attempts.md`, attempts 1 and 2, at commits 791d537 and cef84de. At ss the bench fell from 38.5 to 33.6 core-minutes (13 %), most of it in the settling
run (-246 core-s over nearly the same 4.15 us) and the ten cycles (-81 core-s). The staircase moved by 10 core-s
only and the block figures rose by 45 core-s, which the load of the shared machine may explain, since every run
had one worker beside four other workers' runs. At tt the bench took 25.3 core-minutes against 27.1 in CI. The
loop benches therefore still take about 25 to 34 core-minutes a corner and mode, and the aim of 12 stays out of
reach with these cuts. The ss settling run still runs to within 0.03 us of its cap, because its static offset
stays near -13 ps. The remaining cuts are those named above (R28): a pump whose offset at the ss lock point
comes near zero, so that the settling run stops near 2.2 us (the lock flag's 2.056 us plus 0.1 us), which would
save about 450 core-s at ss.
