# Quad bench at ff

## 1. Run

    CORNER=ff BENCH_WORKERS=1 python3 benches/quad.py

The run started on 2026-12-22 at 03:18 UTC and exited with status 0 after 19 s of wall time on a machine
shared with other benches. The corner is ff models at 1.26 V and -40 C with bcs resistors and capacitors, from
the stand-alone header of `benches/spicerun.py`. It is one nominal sample of the schematic, with no mismatch.
The locked rows are judged at ss with 20 mismatch samples (`doc/runs/quad_ss.md`).

A sine on each tank side (0.2146 V, the corner's fundamental from `doc/runs/quad_tank.md`) drives cmlbuf a
through 87.5 ohm at 3.875 GHz. Cmlbuf a clocks quadgen, with 10 fF of route on each clock line and 20 fF on
each output. VBN comes from the bench's unit-tail loop. The transient lasts 66 output periods at 200 steps an
input period, and the last 20 are measured.

## 2. Results

The nominal figures are listed below.

| figure | value |
|---|---|
| quadrature error (deg) | 0.0007 |
| duty cycle, least and greatest (%) | 49.5496, 49.5496 |
| clock common mode at quadgen (V) | 0.8764 |
| clock swing at quadgen, a side (V) | 0.2454 |
| quadgen power (mW) | 2.641 |

## 3. Output as printed

```
drive_amp_v = 0.2146
drive_r_ohm = 87.5
# mismatch: off, 62 devices kept, 0 switched off
# spacing in>qn: 90.000 deg
# spacing ip>qp: 90.000 deg
# spacing qn>ip: 90.000 deg
# spacing qp>in: 90.000 deg
# duty ip: 49.550 %
# duty qp: 49.550 %
# duty in: 49.550 %
# duty qn: 49.550 %
fout_ghz = 1.93750
quad_err_deg = 0.0007
duty_min_pct = 49.5496
duty_max_pct = 49.5496
cm_quad_v = 0.8764
swing_quad_v = 0.2454
# output levels ip -0.033..1.307 V, qp -0.033..1.307 V, in -0.033..1.307 V, qn -0.033..1.307 V
p_quadgen_mw = 2.641
```
