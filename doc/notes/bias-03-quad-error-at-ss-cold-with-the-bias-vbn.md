# bias-03: with the bias block's VBN_CML, quadgen's quadrature error at ss_cold is 2.46 deg

**Seen.** The quad bench at ss_cold with 20 mismatch samples gives a worst quadrature error of 2.456 deg and a
spacing sigma of 0.928 deg when VBN comes from the bias block (`--bias-vbn`), against 1.850 and 0.791 deg with
the bench's unit tail held at 100 uA. The limit is 2 deg. The duty stays within 49.15 and 49.49 % in both runs
(schematic, `doc/runs/crossings_quad.md` section 9).

**Cause.** The replica loop holds a unit tail's I x R_L at vdd/3, so at ss_cold (1.14 V, wcs resistors) the unit
tail carries 91.2 uA instead of the bench's 100 uA (`doc/runs/crossings_bias.md`). cmlbuf and quadgen run 9 %
below the current at which quadgen was sized. The clock swing a side at quadgen falls from 0.199 to 0.190 V and
its common mode rises from 0.705 to 0.736 V. The bench's fixed 100 uA gives wcs resistors 9 % more swing than
tt, which the product does not have. Part of the difference between the two runs is sampling, because a deck
with the bias block draws other mismatch samples than one with the bench's loop (`doc/runs/crossings_quad.md`,
section 10).

**Fix.** Made in part. The replica now holds 0.42 x vdd (XRW1 45.4 um, XRW2 and XRW3 31.3 um long), so the unit
tail carries 100.1 uA at ss, 113.5 uA at ss_cold and 125.4 uA at tt (`doc/runs/crossings_bias.md`), and the quad
bench takes VBN from the bias block unless `--bench-vbn` is given. With 20 mismatch samples on the schematic the
worst quadrature error falls to 2.062 deg at ss_cold and is 2.344 deg at ss, so both still miss the 2 deg limit,
and the duty rows hold with 1.2 points to spare (`doc/runs/crossings_quad.md`, section 10). The spacing sigma
at ss is 1.014 deg with the block against 0.920 deg with the bench's loop at the same unit tail current, within
the spread of 20 samples. The schematic overstates the mismatch of quadgen's multi-finger devices (note cml-09),
and the row is judged on the extraction, for which no run with the bias block's VBN_CML has finished. Quadgen
draws 11.07 mW at tt with the new held drop, within its 15 mW, and the IP 21.0 mW.
