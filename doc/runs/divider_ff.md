# divider bench at ff: first cut

- Command: `CORNER=ff BENCH_WORKERS=1 python3 benches/divider.py` (exit 0)
- Date: 2026-12-21, started 19:05 UTC; corner ff (ff models, 1.26 V, -40 C, res/cap bcs), stand-alone header of benches/spicerun.py
- Circuit: a differential sine (common mode vdd, 0.4 V peak each side, 100 ohm each side: a tank stand-in)
  drives spice/cmlbuf.sp (the VCO helper's, file of 18:15 UTC), which clocks spice/div23_cml.sp (cell 1, this
  run's file); cells 2-4 are spice/div23_tspc.sp (the TSPC helper's, file of 18:39 UTC), powered through a 200 ps
  ramp; FB carries 30 fF. VBN from a bench loop holding a unit tail at 100 uA with its drain at 0.3 V. The
  3.875 GHz N = 31 point is also run with the second cmlbuf and spice/quadgen.sp on the same source (R8).
- spice/div23_cml.sp: devices as run; its header and comments were edited at 19:16 UTC (no device change).
- Each point: transient of 7.5 FB periods, 50 steps an input period, trap; input rising edges counted between
  FB rising edges over 3 periods after 2 settling periods; FB must reach 0.1/0.9 vdd.
- fmax is a lower bound: sweep in 0.2 GHz steps above 4.4 GHz, the last point at which it and every lower point
  divide right for both N.

## Figures

```
clock_source = 1
# 3.750GHz N=30: counts [30, 30, 30], FB -0.024..1.291 V
# 3.750GHz N=31: counts [31, 31, 31], FB -0.025..1.291 V
# 3.875GHz N=30: counts [30, 30, 30], FB -0.025..1.291 V
# 3.875GHz N=31: counts [31, 31, 31], FB -0.025..1.291 V
# 3.875GHz N=31 (with quadgen): counts [31, 31, 31], FB -0.025..1.291 V
# 4.400GHz N=30: counts [30, 30, 30], FB -0.025..1.291 V
# 4.400GHz N=31: counts [31, 31, 31], FB -0.025..1.291 V
divides_3750mhz = 1
divides_3875mhz = 1
divides_4400mhz = 1
# first failing sweep point 7.20 GHz: counts [31, 31, 31] (expected 30)
fmax_ghz = 7.000
cm_div_v = 0.8700
swing_div_v = 0.2274
p_div_cml_mw = 3.021
# FO levels -0.046..1.324 V, FB levels -0.025..1.291 V
cm_quad_v = 0.8723
```
