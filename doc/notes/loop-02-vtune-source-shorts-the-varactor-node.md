# loop-02: the VCO ran 0.8 % slow in the closed loop against its open-loop fit

**Seen.** Ten cycles on transistors started "in lock" from the fitted lock voltage: FB came every 8.05 ns, not
8.00 ns, and the phase error grew 60 ps in ten cycles.

**Cause.** The open-loop fit held VTUNE itself with a bench source. The varactors' source and drain sit on
VTUNE, which carries their common-mode (2 f0) current: an ideal source grounds that node at RF, while in the
loop it sits behind R3 and C3. The two read different effective capacitances, about 30 MHz apart; the vco
bench's 15 fF stand-in loads on the buffers added to the difference.

**Fix.** The loop bench measures f(VTUNE) on pll_top itself, with every block loading the tank, and holds VCP
(the pump's node) with the bench source, so VTUNE sits behind R3-C3 exactly as in lock. A first open-loop pass
of the ten-cycle run then measures FB's frequency at the fitted voltage and moves VTUNE by the fitted gain.
