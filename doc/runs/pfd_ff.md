# pfd at ff

- Command (from /work/main): `CORNER=ff BENCH_WORKERS=2 python3 benches/pfd.py`
- Corner: ff (stand-alone header of benches/spicerun.py), schematic spice/pfd.sp (with the kit's sg13g2_dfrbp_1)
- Run: 2026-12-21T19:07:39Z to 2026-12-21T19:08:46Z (UTC), exit status 0
- ngspice-45, trap, time step held at 1 ps; runs in build/bench/ff/pfd/.

Summary: reset delay element (AND output N1 falling to RESET_B falling) 156.7 ps (goal 150-250 ps); reset pulse at the outputs (UP and DN both high at zero phase error) 387.7 ps, of which 196.1 ps is the kit flop's RESET_B -> Q; UP/UPB skew 2.72 ps, DN/DNB 2.73 ps (goal <= 10); transfer gain 1.070 over +-20 ps, largest error at +-5 ps 0.64 ps (no dead zone); power 82.9 uW with the four 20 fF loads.

Output, as printed:

```
corner = ff  vdd = 1.26  temp = -40
reset_width_ps = 387.7
and_delay_ps = 43.0
reset_delay_ps = 156.7
reset_to_q_ps = 196.1
up_width_ps = 389.1
skew_up_ps = 2.72
skew_dn_ps = 2.73
dt_m100_ps = -101.63
dt_m20_ps = -20.66
dt_m5_ps = -5.05
dt_p0_ps = 0.26
dt_p5_ps = 5.64
dt_p20_ps = 22.13
dt_p100_ps = 107.98
gain = 1.070
deadzone_err_ps = 0.64
power_uw = 82.9
up_levels_v = -0.015 1.287
up_rise_fall_10_90_ps = 54.0 47.2
upb_rise_fall_10_90_ps = 37.3 34.3
dn_rise_fall_10_90_ps = 53.5 47.1
dnb_rise_fall_10_90_ps = 37.3 34.2
```
