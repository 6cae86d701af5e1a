# cml-07: the quad bench measured quadgen before its converters had settled

**Seen.** With the tank's own drive at ss (0.173 V a side through 87.7 ohm), the nominal sample of
`benches/quad.py` read a quadrature error of 0.36 deg, while the same quadgen behind the real vco and coil read
0.009 deg once settled (`python3 benches/quad.py --tank`, ss). The IP-to-QP spacing in the nominal run fell from
90.14 deg at 9.7 ns to 90.02 deg at 17.5 ns, inside the measured window of 8.3 to 18.6 ns.

**Cause.** The window opened 16 output periods in, which was chosen when the divide-by-two was the slowest part
to start (cml-05). Each CML-to-CMOS buffer is AC-coupled through 150 fF into a self-biased first stage with
20 kohm of feedback, and the deck starts from the operating point of the idle divider. The coupling node then
settles to the mean of the switching wave with a time constant near 4 ns, and that tail was read as a
quadrature error. The lower clock swing of the real drive (0.21 V a side at quadgen's input against 0.31 V with
the former 0.4 V stand-in) makes the residue larger.

**Fix.** The window now opens 45 output periods (23.2 ns) in, and the run lasts 66 output periods. The nominal
sample reads 0.006 deg at ss, against 0.009 deg from the tank at the same point (`doc/runs/quad_tank.md`). A
sample takes about 17 s instead of 9 s.
