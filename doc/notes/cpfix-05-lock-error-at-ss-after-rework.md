# cpfix-05: lock error at ss in fallback mode after the make-before-break rework

**Seen.** In the CI run of 2026-12-22 (`doc/runs/ci_2026-12-22.md`), the first loop run with the make-before-break
pump, lock_err_fallback gave 33.31 ps at ss against the 25 ps limit. The filter mode gave 22.39 ps there, and
both modes were met at tt and ff (17.85 to 21.98 ps).

**Cause.** The down-side trim of note cpfix-04 acts about 1.5 times as strongly at ss as at tt. At ss
cp_offset reads +8.5 ps at VMID and +14.2 ps at 0.85 V (`doc/runs/cp_offset_ss.md`), against +4.1 and +3.9 ps at tt.
pll_top's loads add their own part in the loop. This was not run alone in fallback mode at ss, so the share of each part in the 33 ps
is not measured.

**Fix.** The trim device XMDD2N (the NMOS of the DN copy's second inverter) was shortened from L = 0.4 um to
0.35 um. Two lengths were tried at the window top and at VMID, each corner alone, with
`CORNER=<corner> CPOFF_POINTS=0v85,mid BENCH_WORKERS=1 python3 benches/cp_offset.py` on 2026-12-22 (L = 0.4 um
from `doc/runs/cp_offset_<corner>.md`). The offsets in ps (FB late positive) are listed below as VMID / 0.85 V.

| XMDD2N length | tt | ss | ff |
|---|---|---|---|
| 0.40 um (before) | +4.1 / +3.9 | +8.5 / +14.2 | -2.6 / -2.2 |
| 0.35 um (kept)   | +3.3 / -3.3 | +8.5 / +3.4  | -4.0 / -7.4 |
| 0.30 um          | +2.4 / -10.2 | +8.5 / -7.1 | -5.5 / -12.4 |

At 0.35 um every corner stays within about 12 ps at both points. The full bench at 0.35 um
(`doc/runs/cp_offset_<corner>.md`) moved the 0.35 V point too, from -7.6 / -8.8 / -11.9 ps to -9.3 / -9.2 /
-14.1 ps at tt / ss / ff, so ff at 0.35 V lies 2.1 ps beyond the aim of about 12 ps. The loop lands near 0.62 V
at ff. The offset at VMID at ss (+8.5 ps) is set by the DNB copy's trim and by the corner, and is not moved by
this device.

**Result.** The ss runs of `doc/runs/loop_r17_ss.md` section 3 locked with lock_err 24.38 ps at the nearest band
and 24.83 ps one band off. In both the largest error of the judged microsecond was the end of the settling through
R1 C1, not the static offset, so the settling run now stops only after the error has held within 20 ps for that
microsecond. The CI run on a clean clone gives the figures of every corner (`doc/runs/`, README).
