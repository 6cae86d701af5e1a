# cpfix-05: lock error at ss in fallback mode after the make-before-break rework

**Seen.** In the CI run of 2026-12-22 (`doc/runs/ci_2026-12-22.md`), the first loop run with the make-before-break
pump, lock_err_fallback gave 33.31 ps at ss against the 25 ps limit. The filter mode gave 22.39 ps there, and
both modes were met at tt and ff (17.85 to 21.98 ps).

**Cause.** The down-side trim of note cpfix-04 acts about 1.5 times as strongly at ss as at tt. At ss
cp_offset reads +8.5 ps at VMID and +14.2 ps at 0.85 V (`doc/runs/cp_offset_ss.md`), against +4.1 and +3.9 ps at tt.
pll_top's loads add their own part in the loop. This was not run alone in fallback mode at ss, so the share of each part in the 33 ps
is not measured.

**Fix.** Not made yet. The trim device XMDD2N is to be shortened so that the ss offset at 0.85 V falls within
about +-12 ps, with cp_offset rerun at tt, ss and ff and the loop benches at ss. The row stays on the pending list
until then.
