# loop-09: VTUNE relaxed through R3 during the ten cycles

**Seen.** The ten cycles at tt in fallback mode (band 5) started in lock, but VTUNE fell by about 2 mV over the
first 30 ns and then crept back, and the correction read 0.34 mV against the specification's 0.5 mV.

**Cause.** The whole-chip runs start the VCO from its DC point. As the amplitude builds up, the varactors' mean
channel charge changes and pushes about 3 mV onto VTUNE, which then relaxes into C2 and C1 through R3 with a
time constant of about 38 ns (R3 with C3 and the VCO's 1.5 pF). The compared cycles fall inside that relaxation,
and its fall cancels most of the loop's own correction, which reads 4.3 mV in the same case once the start is
mended.

**Fix.** The staircase sees the push as VTUNE's offset above the held VCP in its first window. The bench takes it
back to the start with R3 and the C at VTUNE measured by .ac, and starts the ten cycles with VTUNE that much
below VCP and C1, so that the start-up lifts VTUNE to the lock voltage and nothing is left to relax. The start
is checked at the first compared edge (VTUNE within 3 mV of the fitted lock voltage, FB within 20 ps of its
100 ps).
