# model-02: the bandwidth fell 0.1 % below 1.0 MHz at ss and -40 C

**Seen.** With R1 centred on the three corners (4.27 kohm), the model bench at the crossing ss_cold (ss, 1.14 V,
-40 C) gave bw_filter_mhz = 0.9991 at the low landing end of N = 30 (doc/runs/model_sweep.md, first sweep).

**Cause.** Icp R1 at ss_cold is 7 % below its value at ss and 105 C: the pump gives 117 uA against 123.4 uA
while R1 falls only from 4.76 to 4.65 kohm. The rppd in the bias cancels the resistor corner but not the
temperature drift of the pump's current, and with the VCO's gain spread of 1.9 over the landing ranges the
corners alone left 1.1 % of margin at each edge.

**Fix.** R1 centred on all nine cases, the corners and the six crossings: 4.29 kohm, with C1 and C2 scaled to
keep the zero and the ratio. fc now spans 1.005 to 1.99 MHz. The margin of 0.5 % at each edge is open: holding
Icp R1 over temperature in the bias, or a narrower landing range (W = 256), would widen it.
