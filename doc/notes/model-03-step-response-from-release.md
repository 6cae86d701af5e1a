# model-03: the model's step response started from a loop that was already at the lock frequency

**Seen.** The loop bench compares its settling run with `step_response` of model/lock.py (rows step_err_filter
and step_err_fallback, the specification's 20 %). The model refused the bench's block figures, which hold f(VTUNE)
of the landing band alone and null rows for the other bands. With filler rows in their place, the model's edge
errors left the settling run's by far more than 20 % of the 1 ns step, the most at ss.

**Cause.** `step_response` started the loop in lock at the given VTUNE. It moved the whole VCO curve so that
f(band, vtune0) was exactly N fref and then applied the phase step. The settling run does something else. VFORCE
holds VCP, C1 and VTUNE at VMID until release, and the VCO then runs at its own f(VMID), which is off N fref by
Kvco times the distance from VMID to the lock point. At tt in fallback mode (band 4, N = 30) the bench's block
figures give f(0.601 V) = 3.7609 GHz against 3.75 GHz, so FB drifts 23 ps earlier every reference cycle until
the loop answers, and VTUNE has to travel down to 0.572 V. At ss in fallback mode the drift is 47 ps a cycle. The transistors therefore see a phase step and a frequency step
together, while the model saw the phase step alone. The static phase error that the model added to the first edge
was a second, smaller departure, because the settling run's first edge is the measured step itself.

**Fix.** `step_response` now starts as the settling run does. Every filter node is at vtune0, the VCO runs at
f(band, vtune0) from the block figures, and the first FB edge is the given step from the first REF edge.
`check_blocks` takes a null row for a band that was not measured and refuses only a band that is asked for. The
lock-time run still needs every band. The model now follows the settling runs within 3.96 to 6.46 % of the step
at tt and ss (doc/runs/model_step.md).
