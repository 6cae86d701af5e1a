# bias-02: the 50 us supply ramp at ss_cold stopped on a too small time step

**Seen.** With the replica-loop bias, the pump bench's start-up run from a 50 us supply ramp at ss_cold stopped at
35 us (vdd near 0.8 V) with "Timestep too small ... trouble with node xb.vn". The 1 us ramp at ss_cold and both
ramps at the other corners ran through.

**Cause.** A numerical one. The same deck ran to its end with Gear integration, and with trap when the time step
was held to 0.1 us. Both runs gave the same end values (IREF_VCO 88.28 uA, VBN_CML 0.7250 V) and the same
start time. The default limit on the step was 1.4 us, a fiftieth of the run, and trap then took steps across the
moment at which the amplifiers' tails and the V / R loop come on (vdd near 0.6 V).

**Fix.** `ramp_deck` in `benches/pump.py` holds the time step to the smaller of tr / 200 and 0.1 us. The runs
stay trap, and the start-up is judged as before, from the outputs 20 us after the ramp.
