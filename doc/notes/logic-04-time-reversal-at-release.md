# logic-04: a time reversal in the d_cosim shim ended the settling run at ss

**Seen.** With the settling run shortened to a BIAS wait of 16 REF cycles, the fallback run at ss (N = 30)
stopped at the pump's enable, 176 ns into the run, with `Error: time reversal (1.76129e-07->1.761201651e-07) in
Icarus Shim VPI!` from d_cosim. The same deck run alone gave the same error at the same instant.

**Cause.** Icarus Verilog can't step back in time. When ngspice rejects an analog time step after the logic
has been evaluated at a later time point, the shim reports the reversal. The logic's outputs reached the
bench as dac_bridge ramps of 50 ps, and the pump's enable edge, sharpened further by the bench shaper, made
ngspice cut back a step just after the logic had moved on.

**Fix.** The dac_bridge ramps over 200 ps in both directions. The bench shaper still gives the pump a gate's
edge, so the enable's timing moves by under 0.1 ns and no figure depends on it. The same deck then ran past
the enable without error. A longer input delay of the adc_bridge (100 ps) did not help and moved the reversal
to 160 ns. Any reversal that remains still ends the run as an error, so it can't pass unseen.
