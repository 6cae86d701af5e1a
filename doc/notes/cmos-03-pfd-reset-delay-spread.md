# cmos-03: pfd reset delay spread over the corners (150-250 ps window missed)

**Seen.** First cuts of `spice/pfd.sp`, delay from the AND (NAND of the flops' Q) to RESET_B, runs at pe = 0
(deck of `benches/pfd.py`, tt/ss/ff):
- NAND -> resistive-pull-up inverter (rppd 5 kOhm, 9 fF cap_cmim) -> three inverters: 345 ps at tt, far too long;
  the NAND (0.6/0.8 um, loaded by the RC stage's gates) took 100 ps on its own.
- NOR of the flops' Q_N with rppd in its pull-up, one inverter: 193 ps ff to 326 ps ss, a ratio of 1.69 against
  the window's 1.67.
- the same with rhigh: 1.63, and with the NAND first: from Q 1.76 with rppd.

**Cause.** Only the RC part tracks the corners mildly (rppd +-10 % with +170 ppm/K, cap_cmim +-10 %: about
1.5x from ff to ss); the MOS parts (NAND, the PMOS in series with R, the inverter that reads the slow RC ramp)
slow down about 2x from ff to ss. Any design whose MOS share was more than about a third of the delay left the
window at one end. The RESET_B inverter with a balanced threshold added 70-100 ps reading the slow ramp.

**Fix.** Delay measured from the AND's output (N1) as the architecture states it. A 4 um PMOS in series with the
R (small on-resistance), rhigh instead of rppd (its -2300 ppm/K TC makes R 1.04x at ss and 0.87x at ff, against
1.12x and 0.89x for rppd), a skewed RESET_B inverter (0.6/2 um, low threshold) read the RC ramp early, and a fast
release through an NMOS on the RC node. Result in doc/runs/pfd_<corner>.md.
