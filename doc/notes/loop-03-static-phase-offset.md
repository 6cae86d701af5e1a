# loop-03: the loop locked with FB about 28 ps early (lock error 29 ps against 25 ps)

**Seen.** Settling run at tt (transistor bias, pfd, cp, lf; phase accumulator): the edge error settled from
1 ns to about -28 ps and stayed there; the row lock_err allows 25 ps.

**Cause.** A static phase offset: the pump puts a net charge of about 2-3.5 fC into VCP each cycle in lock
(charge injection and feedthrough of the steering switches while UP and DN both switch; doc/runs/pump_*.md
measured 0.28-0.68 uA net), which the loop cancels by q/Icp of phase, about 20-25 ps at Icp = 150 uA; the PFD's
long reset overlap (388-681 ps, most of it the kit flip-flop's reset-to-Q) adds the pump's up/down mismatch.

**Fix.** The pump's switching was redesigned for a net charge below 0.5 fC a cycle (benches/cp_offset.py,
doc/runs/cp_offset_*.md); the outcome is in the loop bench's runs.
