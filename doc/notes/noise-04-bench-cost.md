# noise-04: the noise bench's edge runs cost more than their rows need

**Seen.** The noise bench took 19.5 to 21.4 core-minutes a corner in the CI runs of 2026-12-24
(`doc/runs/ci_2026-12-24_0114.md`, `ci_2026-12-24_0335.md`). In a run at tt at commit 7d0a9a5 with every
ngspice run timed, 1022 of its 1912 core-s were spent outside the VCO's ISF runs: 401 in the segments' `.noise`
decks, 359 in the divider's edge transient, 124 in eight VCO points and 91 in the quadgen transient.

**Cause.** Four parts ran longer than their figures need:
- the divider transient ran a fixed seven FB periods (56 ns), set for ss, and read the last two;
- the quadgen transient ran 12 ns and read the last 6, although its edges are steady from 3 ns;
- each forced segment found its crossing with a coarse sweep and a 400-step fine sweep in one deck, and its
  operating point at the crossing was solved from scratch, which fell back to source stepping or a transient
  in several segments at up to 10 s each;
- the landing search measured both VCO points about its target, even where a point measured before already
  bracketed the target on one side.

The bench also took its tank drive from the quad bench's table of corners, which names the wrong point at an
`at` point of signoff.

**Fix.** Commits 022c682 and 6b3f66f.
- The divider transient is a session stopped once its last two FB periods count N, seven periods at most, and
  its read window closes on the last whole FB period.
- The quadgen transient runs 7 ns and reads the last 3.
- A forced segment runs its coarse sweep apart, writing every node. The `.noise` deck starts from the nodes of
  the coarse point below the crossing (`.nodeset`) and sweeps 80 fine steps across two coarse ones.
- `bracket_points` leaves out the side where a measured point lies between half and one bracket from the target.
- The tank drive is the fundamental of the filter mode's steady VCO run at its landing (`side_amplitude`), and
  that run is passed on to the ISF estimate, which does not run it again.

**Result.** The bench was run at tt with the cuts, once with the measured drive and once with the table's drive
(`doc/runs/cost_noise_model_spur.md`). With the table's drive the cuts move rj_fallback by 0.0001 ps and leave
rj_filter unchanged. Every segment's figure stays within 0.6 %, which is the spread of the edge slope from one
read window to the next in the old runs. The measured drive is 0.1771 V a side at tt, against 0.1931 V in the
table, and it moves both rj rows up by 0.0010 ps through the divider's and quadgen's edges. pn_gain moved from
-3.527 to -3.536 dB in both runs because of KLU in the VCO point decks (note model-05). KLU moves the filter
mode's lock point by 1.3 µV, which shifts the kick times of the ISF runs, and the ISF estimate of the tail's
noise moves by 0.03 dB with them.

The noise bench's own count fell from 1912 to 1333 core-s at tt, 1022 to 641 of it outside the ISF runs.
