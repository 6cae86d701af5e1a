# Run: benches/pfd.py at tt

The bench runs the pfd alone, REF and FB from bench sources, 30 fF on each output. Netlists are `spice/*.sp` as of commit a6aa424 (cp with the make-before-break steering
drive of note cpfix-04), schematic, devices nominal. The corner header is the stand-alone one of
`benches/spicerun.py` (tt, 1.2 V, 25 C).

    CORNER=tt BENCH_WORKERS=2 python3 benches/pfd.py     # started 2026-12-22T07:54Z, exit status 0

The run took 206 s of wall time and 370 core-seconds. The loads are now 30 fF (the pump's steering-drive inputs) instead of 20 fF, so the output edges are slower than in the record of 2026-12-21 and the power is higher (81.1 against 73.6 uW).

## Output

```
corner = tt  vdd = 1.2  temp = 25
reset_width_ps = 519.2
and_delay_ps = 57.9
reset_delay_ps = 200.4
reset_to_q_ps = 270.2
up_width_ps = 521.0
skew_up_ps = 1.82
skew_dn_ps = 1.85
dt_m100_ps = -103.32
dt_m20_ps = -21.36
dt_m5_ps = -5.69
dt_p0_ps = -0.38
dt_p5_ps = 4.99
dt_p20_ps = 21.38
dt_p100_ps = 109.91
gain = 1.068
deadzone_err_ps = 0.69
power_uw = 81.1
up_levels_v = -0.014 1.224
up_rise_fall_10_90_ps = 84.0 75.8
upb_rise_fall_10_90_ps = 63.2 56.3
dn_rise_fall_10_90_ps = 83.5 75.8
dnb_rise_fall_10_90_ps = 63.2 56.2
```
