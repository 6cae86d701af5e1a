# Run: benches/cp_offset.py at ff

- Command (from the project root): `CORNER=ff BENCH_WORKERS=2 python3 benches/cp_offset.py`
- Started: 2026-12-21T20:44Z (UTC); stand-alone corner header from benches/spicerun.py (corner ff); exit status in the last line.
- Netlists: spice/bias.sp, spice/pfd.sp, spice/cp.sp, spice/lf.sp as of that date (cp after notes cpfix-01..03).
- VCP held behind the filter: the bench source stands in for lf's C1, so VCP sees R1, C2, R3-C3 (CPOFF_HOLD=filter,
  the default). Devices nominal.

## Output
# cp static offset, corner ff (vdd 1.26 V, -40 C), code 1, pfd driving cp, VCP held behind the filter (C1 replaced by the source)
| VCP (V) | I at each d (nA) | charge per cycle at d=0 (fC) | slope x T = Icp (uA) | offset (ps) |
|---|---|---|---|---|
| 0.350 | -92.6 / 511.1 / 1135.6 | +4.144 | 163.8 | -25.30 |
| 0.630 | -437.4 / 247.5 / 974.9 | +2.093 | 188.3 | -11.12 |
| 0.850 | -77.6 / 679.4 / 1433.7 | +5.428 | 201.5 | -26.94 |

offset_0v35_ps = -25.305   (fit residual 6.94 nA)
offset_mid_ps = -11.117   (fit residual 14.18 nA)
offset_0v85_ps = -26.936   (fit residual 0.93 nA)
offset_max_abs_ps = 26.936
exit status 0

## Confirmation in the closed loop (benches/loop.py settling_run, corner ff)
Command (from the project root): `CORNER=ff BENCH_WORKERS=2 python3 -c "import sys,numpy as np; sys.path.insert(0,'benches');
import loop, spicerun as sr; fit=dict(band=2, coef=np.array([0,0,310e6,3.875e9-310e6*0.62]), vts=[0.2,0.6,1.0]);
r=loop.settling_run(fit,31,1,31,sr.ROOT/'build/cpfix-helper/settle_ff',4e-6); print(r['lock_err']*1e12, r['t_settled'])"`
(transistor bias, pfd, cp, lf; VCO and dividers as a phase accumulator whose lock point is VTUNE = 0.62 V).
Started 2026-12-21T20:32Z (tt), 20:39Z (ss, ff).
Same cp netlist (circuit) as above, spice/lf.sp as of 20:14Z (R1 = 5.19 kohm tt); ngspice exit status 0.
- lock_err (largest |REF-FB edge error| over the last 1 us of 4 us) = 18.69 ps (row: <= 25 ps)
- t_settled (every edge within 25 ps from then on) = 1.74 us; VTUNE at the end 0.6202 V
