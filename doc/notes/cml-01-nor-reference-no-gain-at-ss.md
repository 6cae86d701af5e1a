# cml-01: div23_cml's first flip-flop did not toggle at ss or tt (single-ended NOR master, too little gain)

**Seen.** First cut of `spice/div23_cml.sp`: six CML latches, each master a NOR of single-ended inputs
(parallel NMOS on one side, a gate at VDD - I*R/2 on the other), 250-350 uA tails, 1.15-1.65 kohm loads,
4 um data devices. Runs of the cell alone (MODIN = 0, so it only divides by 2,
bench clock 0.75 V common mode, 0.25 V peak): at ss FO never toggled, not even at 1 GHz; at tt it stopped at
4.4 GHz; ff worked. The slave outputs sat 0.05-0.1 V apart, near the reference.

**Cause.** Q1 at the reference level is an operating point of the divide-by-2 loop (the master compares Q1 with
VDD - I*R/2). With a single-ended input the master gets half the swing, the 4 um devices ran at 34 uA/um
(gm/Id about 8 /V at ss) and the tails were starved (tail node about 0.2 V under a 0.75 V clock common mode), so
the loop gain around that point was below one at ss: the balanced state was stable and the noise-free
simulation stayed there. A second NOR input on the same side (Q2, low) also pulls the balance point off.

**Fix.** Larger swing and gain in FF1: 450 uA tails (4.5 unit tails), 1.3 kohm loads (I*R about 0.55 V), 8 um
data devices, 12 um clock devices (lower Vgs, more tail headroom). Only FF1's master keeps the reference-side NOR
(NOR(Q1, Q2)); FF2 and FF3 became differential latches with a wide CMOS-level override device (not P, not MS),
which need no reference, and run at 250 uA with 2.35 kohm (same I*R), 4 um data and 8 um clock devices: with
all six latches at 450 uA the cell took 3.15 mW at tt against its 2.5 mW budget; now 2.47 mW. Checked in the divider bench at ss, tt and ff (doc/runs/divider_<corner>.md).
