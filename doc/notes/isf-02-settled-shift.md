# isf-02: the settled phase shift of each kick could not be separated at a kick every two cycles

**Seen.** The first ISFs from the VCO at ss took each kick's settled shift from a fit of one decaying mode
shared by all kicks. Those values scattered from kick to kick: the tank's ISF had an rms of 1.03 in filter mode
with kicks of 0.5 % of q_max and 1.50 with 0.25 % (a unit cosine has 0.71), and in fallback it stayed near zero
from 60° to 130°, where cos(φ) falls from 0.5 to -0.64. The same fit's shift one period after each kick followed
cos(φ) within 0.12 rms in filter mode and 0.06 in fallback.

**Cause.** After a kick the envelope and the tail node recover with a decay of 0.35 /ns in filter mode and
1.0 /ns in fallback (ss), that is over 11 and 4 cycles, while the kicks come 2.06 cycles apart. Each kick's
settled step then trades against its neighbours' recovery terms with hardly a change of misfit, and the fit
can't tell them apart.

**Fix.** The ISF is read one period after each kick, where the crossings pin the fit; this is also the ISF that
the tail-capacitor formulas describe, whose α carries the tail's recovery within one period. The settled
values stay in the output as `gamma_rms_*_settled` and in the plot, and no phase-noise figure uses them. The
phase that the envelope's slower recovery adds through amplitude-to-phase conversion is therefore not in L. A
schedule that let each kick settle would need about 40 cycles a kick in filter mode, about ten times this
run's length.
