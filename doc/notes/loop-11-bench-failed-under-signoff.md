# loop-11: the loop benches failed under signoff at tt

**Seen.** The CI run before 2026-12-22 gave no loop figure. Under `signoff` the whole-chip operating point
stopped with `unknown subckt ... sg13g2_inv_1`. With that fixed, the VTUNE-load fit refused a filter capacitance
of 6.03 F at one point.

**Cause.** pll_top's FBC inverters are kit standard cells. Stand-alone decks include the kit's cell library, but
under signoff the netlist holds only the cells that the listed blocks use, so pll_top's inverters were missing.
The second fault came from the run's log. ngspice writes printed figures to stdout, which is buffered in a pipe,
and notes to stderr, which is not. Both went into one pipe, so a gmin-stepping note split the printed
`6.028219e-13` after `6.028219`.

**Fix.** `benches/spicerun.py` includes the kit's cell library ahead of signoff's netlist. Its redefinition of
`sg13g2_dfrbp_1` is the same cell, and ngspice keeps the first definition. stderr is now read apart, and figures
are parsed from stdout alone. Errors are still looked for in both, and the log keeps both.
