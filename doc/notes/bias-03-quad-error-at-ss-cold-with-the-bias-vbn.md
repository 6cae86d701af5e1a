# bias-03: with the bias block's VBN_CML, quadgen's quadrature error at ss_cold is 2.46 deg

**Seen.** The quad bench at ss_cold with 20 mismatch samples gives a worst quadrature error of 2.456 deg and a
spacing sigma of 0.928 deg when VBN comes from the bias block (`--bias-vbn`), against 1.850 and 0.791 deg with
the bench's unit tail held at 100 uA. The limit is 2 deg. The duty stays within 49.15 and 49.49 % in both runs
(schematic, `doc/runs/crossings_quad.md` section 9).

**Cause.** The replica loop holds a unit tail's I x R_L at vdd/3, so at ss_cold (1.14 V, wcs resistors) the unit
tail carries 91.2 uA instead of the bench's 100 uA (`doc/runs/crossings_bias.md`). cmlbuf and quadgen run 9 %
below the current at which quadgen was sized. The clock swing a side at quadgen falls from 0.199 to 0.190 V and
its common mode rises from 0.705 to 0.736 V, and the converters' spacing spreads more with the same mismatch. The
bench's fixed 100 uA gives wcs resistors 9 % more swing than tt, which the product does not have.

**Fix.** Not made. Either the held drop rises (vdd/3 sets 102.5 uA at tt, and a tenth more would bring ss_cold
to about 100 uA but raise ff to about 137 uA), or the held reference stops following vdd (a bandgap on the kit's
npn13G2 gives back the 5 % of low supply), or quadgen is sized for the held swing. In every case the quad bench
must take its VBN from the bias block at ss and at the crossings, because at ss the block's unit tail is
82.5 uA, not the bench's 100 uA, and the locked quad rows at ss have not been judged with it.
