# quad bench at ss: first cut, schematic, one nominal sample (no mismatch)

- Command: `CORNER=ss python3 benches/quad.py` (exit 0)
- Date: 2026-12-21, 19:02 UTC; corner ss (ss models, 1.14 V, 105 C, res/cap wcs), stand-alone header of benches/spicerun.py
- Circuit: spice/cmlbuf.sp (the VCO helper's, file of 18:15 UTC) driven by a differential 3.875 GHz sine
  (common mode vdd, 0.4 V peak each side, 100 ohm each side: a tank stand-in), clocking spice/quadgen.sp
  (schematic, with wire-load estimates; devices as in the file of 18:48 UTC, comments edited at 19:12 UTC); 20 fF on each of IP, IN, QP, QN; VBN from a bench
  loop holding a unit tail at 100 uA with its drain at 0.3 V. Transient of 37 output periods, 200 steps an
  input period, trap; the first 16 periods are skipped (the noise-free divider leaves its balanced operating
  point after about 10), the last 20 are measured. Run time about 5 s.
- Not covered here: mismatch (the locked rows take 20 samples at ss) and the extracted layout (quadgen is drawn
  later). These are schematic figures of one nominal sample; they are not the locked rows' figures.

## Figures

```
# spacing in>qn: 90.044 deg
# spacing ip>qp: 90.046 deg
# spacing qn>ip: 89.960 deg
# spacing qp>in: 89.945 deg
# duty ip: 50.103 %
# duty qp: 50.101 %
# duty in: 50.105 %
# duty qn: 50.106 %
fout_ghz = 1.93749
quad_err_deg = 0.2096
duty_min_pct = 50.1007
duty_max_pct = 50.1057
cm_quad_v = 0.6931
swing_quad_v = 0.3133
# output levels ip -0.027..1.175 V, qp -0.027..1.175 V, in -0.027..1.175 V, qn -0.027..1.175 V
p_quadgen_mw = 1.664
```
