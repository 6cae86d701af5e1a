# cross-12: at ss_bcs the pump's up/down mismatch reaches 2.16 % at code 3 at the window's top

**Seen.** The pump bench at ss_bcs (ss devices, bcs passives, 1.14 V, 105 C) gives a largest up/down mismatch
of 2.16 % against the architecture's 2 %, at code 3 (300 uA) and VCP = 0.890 V, the top of the window (Iup
334.4 uA, Idn 327.3 uA). At 0.841 V the same code is at +0.87 %, and codes 0 to 2 stay at 1.74 % or less. At ss
the same point gives 1.70 % (`doc/runs/pump_ss.md`), and at ss_cold and ff_hot_low 0.87 % and 1.50 %
(`doc/runs/crossings_pump.md` section 4).

**Cause.** Not traced to a device. The mismatch grows only in the last 50 mV below vdd - 0.25 V and with the
code, as at every corner, so it is the up side's headroom: at VCP = 0.89 V the PMOS sources and their steering
switch have 0.25 V, and the replica loop holds Iup = Idn only while the up source stays saturated. ss devices
at 105 C have the largest saturation voltage, and the bcs resistors raise IREF_CP, the V/R current, from about
50 uA to 51.6 uA, so code 3 carries more current through the same headroom than at ss.

**Fix.** Not made yet. The up sources and the up steering switch at code 3 need a lower saturation voltage at
the window's top, for example by wider source fingers at the same current. That changes the replica's match
and the offset, so the pump, vforce and
cp_offset benches must then be rerun at tt, ss, ff and the four crossings. Code 3 is not the code the loop runs
at (code 1: 1.40 % at the same point), so the loop is not affected until code 3 is used.
