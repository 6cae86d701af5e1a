# quad bench at tt: first cut, schematic, one nominal sample (no mismatch)

- Command: `CORNER=tt python3 benches/quad.py` (exit 0)
- Date: 2026-12-21, 19:02 UTC; corner tt (tt models, 1.2 V, 25 C, res/cap typ), stand-alone header of benches/spicerun.py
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
# spacing in>qn: 90.040 deg
# spacing ip>qp: 90.029 deg
# spacing qn>ip: 89.966 deg
# spacing qp>in: 89.965 deg
# duty ip: 49.298 %
# duty qp: 49.298 %
# duty in: 49.302 %
# duty qn: 49.297 %
fout_ghz = 1.93749
quad_err_deg = 0.1471
duty_min_pct = 49.2966
duty_max_pct = 49.3016
cm_quad_v = 0.7775
swing_quad_v = 0.3163
# output levels ip -0.032..1.247 V, qp -0.032..1.247 V, in -0.032..1.247 V, qn -0.032..1.247 V
p_quadgen_mw = 2.165
```
