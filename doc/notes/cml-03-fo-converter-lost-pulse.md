# cml-03: FO lost a pulse after each divide-by-3 period at ss (AC-coupled CML-to-CMOS stage)

**Seen.** div23_cml's FO came through a cap_cmim into a self-biased inverter (20 kohm rppd feedback), then two
inverters. Chain at ss, 3.75 and 4.4 GHz (`benches/divider.py` deck): right after the swallow, FO stayed high for
two or three input periods, and the chain counted 33-38 instead of 31; CML nodes were right.

**Cause.** Two things. (1) The extra low input period of a divide-by-3 drives the feedback resistor with a full
inverter swing for 227-267 ps; with 20 kohm and 150 fF this moved the floating input by about 40 mV, a third of
its 0.11 V amplitude, so the first stage's output was no longer centred on the next inverter's threshold. (2) At
ss the chain had too little gain for the master's small swing (the coupler first took FF1's master, 0.2-0.3 V).

**Fix.** Feedback 100 kohm (rhigh, for area): R*C = 15 ns, the shift is under 10 mV. The coupler takes the slave
output q1p (larger swing), and the chain has four stages (3/6, 1.5/3, 3/6, 4/8 um), the second small so the
self-biased stage is lightly loaded. Chain at ss divides right at 3.75-4.4 GHz (doc/runs/divider_ss.md); at
4.6 GHz the converter still drops a pulse after a swallow (see the run record: the margin above 4.4 GHz at ss is
small).
