# cml-08: quadgen resized for matching, still 5.0 deg worst of 20 at ss

**Seen.** With quadgen's clock inputs AC-coupled and its devices about twice as large, 20 mismatch samples at ss
(cmlbuf a driven like the tank, mismatch in both blocks) give a worst quadrature error of 5.03 deg (limit 2) and
a spacing sigma of 1.59 deg, against 7.02 and 2.87 deg before. Duty stays within 49.26 to 50.05 % and the
nominal duty sits at 49.66 to 49.68 % at tt, ss and ff. These are schematic figures
(`doc/runs/quad_resize_ss.md`).

**Cause.** AC coupling removes cmlbuf's offset from the clock pairs (0.06 deg of spacing sigma from cmlbuf a
alone in attempt a2). What remains is delay mismatch. Each converter stage is a self-biased inverter near weak
inversion at ss, so a threshold shift of a few millivolts changes its current and delay by a few percent, which
moves both edges of an output together. The duty cycle is held by the cross-coupled outputs, and the spacing is
not. Doubling every device cut the spread by about a quarter, and the latches and clock pairs lose swing as the
load grows, so sizing alone will not reach 0.6 deg within the power budget.

**Fix.** Made: clock AC coupling, both converter stages AC-coupled and self-biased, cross-coupled outputs, and
larger latches, clock pairs and converters (5.53 mW at tt). Not made: a converter whose delay is set by a tail
current and resistors rather than by an inverter's bias, such as a CML preamplifier ahead of the inverters, or
retiming of the four outputs. The quad_err row stays unmet.

**Made since.** Each latch drives a CML preamplifier on a VBN tail, AC-coupled into one self-biased inverter per
output (commit a49be4a, 12 attempts in `doc/runs/quad_converter_ss.md`). The extraction meets the quad_err row
at ss with 1.48 deg worst of 20 and a spacing sigma of 0.55 deg (`doc/runs/quad_extracted_ss.md`), and quadgen
draws 10.4 mW at tt on the schematic.
