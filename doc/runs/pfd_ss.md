# pfd at ss

- Command (from /work/main): `CORNER=ss BENCH_WORKERS=2 python3 benches/pfd.py`
- Corner: ss (stand-alone header of benches/spicerun.py), schematic spice/pfd.sp (with the kit's sg13g2_dfrbp_1)
- Run: 2026-12-21T19:05:50Z to 2026-12-21T19:07:39Z (UTC), exit status 0
- ngspice-45, trap, time step held at 1 ps; runs in build/bench/ss/pfd/.

Summary: reset delay element (AND output N1 falling to RESET_B falling) 242.1 ps (goal 150-250 ps); reset pulse at the outputs (UP and DN both high at zero phase error) 681.3 ps, of which 376.0 ps is the kit flop's RESET_B -> Q; UP/UPB skew 3.64 ps, DN/DNB 3.59 ps (goal <= 10); transfer gain 1.064 over +-20 ps, largest error at +-5 ps 0.99 ps (no dead zone); power 65.6 uW with the four 20 fF loads.

Output, as printed:

```
corner = ss  vdd = 1.14  temp = 105
reset_width_ps = 681.3
and_delay_ps = 79.7
reset_delay_ps = 242.1
reset_to_q_ps = 376.0
up_width_ps = 683.9
skew_up_ps = 3.64
skew_dn_ps = 3.59
dt_m100_ps = -104.42
dt_m20_ps = -21.72
dt_m5_ps = -5.99
dt_p0_ps = -0.70
dt_p5_ps = 4.64
dt_p20_ps = 20.84
dt_p100_ps = 110.05
gain = 1.064
deadzone_err_ps = 0.99
power_uw = 65.6
up_levels_v = -0.013 1.165
up_rise_fall_10_90_ps = 98.4 89.7
upb_rise_fall_10_90_ps = 71.5 64.8
dn_rise_fall_10_90_ps = 97.7 89.6
dnb_rise_fall_10_90_ps = 71.5 64.7
```
