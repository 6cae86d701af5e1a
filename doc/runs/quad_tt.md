# Quad bench at tt

## 1. Run

    CORNER=tt BENCH_WORKERS=1 python3 benches/quad.py

The run started on 2026-12-22 at 03:17 UTC and exited with status 0 after 17 s of wall time on a machine
shared with other benches. The corner is tt models at 1.2 V and 25 C with typical resistors and capacitors,
from the stand-alone header of `benches/spicerun.py`. It is one nominal sample of the schematic, with no
mismatch. The locked rows are judged at ss with 20 mismatch samples (`doc/runs/quad_ss.md`).

A sine on each tank side (0.1931 V, the corner's fundamental from `doc/runs/quad_tank.md`) drives cmlbuf a
through 87.6 ohm at 3.875 GHz. Cmlbuf a clocks quadgen, with 10 fF of route on each clock line and 20 fF on
each output. VBN comes from the bench's unit-tail loop. The transient lasts 66 output periods at 200 steps an
input period, and the last 20 are measured.

## 2. Results

The nominal figures are listed below.

| figure | value |
|---|---|
| quadrature error (deg) | 0.0029 |
| duty cycle, least and greatest (%) | 49.0772, 49.0773 |
| clock common mode at quadgen (V) | 0.7836 |
| clock swing at quadgen, a side (V) | 0.2351 |
| quadgen power (mW) | 2.140 |

## 3. Output as printed

```
drive_amp_v = 0.1931
drive_r_ohm = 87.6
# mismatch: off, 62 devices kept, 0 switched off
# spacing in>qn: 90.001 deg
# spacing ip>qp: 90.001 deg
# spacing qn>ip: 89.999 deg
# spacing qp>in: 89.999 deg
# duty ip: 49.077 %
# duty qp: 49.077 %
# duty in: 49.077 %
# duty qn: 49.077 %
fout_ghz = 1.93750
quad_err_deg = 0.0029
duty_min_pct = 49.0772
duty_max_pct = 49.0773
cm_quad_v = 0.7836
swing_quad_v = 0.2351
# output levels ip -0.031..1.246 V, qp -0.031..1.246 V, in -0.031..1.246 V, qn -0.031..1.246 V
p_quadgen_mw = 2.140
```
