# logic-05: the d_cosim time reversal came back at ss with the extracted quadgen

**Seen.** In the CI run of 2026-12-22 22:26 UTC (commit 9ddda03, `doc/runs/ci_2026-12-22_2226.md`) both loop
benches stopped at ss with `Error: time reversal (1.76131e-07->1.761223341e-07) in Icarus Shim VPI!`, at the
pump's enable 176 ns into the settling run, as in note logic-04. The 200 ps output ramps had passed at ss in the
runs before. Every other corner and bench ran through.

**Cause.** The settling run holds no quadgen, but its phase accumulator and VTUNE load come from the staircase on
pll_top, which now holds the extracted quadgen. The fit moved slightly, and with it the time steps around the
enable edge, so ngspice again rejected a step just after the logic had moved on. The 200 ps ramp of note
logic-04 moved the reversal rather than removing its cause, which is the shim's lack of a step back.

**Fix.** A settling run that ends in a time reversal is made again from the start with the next output ramp of
`LOGIC_RAMPS` in `benches/loop.py` (200, then 300, then 150 ps). The bench prints the reversal and the ramp it
used, and any other error, or a reversal with the last ramp, still ends the bench. The ramp moves the enable's
timing by under 0.1 ns through the bench shaper, and no figure depends on it.
