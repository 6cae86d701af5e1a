# divider bench at ss: first cut

- Command: `CORNER=ss BENCH_WORKERS=1 python3 benches/divider.py` (exit 0)
- Date: 2026-12-21, started 19:00 UTC; corner ss (ss models, 1.14 V, 105 C, res/cap wcs), stand-alone header of benches/spicerun.py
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
# 3.750GHz N=30: counts [30, 30, 30], FB -0.025..1.168 V
# 3.750GHz N=31: counts [31, 31, 31], FB -0.024..1.169 V
# 3.875GHz N=30: counts [30, 30, 30], FB -0.025..1.168 V
# 3.875GHz N=31: counts [31, 31, 31], FB -0.024..1.168 V
# 3.875GHz N=31 (with quadgen): counts [31, 31, 31], FB -0.025..1.168 V
# 4.400GHz N=30: counts [30, 30, 30], FB -0.024..1.168 V
# 4.400GHz N=31: counts [31, 31, 31], FB -0.025..1.168 V
divides_3750mhz = 1
divides_3875mhz = 1
divides_4400mhz = 1
# first failing sweep point 4.60 GHz: counts [33, 33, 33] (expected 31)
fmax_ghz = 4.400
cm_div_v = 0.6826
swing_div_v = 0.2376
p_div_cml_mw = 1.781
# FO levels -0.047..1.205 V, FB levels -0.024..1.168 V
cm_quad_v = 0.6933
```

Scratch check after this run (19:17 UTC, `build/cml-helper/onealt.py`, the same deck builder as benches/divider.py
with the same cell, not a bench figure): at 4.5 GHz the chain divides right for N = 30 and N = 31 at ss, so the
ss fmax lies between 4.5 and 4.6 GHz. At 4.6 GHz FO drops the first pulse after a divide-by-3 period (the
self-biased CML-to-CMOS stage recovers too slowly from the longer low input period), see doc/notes/cml-03.
