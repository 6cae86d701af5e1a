# spur-01: the spur bench judged ref_spur at the quadrature outputs

**Seen.** The spur bench printed `ref_spur_dbc` as the spur at the quadrature outputs, 6 dB below the spur at
the VCO for the same VTUNE ripple and gain. The locked row describes the spur at the VCO. The planted pump slip
(cp_sink_leg_decimal) was caught at the outputs by 2.1 dB at tt and 0.3 dB at ff and not at ss
(`doc/runs/spur_fault.md`).

**Cause.** The bench followed the quadrature outputs where the other clock rows are judged, and the row's own
description was not read against it.

**Fix.** `ref_spur_dbc` is now the spur at the VCO, and `ref_spur_out_dbc` the spur at the outputs beside it
(commit ec1c0ff). The clean design meets the row by 41.25 dB at its worst corner (ff), and the slip is caught at
all three corners (-31.87, -34.56 and -33.67 dBc) in the CI run of 2026-12-23 06:36 UTC.
