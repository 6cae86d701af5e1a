# CI run on a clean clone, 2026-12-21 21:29 UTC

- Command: `git clone . /tmp/ciclone && cd /tmp/ciclone && env -i PATH=... PDK_ROOT=/opt/pdk HOME=/tmp/ci-empty-home CI=true bash .ci/run`
  on the commit of 21:29 UTC (the pump after its switching rework; vco bench time-out 60 minutes).
- make test: 208 passed. signoff run signoff/baztailpll.toml: 46 minutes, verdict SIGNOFF FAIL, exit 1.
- Why FAIL: the vco benches were stopped by hand (SIGTERM) at 22:06 UTC with 61 of 112 runs done at each corner,
  since at that rate they would have passed their 60-minute time-out (doc/notes/loop-07-ci-time.md); the six
  vco rows therefore had no value. Every other miss was open on signoff/pending, and no pending row was
  left with nothing failing under it. The vco rows met their limits in the vco bench's own runs at every corner
  (signoff sim of the vco bench at tt 20:56 UTC, and at ss and ff 22:17 UTC on the code of the final commit).
- Items passed (6 of 40): lock_tt_filter, lock_tt_fallback, power_filter, power_fallback, duty_min, duty_max.
- Not run: the lock check (the clone had no ../shared beside it; CI has one).

## Figures of the loop and quad benches (schematic)

```
== loop_filter/tt
landing_band = 2
vtune_lock_v = 0.6163
kvco_lock_mhz_per_v = 472.97
divider_ratio = 31
lock_err_ps = 13.85
settle_us = 0.430
vtune_settled_v = 0.6163
count_err = 0
correction_mv = 18.542
power_mw = 11.686
run: loop bench took 41.9 minutes
== loop_filter/ss
landing_band = 1
vtune_lock_v = 0.5346
kvco_lock_mhz_per_v = 463.81
divider_ratio = 31
lock_err_ps = 14.25
settle_us = 2.318
vtune_settled_v = 0.5347
count_err = 0
correction_mv = 14.045
power_mw = 9.864
run: loop bench took 41.1 minutes
== loop_filter/ff
loop bench failed: ngspice exited 1 in build/signoff/baztailpll/spec/loop_filter/ff/landing/band0/open.sp; see build/signoff/baztailpll/spec/loop_filter/ff/landing/band0/open.log
== loop_fallback/tt
landing_band = 4
vtune_lock_v = 0.5616
kvco_lock_mhz_per_v = 405.11
divider_ratio = 30
lock_err_ps = 9.68
settle_us = 1.966
vtune_settled_v = 0.5617
count_err = 0
correction_mv = 18.021
power_mw = 11.870
run: loop bench took 44.9 minutes
== loop_fallback/ss
landing_band = 3
vtune_lock_v = 0.5084
kvco_lock_mhz_per_v = 399.72
divider_ratio = 30
lock_err_ps = 16.90
settle_us = 2.526
vtune_settled_v = 0.5084
count_err = 0
correction_mv = 6.078
power_mw = 10.066
run: loop bench took 42.3 minutes
== loop_fallback/ff
loop bench failed: ngspice exited 1 in build/signoff/baztailpll/spec/loop_fallback/ff/landing/band0/open.sp; see build/signoff/baztailpll/spec/loop_fallback/ff/landing/band0/open.log
== quad (ss, 20 samples): quad_err_deg 0.5506 .. 4.6376, duty_min_pct >= 48.668, duty_max_pct <= 51.998
```
