# loop-13: the whole-transistor run settles with FB +44.9 ps late at tt

**Seen.** The whole-transistor settling run at tt (filter mode, N = 31, band 2) settles smoothly from FB 1 ns
late to an edge error of +44.9 ps and stays there, so its lock_err is 45.22 ps against 25 ps
(`doc/runs/loop_full_tt.md`, section 3). The loop bench's settling run of the same netlists, with the VCO and
dividers as a phase accumulator, gives 19.63 ps at tt, and its static error is a few picoseconds either side of
zero (`doc/runs/loop_tt.md`).

**Cause, not found yet.** A static phase error is the loop cancelling a net charge on the filter each reference
cycle. +44.9 ps at 150 uA and 8 ns is a net 0.84 uA into or out of the filter. What the whole-transistor run has
and the settling run lacks is the VCO on VTUNE (varactor and tank leakage, VCO ripple coupled back through the
varactors), the real divider's FB edge at the PFD, and the supply current of the VCO, buffers and dividers in
the same deck. None of these was measured apart.

**Fix.** Not made. The next step is the DC current that the VCO draws from VTUNE at the lock point, the pump's
mean current in the last microsecond of this run, and FB at the PFD's input against FB at the divider's output.
