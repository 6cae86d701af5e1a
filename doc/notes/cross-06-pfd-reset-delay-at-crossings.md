# cross-06: the pfd's reset delay leaves 150-250 ps at the crossings

**Seen.** The pfd bench reads a reset delay (the AND's output N1 falling to RESET_B falling) of 330.8 ps at
ss_cold (ss devices, wcs passives, 1.14 V, -40 C) and 131.2 ps at ff_hot_low (ff devices, bcs passives, 1.14 V,
105 C), against the goal of 150-250 ps at every corner, and exits with status 1 at both
(`doc/runs/crossings_pfd.md`). Every other figure holds there: no dead zone, skew at most 5.02 ps, gain 1.064 to
1.069.

**Cause.** The delay is the RC of XR1 (rhigh, 0.5/2.7 um) and XC1 (cap_cmim, 9.4 fF) read by a skewed inverter.
Note cmos-03 chose rhigh for its temperature coefficient of about -2300 ppm/K, so that at ss (hot) the lower R
offsets the slower gates, and at ff (cold) the higher R offsets the faster ones. The crossings take that away:
slow and cold puts the highest R on the largest C, fast and hot the lowest R on the smallest C. The diagnostic
`CORNER=<corner> python3 benches/cross_diag.py pfd_rc` gives the product R C of the two devices alone:

| corner | rhigh (kohm) | cap_cmim (fF) | R C (ps) | reset delay (ps) |
|---|---|---|---|---|
| ff_hot_low | 5.73  | 8.84  | 50.7  | 131.2 |
| ff         | 8.00  | 8.84  | 70.7  | 156.7 |
| tt         | 9.11  | 9.77  | 89.0  | 200.4 |
| ss         | 9.38  | 10.72 | 100.5 | 242.1 |
| ss_cold    | 13.09 | 10.71 | 140.2 | 330.8 |

The delay is 2.32 R C + 3 ps within +-10.5 ps at all five, so the gates' own spread is now small and the
spread of R C decides the window. R C spans a ratio of 2.77 over the corners and crossings, and the window allows
1.67. (The ss and ff delays are those of `doc/runs/pfd_ss.md` and `pfd_ff.md`, made with 20 fF loads; the loads
lie after RESET_B and do not enter this delay.)

**Fix.** Not made yet. The delay resistor should be rppd instead of rhigh. Its temperature coefficient is small,
so R C spreads only with the process of the resistor and the capacitor: the same diagnostic gives an rppd of
0.5/14 um at 6.49 to 8.07 kohm over all seven corners and crossings, and its R C with XC1 at 57.3 to 86.5 ps, a
ratio of 1.51. At 2.32 R C + 3 ps, an rppd of about 8.4 kohm at tt (0.5 um wide, about 16.3 um long) would
give about 158 to 238 ps, with about 5 % left at each end for the gates' share, which this fit does not
resolve. The pfd bench must then
be rerun at tt, ss, ff and the four crossings.
