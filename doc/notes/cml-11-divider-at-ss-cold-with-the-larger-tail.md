# cml-11: at ss_cold the divider counts 32 for 31 above the fastest band with the replica at 0.42 vdd

**Seen.** With the bias block's own currents and its replica held at vdd/3 (unit tail 91.2 uA at ss_cold) the
chain divided right at ss_cold up to 1.05 times the fastest band and 4.4 GHz, for N = 30 and 31. After the held
drop was raised to 0.42 vdd (113.5 uA at ss_cold, note bias-03), N = 31 counted 32 at 4.266 GHz and 4.4 GHz,
while N = 30 and every point up to the fastest band (4.063 GHz) stayed right (schematic,
`doc/runs/crossings_divider.md` section 6).

**Cause.** Not traced. N = 31 is the only ratio that swallows, which points to the modulus path (MODIN to
the first cell's latches) rather than the FO stage, but no run separates them. The clock swing was 0.177 V a side and the cell
drew 1.73 mW.

**Fix.** Not made. The next step is the first cell's latch and MODIN timing at 4.266 GHz with both tail
currents, then either the held drop or the cell's sizing. The miss is listed as `crossing-divider`.
