# Run: benches/cp_offset.py at tt

- Command (from the project root): `CORNER=tt BENCH_WORKERS=2 python3 benches/cp_offset.py`
- Started: 2026-12-21T20:39Z (UTC); stand-alone corner header from benches/spicerun.py (corner tt); exit status in the last line.
- Netlists: spice/bias.sp, spice/pfd.sp, spice/cp.sp, spice/lf.sp as of that date (cp after notes cpfix-01..03).
- VCP held behind the filter: the bench source stands in for lf's C1, so VCP sees R1, C2, R3-C3 (CPOFF_HOLD=filter,
  the default). Devices nominal.

## Output
# cp static offset, corner tt (vdd 1.2 V, 25 C), code 1, pfd driving cp, VCP held behind the filter (C1 replaced by the source)
| VCP (V) | I at each d (nA) | charge per cycle at d=0 (fC) | slope x T = Icp (uA) | offset (ps) |
|---|---|---|---|---|
| 0.350 | -163.0 / 356.6 / 889.6 | +2.888 | 140.3 | -20.58 |
| 0.600 | -440.4 / 146.0 / 764.9 | +1.255 | 160.7 | -7.81 |
| 0.850 | 36.0 / 677.3 / 1281.7 | +5.320 | 166.1 | -32.03 |

offset_0v35_ps = -20.580   (fit residual 4.48 nA)
offset_mid_ps = -7.806   (fit residual 10.77 nA)
offset_0v85_ps = -32.030   (fit residual 12.34 nA)
offset_max_abs_ps = 32.030
exit status 0

## Confirmation in the closed loop (benches/loop.py settling_run, corner tt)
Command (from the project root): `CORNER=tt BENCH_WORKERS=2 python3 -c "import sys,numpy as np; sys.path.insert(0,'benches');
import loop, spicerun as sr; fit=dict(band=2, coef=np.array([0,0,310e6,3.875e9-310e6*0.62]), vts=[0.2,0.6,1.0]);
r=loop.settling_run(fit,31,1,31,sr.ROOT/'build/cpfix-helper/settle',4e-6); print(r['lock_err']*1e12, r['t_settled'])"`
(transistor bias, pfd, cp, lf; VCO and dividers as a phase accumulator whose lock point is VTUNE = 0.62 V).
Started 2026-12-21T20:32Z (tt), 20:39Z (ss, ff).
Same cp netlist (circuit) as above, spice/lf.sp as of 20:14Z (R1 = 5.19 kohm tt); ngspice exit status 0.
- lock_err (largest |REF-FB edge error| over the last 1 us of 4 us) = 14.19 ps (row: <= 25 ps)
- t_settled (every edge within 25 ps from then on) = 1.45 us; VTUNE at the end 0.6201 V
- Edge error (FB - REF) by time after release, mean over 0.25 us: -63.5 ps at 0.5 us, -32.0 at 1.0, -14.6 at 2.0,
  -12.4 at 3.0, -12.3 at 3.5, -13.7 at 4.0 us (FB early). The loop bench's FB shaper drives 30 fF against REF's
  20 fF; with that load on FB in benches/cp_offset.py (scratch) the bench's offset at VMID moved by -14 ps, so the
  loop's figure and this bench's (equal 20 fF loads) are not expected to agree to a few ps.

## Other runs of this bench at tt (same day)
- First cut of cp (before notes cpfix-01..03), first version of the bench (VCP held directly by the source, only
  VMID, started 20:02Z): +2.79 fC per cycle at d = 0, offset -16.58 ps. The loop bench (doc/notes/loop-03) found
  lock_err 29 ps with that cp.
- This cp, VCP held directly by the source (CPOFF_HOLD=direct, started 20:32Z; the circuit then was the same, only
  comments differ): +2.41 / +0.51 / +4.04 fC, offset -15.80 / -2.97 / -22.35 ps at 0.35 V / 0.6 V / 0.85 V.
- A variant with 8/8 um steering gates (scratch, not kept: up/down mismatch 7.15 % at ss, code 3, VCP = 0.89 V)
  gave lock_err 0.57 ps in the same loop run at tt (started 20:28Z) and, VCP held directly, -12.5 / +4.0 / -12.8 ps.
