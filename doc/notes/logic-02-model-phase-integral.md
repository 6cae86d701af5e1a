# logic-02: the loop model's proportional path was 2.6 times too strong

**Seen.** The first known-answer test of `model/lock.py` (a loop with only R1 and C1, against the closed-form
second-order phase error) failed: after a 100 ps phase step the model's error fell by 5.4 ps a reference cycle
where the closed form falls by 2.1 ps, a 66 % difference at edge 19.

**Cause.** The VCO phase over each integration step was taken as the trapezoid of f(VTUNE) at the two ends of
the step. With a small C2, VTUNE jumps by Icp R1 within a picosecond when the pump turns on and falls back when
it turns off. The trapezoid spread each jump over the whole step, so the 0.5 ns overlap after the pump pulse
gained as much phase as the pulse itself.

**Fix.** The filter's solution is modal and exact for a constant pump current, so the mean VTUNE over a step
is now integrated from the same modes, and the phase gained is the step length times f(mean VTUNE). The divider
edge inside a step is found by Newton iterations on that phase. The test now agrees within 2.0 % of the step,
and a factor of 2 in Icp moves it by 29 % (`tests/test_lock.py`).
