# pfd at tt

- Command (from /work/main): `CORNER=tt BENCH_WORKERS=2 python3 benches/pfd.py`
- Corner: tt (stand-alone header of benches/spicerun.py), schematic spice/pfd.sp (with the kit's sg13g2_dfrbp_1)
- Run: 2026-12-21T19:04:39Z to 2026-12-21T19:05:50Z (UTC), exit status 0
- ngspice-45, trap, time step held at 1 ps; runs in build/bench/tt/pfd/.

Summary: reset delay element (AND output N1 falling to RESET_B falling) 200.4 ps (goal 150-250 ps); reset pulse at the outputs (UP and DN both high at zero phase error) 519.2 ps, of which 270.2 ps is the kit flop's RESET_B -> Q; UP/UPB skew 4.08 ps, DN/DNB 4.10 ps (goal <= 10); transfer gain 1.070 over +-20 ps, largest error at +-5 ps 0.66 ps (no dead zone); power 73.6 uW with the four 20 fF loads.

Output, as printed:

```
corner = tt  vdd = 1.2  temp = 25
reset_width_ps = 519.2
and_delay_ps = 57.9
reset_delay_ps = 200.4
reset_to_q_ps = 270.2
up_width_ps = 521.0
skew_up_ps = 4.08
skew_dn_ps = 4.10
dt_m100_ps = -103.31
dt_m20_ps = -21.35
dt_m5_ps = -5.66
dt_p0_ps = -0.35
dt_p5_ps = 5.03
dt_p20_ps = 21.44
dt_p100_ps = 110.05
gain = 1.070
deadzone_err_ps = 0.66
power_uw = 73.6
up_levels_v = -0.014 1.226
up_rise_fall_10_90_ps = 71.4 64.6
upb_rise_fall_10_90_ps = 51.5 46.1
dn_rise_fall_10_90_ps = 70.8 64.5
dnb_rise_fall_10_90_ps = 51.5 46.0
```
