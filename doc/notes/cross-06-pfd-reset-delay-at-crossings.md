# cross-06: the pfd's reset delay leaves 150-250 ps at ss_cold and ff_hot_low

**Seen.** The pfd bench reads a reset delay (the AND's output N1 falling to RESET_B falling) of 330.8 ps at
ss_cold (ss devices, wcs passives, 1.14 V, -40 C) and 131.2 ps at ff_hot_low (ff devices, bcs passives, 1.14 V,
105 C), against the goal of 150-250 ps at every corner, and exits with status 1 at both. At ss_bcs and ff_wcs
it holds (173.8 and 238.7 ps). Every other figure holds at all four crossings: no dead zone (error at +-5 ps at
most 1.68 ps against 2.5), skew at most 5.02 ps, gain 1.064 to 1.069, power at most 91.2 uW
(`doc/runs/crossings_pfd.md`).

**Cause.** The delay is the RC of XR1 (rhigh, 0.5/2.7 um) and XC1 (cap_cmim, 9.4 fF), charged through the
PMOS MRa and read by a skewed inverter. Note cmos-03 chose rhigh for its temperature coefficient of about
-2300 ppm/K, so that at ss (hot) the lower R offsets the slower gates, and at ff (cold) the higher R offsets the
faster ones. The crossings take that pairing away. Slow and cold puts the highest R on the largest C and the
slowest gates, and fast and hot puts the lowest R on the smallest C and fast gates. The diagnostic
`CORNER=<corner> python3 benches/cross_diag.py pfd_rc` gives R and C of the two devices alone:

| corner | rhigh (kohm) | cap_cmim (fF) | R C (ps) | reset delay (ps) |
|---|---|---|---|---|
| ff_hot_low | 5.73  | 8.84  | 50.7  | **131.2** |
| ss_bcs     | 5.73  | 8.84  | 50.7  | 173.8 |
| ff         | 8.00  | 8.84  | 70.7  | 156.7 |
| tt         | 9.11  | 9.77  | 89.0  | 200.4 |
| ss         | 9.38  | 10.72 | 100.5 | 242.1 |
| ff_wcs     | 13.09 | 10.71 | 140.2 | 238.7 |
| ss_cold    | 13.09 | 10.71 | 140.2 | **330.8** |

R C spans a ratio of 2.77 over the corners and crossings, against the window's 1.67, because rhigh alone moves
by a factor of 2.28 between 105 C with bcs and -40 C with wcs. At equal R C the ss devices add a factor of
1.33 (50.7 ps) to 1.39 (140.2 ps) over the ff devices. Between ss and ss_bcs, whose gates are the same, the
delay moves 1.37 ps for each ps of R C, which leaves about 104 ps to the gates at ss. The ss and ff delays are
those of `doc/runs/pfd_ss.md` and `pfd_ff.md`, made with 20 fF loads. The loads lie after RESET_B, so they do not
enter this delay.

**Fix.** Not made yet. The delay resistor should be rppd instead of rhigh, so that R no longer swings with
temperature. The same diagnostic gives an rppd of 0.5/14 um at 6.49 to 8.07 kohm over all seven corners and
crossings, and its R C with XC1 at 57.3 to 86.5 ps, a ratio of 1.51. That alone is not enough, because the gate
part (about 60 to 140 ps when the fits above are taken at face value) spreads by more than the window allows.
The delay must therefore also be made mostly RC, with a larger R C and a faster reader, so that the gates add
about 7 % at most. The estimate from the ss and ff slopes (1.37 against 1.28 ps a ps of R C) is that a pure R C
share on rppd would spread by about 1.51 x 1.07 = 1.62. That fits inside 150-250 ps only if the delay is centred
near 194 ps and the reader adds almost nothing, so the margin is small. The other way out is a wider goal. The
dead zone and gain hold at 131 ps, and a reset of 331 ps lengthens the overlap to 769 ps, so the architecture
could set the window from the pump's turn-on time and the overlap's share of the static offset. Either choice
needs the pfd bench rerun at tt, ss, ff and the four crossings.
