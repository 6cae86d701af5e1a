# logic-01: pll_ctrl counted about twice as many FBC edges under d_cosim as in Icarus alone

**Seen.** The d_cosim deck (`tb/cosim/pll_ctrl_cosim.cir`), with FBC held at exactly 125 MHz, ended with band
111, cal_fail set and the loop parked. The search counts were 216, 256 and 181 against the 128 that the same RTL
counts in Icarus alone, and BIAS took 6.9 ns a cycle instead of 8 ns.

**Cause.** The adc_bridge was set with in_low = 0.4 vdd and in_high = 0.6 vdd. Between the two it passes an
unknown, so every rising edge of REF and FBC reached Verilog as 0, x, 1, and `posedge` fires on both steps.
d_cosim's own output delay of 1 ns (the default of its delay parameter) also put every output 1 ns late.

**Fix.** The deck's adc_bridge has in_low = in_high = vdd/2, and the d_cosim model has `delay=10p`. The search
then takes 642 cycles and lock 257 cycles after ACQUIRE, as in Icarus. Any deck that runs pll_ctrl by d_cosim,
the loop bench's settling run included, needs both settings (datasheet `rtl/README.md`, section 8).
