# lay-04: the extracted divider stalled at ss, and the div2 source started with a step

**Seen.** On the layout of commit cce2f9b the div2 bench gave no output edges at ss and about half of them at
tt, and 14.83 deg at ff. The schematic itself gave 11.6 to 22.2 deg, with its output frequency up to 0.1 %
above half the input. In runs outside the committed benches (the quad bench's deck, cmlbuf a from the tank's
drive, with 100 output periods before the window), the extraction divided at tt and ff but not at ss. There the four
latch outputs sat at 0.89 to 0.91 V with only clock feedthrough on them, and an initial condition of 0.2 V
across the master's outputs did not start it.

**Cause.** Two separate faults.
1. The div2 source was a pulse, so the operating point put one clock side at its low level and the other at
   its high level. quadgen's clock coupling (600 fF into 20 kohm, 12 ns) then carried a 0.4 V differential
   step that had not decayed when the window opened at 23 ns. The source also gave 0.21 V a side behind
   810 ohm, which is the swing seen at the pin and not the source's open-circuit swing, so quadgen saw about
   half of cmlbuf's real drive.
2. The latch outputs carry about 60 fF of wiring in the layout, and the drawn devices bring their junction
   capacitance, which the schematic leaves out (no as, ad, ps, pd). With 800 uA into 700 ohm the output time
   constant came close to half an input period at ss, with a clock of about 0.13 V a side at the clock pairs,
   and the latch no longer regenerated.

**Fix.**
1. The div2 source is a piecewise-linear wave that starts at its mean and repeats from its first peak, with
   the open-circuit swing of cmlbuf fully switched (1 mA into 810 ohm, 0.4 V a side) behind 810 ohm.
2. Each latch tail carries 1.2 mA (24/0.5 um, eight fingers of 3 um) into 470 ohm loads (rppd 2.4/4 um), which
   keeps the swing and cuts the output time constant by a third. The loads moved 0.4 um towards each latch
   centre to keep the EXTBlock space between the two latches. Two other settings were tried first on an
   edited copy of the extraction, outside the committed benches, and are not recorded runs: the tails alone
   at 1.2 mA (700 ohm loads) divided at ss with less duty margin, and 1.6 mA into 350 ohm did not divide.
   The div2 bench on the new layout gives 0.22, 0.19 and 0.21 deg at tt, ss and ff
   (`doc/runs/quadgen_layout.md`). quadgen then draws 7.5 mW at tt, against the first-cut budget of 6 mW.
