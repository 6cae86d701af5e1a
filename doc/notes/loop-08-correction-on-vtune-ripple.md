# loop-08: the ten-cycle correction was read on VTUNE's ripple

**Seen.** In the first ten-cycle run of the reworked loop bench (tt, fallback, band 5) the correction read from
single VTUNE samples 0.5 ns before each REF edge came out at -12.6 mV, the wrong way, while the mean of VTUNE
over 4 ns windows rose by 0.7 mV over the same cycles. The CI figures of 21:29 UTC (18.5 and 18.0 mV at tt) were
read the same way.

**Cause.** VTUNE carries the varactors' own ripple at 2 f0, about 78 mV peak to peak at tt, and smaller parts
locked to the divider's edges. FB's phase moves by tens of picoseconds over the ten cycles, so each sample lands
on another part of the ripple and the difference of two samples is mostly ripple.

**Fix.** The bench averages VTUNE over the two VCO cycles that end 0.5 ns before each REF edge
(`mean_before` in benches/loop.py). That window holds whole periods of f0 and 2 f0 and sits at the same phase
to REF in every cycle. With the start of loop-09 the correction reads 4.0 to 5.7 mV at tt and ss for a 100 ps
error, most of it the pump's mean current times R1 (`doc/runs/loop_tt.md`, `doc/runs/loop_ss.md`).
