# cml-12: the quad bench spent most of its time settling at the window's time step

**Seen.** In the CI run of 2026-12-24 03:35 UTC the quad bench's 20 mismatch samples at ss took about 94
core-minutes (283 core-s a sample with 8 samples at once), the largest share of CI after the loop benches. Each
sample also took its tank drive from a table keyed by the corner's name, which holds no entry for an `at` point.

**Cause.** Each sample was one transient at 200 steps an input cycle from the operating point to the end of the
window. The window needs that step, because the quadrature error is read from edge times to a few millidegrees,
but 45 of the run's 66 output periods only settle the coupling nodes of quadgen's converters (cml-07). The run
therefore spent about two thirds of its time steps on output periods that are never measured.

**Fix.** The run is made in two parts. The settling part runs at 50 steps an input cycle to 10 output periods
ahead of the window, on the window's time grid. The second part starts from the voltage of every circuit node at
that instant (an `.ic` line from the first part's last point) with the sine sources shifted by the phase they
had reached, and runs at 200 steps a cycle through the 10 run-in periods and the window. Device-internal nodes are
left to the operating point under those values. Both parts print the
threshold shift of four transistors of cmlbuf and quadgen, and the bench fails if they differ, so a sample's
mismatch is the same in both parts. The drive is measured once a point (`benches/tank.py`) and shared by the
bench runs of one signoff run. With a run-in of 2 periods a sample took 154 to 179 core-s against 283.

**Run-in.** The restart does not decay within 2 output periods. On sample 15 at ss the two-part run with a run-in of
2 periods read a quadrature error 0.105 deg above the single transient (1.5604 against 1.4552 deg), with either
50 or 100 steps a cycle in the settling part, and 0.021 deg above it with a run-in of 10 periods. The bench
therefore restarts 10 output periods ahead of the window, at 183 core-s a sample against 275.5 for the single
transient. The costs and figures are in `doc/runs/quad_cost.md`, and the 20 samples with the run-in of 10 in the
CI record named by the README.
