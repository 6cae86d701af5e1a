# cross-11: with the trim at L = 0.35 um the pump's offset at ff reaches -14.1 ps at 0.35 V

**Seen.** This miss is at a sign-off corner, not a crossing. It was found in the runs made for the crossing
records. After the down-side trim XMDD2N was shortened from L = 0.4 um to 0.35 um (commit 3d68c44), cp_offset
reads -14.07 / -4.03 / -7.40 ps at 0.35 V / VMID / 0.85 V at ff, against -11.91 / -2.60 / -2.23 ps before. The
offset at 0.35 V now lies 2 ps beyond the aim of about +-12 ps of note cpfix-05. The same change brought ss at
0.85 V from +14.2 to +3.4 ps, as intended (`doc/runs/cp_offset_ff.md`, `cp_offset_ss.md`).

**Cause.** The shorter trim lengthens the down pulse less at every VCP and every corner, so every offset moved
towards FB early, by 0.4 to 10.8 ps. Over the window the offsets now span -14.1 to -4.0 ps at ff (midpoint
-9.1 ps), -9.2 to +8.6 ps at ss (midpoint -0.3 ps) and -9.3 to +3.3 ps at tt (midpoint -3.0 ps). The midpoints
lie 8.8 ps apart between ss and ff, so a single trim length that shifts all corners alike cannot centre ff
without pushing ss at VMID towards +17 ps.

**Fix.** Not made yet. The spread between the corners must shrink before the trim is re-centred. The largest
part at ss_cold is dynamic (note cross-09), and the same runs with waveforms at ff and 0.35 V would show which
edge carries the extra up charge there. A trim whose delay follows the pump's own edges over corners (a
capacitor on the slow node rather than a long channel) is the candidate. Until then L = 0.35 um and 0.4 um trade
ss at 0.85 V against ff at 0.35 V. With 0.35 um the loop benches met lock_err at every corner, landing between
0.51 and 0.64 V (`doc/runs/ci_2026-12-22_1609.md`).
