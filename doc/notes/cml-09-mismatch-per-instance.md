# cml-09: the schematic's mismatch overstates quadgen's multi-finger devices

**Seen.** The preamplifier converters of quadgen give a spacing sigma of 0.92 to 1.19 deg at ss on the
schematic, and 0.55 deg on the extraction of the same design (quad_err 1.48 deg worst of 20 against 2.09 to
2.81 deg). The clock pairs alone give 0.87 deg on the schematic (`doc/runs/quad_converter_ss.md`,
`doc/runs/quad_extracted_ss.md`).

**Cause.** The kit's mismatch model varies each instance's width and length by 4 nm and 2 nm sigma, apart from
its area-scaled threshold and mobility terms. The schematic writes a device of eight fingers as one instance,
so all eight fingers move by one draw. Magic's extraction writes every finger as an instance of its own, and
their draws average. At L = 0.13 um the length term is 1.5 % a draw. With each clock device split into eight
one-finger instances the clock pairs' share falls to 0.58 deg.

**Fix.** The rows are judged on the extraction, as before. Schematic mismatch studies of short multi-finger
devices are read as an upper bound, or run with the fingers written out.
