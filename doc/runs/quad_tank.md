# Quad bench drive from the tank (tt, ss, ff)

## 1. Runs

Each corner was run once on 2026-12-22 with the stand-alone header of `benches/spicerun.py` and one ngspice
process, on a machine shared with other benches (load about 7 on 8 cores).

    CORNER=tt BENCH_WORKERS=1 python3 benches/quad.py --tank     # 01:12 UTC, 187 s wall
    CORNER=ff BENCH_WORKERS=1 python3 benches/quad.py --tank     # 01:15 UTC, 182 s wall
    CORNER=ss BENCH_WORKERS=1 python3 benches/quad.py --tank     # 01:19 UTC, 193 s wall

Every figure is a schematic figure with no mismatch. The tank run contains spice/vco.sp and spice/coil.sp in
filter mode at the landing of the 3.875 GHz channel in the vco bench records, started from rest by a 1 fC kick
and run for 60 ns at 200 steps an input period. Cmlbuf a drives quadgen with 20 fF on each output, and cmlbuf b
carries the vco bench's 15 fF stand-in of the divider's clock pair. IREF (100 uA) and VBN come from bench
sources. The tank is read over the last 20 ns and quadgen over the last 20 output periods.

The second run of each command is the quad bench's own deck at the tank's measured frequency and fundamental.
It drives cmlbuf a from a sine on each side through the corner's resistance in `TANK` (half of rp_diff_ohm in
the vco bench records), with the bench's window of 20 output periods after 45.

## 2. Tank at the landing point

The fundamental a side (`tank_amp_v`, the mean of both sides) is the amplitude in the bench's `TANK` table.

| figure | tt | ss | ff |
|---|---|---|---|
| band, VTUNE (V) | 2, 0.552 | 2, 0.624 | 3, 0.618 |
| frequency (GHz) | 3.87821 | 3.87759 | 3.87840 |
| fundamental a side (V) | 0.1931 | 0.1731 | 0.2146 |
| second harmonic a side (dBc) | -13.3 | -12.7 | -12.9 |
| third harmonic a side (dBc) | -40.1 | -40.1 | -38.6 |
| common mode (V) | 1.1985 | 1.1385 | 1.2583 |
| amplitude drift over the last 20 ns (%) | -0.048 | -0.026 | -0.074 |
| source resistance used a side (ohm) | 87.6 | 87.7 | 87.5 |

The second harmonic is a common-mode wave on both tank nodes, so the sine model leaves it out. The differential
drive of cmlbuf carries the fundamental and the small third harmonic only.

## 3. Quadgen from the tank and from the sine model

The table compares quadgen's figures from the real tank with those from the sine through the tank's
resistance, at the same frequency and fundamental.

| figure | tt tank | tt model | ss tank | ss model | ff tank | ff model |
|---|---|---|---|---|---|---|
| quad_err_deg | 0.0049 | 0.0029 | 0.0086 | 0.0056 | 0.0022 | 0.0007 |
| duty_min_pct | 49.0981 | 49.0759 | 50.5055 | 50.4688 | 49.5344 | 49.5479 |
| duty_max_pct | 49.0983 | 49.0760 | 50.5072 | 50.4688 | 49.5344 | 49.5479 |
| cm_quad_v | 0.7833 | 0.7836 | 0.7054 | 0.7061 | 0.8762 | 0.8764 |
| swing_quad_v | 0.2382 | 0.2350 | 0.2128 | 0.2106 | 0.2481 | 0.2453 |
| p_quadgen_mw | 2.1392 | 2.1407 | 1.5917 | 1.5944 | 2.6409 | 2.6415 |

The model's clock swing at quadgen is 1.0 to 1.4 % below the tank's, its common mode is within 1 mV, and the
duty cycles agree within 0.04 %. The sine through the tank's resistance therefore stands in for the tank in the
quad and divider benches. Its slightly smaller swing gives a slightly lower clock slope, which errs on the side
of a larger mismatch error.
