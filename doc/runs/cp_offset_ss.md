# Run: benches/cp_offset.py at ss

- Command (from the project root): `CORNER=ss BENCH_WORKERS=2 python3 benches/cp_offset.py`
- Started: 2026-12-21T20:42Z (UTC); stand-alone corner header from benches/spicerun.py (corner ss); exit status in the last line.
- Netlists: spice/bias.sp, spice/pfd.sp, spice/cp.sp, spice/lf.sp as of that date (cp after notes cpfix-01..03).
- VCP held behind the filter: the bench source stands in for lf's C1, so VCP sees R1, C2, R3-C3 (CPOFF_HOLD=filter,
  the default). Devices nominal.

## Output
# cp static offset, corner ss (vdd 1.14 V, 105 C), code 1, pfd driving cp, VCP held behind the filter (C1 replaced by the source)
| VCP (V) | I at each d (nA) | charge per cycle at d=0 (fC) | slope x T = Icp (uA) | offset (ps) |
|---|---|---|---|---|
| 0.350 | -163.4 / 273.7 / 717.7 | +2.208 | 117.5 | -18.79 |
| 0.570 | -452.4 / 33.3 / 547.4 | +0.342 | 133.3 | -2.57 |
| 0.850 | 112.4 / 620.3 / 1086.3 | +4.851 | 129.9 | -37.35 |

offset_0v35_ps = -18.793   (fit residual 2.29 nA)
offset_mid_ps = -2.567   (fit residual 9.43 nA)
offset_0v85_ps = -37.354   (fit residual 14.01 nA)
offset_max_abs_ps = 37.354
exit status 0

## Confirmation in the closed loop (benches/loop.py settling_run, corner ss)
Command (from the project root): `CORNER=ss BENCH_WORKERS=2 python3 -c "import sys,numpy as np; sys.path.insert(0,'benches');
import loop, spicerun as sr; fit=dict(band=2, coef=np.array([0,0,310e6,3.875e9-310e6*0.62]), vts=[0.2,0.6,1.0]);
r=loop.settling_run(fit,31,1,31,sr.ROOT/'build/cpfix-helper/settle_ss',4e-6); print(r['lock_err']*1e12, r['t_settled'])"`
(transistor bias, pfd, cp, lf; VCO and dividers as a phase accumulator whose lock point is VTUNE = 0.62 V).
Started 2026-12-21T20:32Z (tt), 20:39Z (ss, ff).
Same cp netlist (circuit) as above, spice/lf.sp as of 20:14Z (R1 = 5.19 kohm tt); ngspice exit status 0.
- lock_err (largest |REF-FB edge error| over the last 1 us of 4 us) = 22.13 ps (row: <= 25 ps)
- t_settled (every edge within 25 ps from then on) = 1.19 us; VTUNE at the end 0.6200 V
