# isf-01: kicks of 0.5 % of q_max were not small enough on the known tank

**Seen.** First run of `isf/run.py` at ss, kicks of 0.5 % of q_max at 205 steps a cycle. On the known tank
(an LC with a cubic negative conductance, Q near 80) the kicks' ISF lay 0.022 from cos(φ) at its worst kick,
over the 0.02 the fixture allows. Halving the kick moved the ISF by 0.0107, over the 0.01 limit (half the
fixture's tolerance). Halving the step moved the kick phases by about half a step (0.015 rad) and the ISF,
read at equal phases, by 0.003.

**Cause.** Each kick changes the amplitude by up to its own share of q_max, and the fixture's amplitude returns
with a time constant of C / (g1 - 1/R), about 34 ns, while the 16 kicks span about 8.5 ns. The kicked run's
amplitude before each kick was up to 2.1 % above the reference's, so later kicks met a larger q_max than the
one they are scaled by, and the error grew in proportion to the kick.

**Fix.** Kicks of 0.25 % of q_max (`KICK_FRACTION`). The known tank then lies 0.011 from cos(φ), halving the
kick moves its ISF by 0.005 and halving the step by 0.003. The check runs in every `isf/run.py` (figures
`known_tank_*`), and `isf_change` reads the other run at its own kick phases so that the half-step run's
phase offset is not counted as a change of Γ.
