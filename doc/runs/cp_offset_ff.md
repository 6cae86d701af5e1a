# Run: benches/cp_offset.py at ff

The bench drives the pump (code 1) from the pfd with REF and FB edges through the loop bench's shaper, with the
bias block on transistors and VCP held behind the filter (the bench source stands in for C1). Netlists are
`spice/*.sp` as of commit 3d68c44 (make-before-break steering drive of note cpfix-04, with the down-side trim
XMDD2N shortened from L = 0.4 um to 0.35 um), schematic, devices nominal. The corner header is the stand-alone
one of `benches/spicerun.py` (ff, 1.26 V, -40 C, bcs passives).

    CORNER=ff BENCH_WORKERS=2 python3 benches/cp_offset.py     # started 2026-12-22T15:43:06Z, exit status 0

The run took 631 s of wall time and 1140 core-seconds for nine decks of 162 ns each. The bench prints no cost of
its own, so the core-seconds are the user and system time of the bench and its ngspice runs from /usr/bin/time.

The following table compares this run with the record at L = 0.4 um (commit 6e0ab54, 2026-12-22T07:27Z), which
it replaces. The offset is the FB delay from REF at which the pump's net charge per cycle is zero (< 0: FB early).

| VCP | L = 0.4 um (ps) | L = 0.35 um (ps) | change (ps) |
|---|---|---|---|
| 0.35 V | -11.91 | **-14.07** | -2.16 |
| VMID (0.630 V) | -2.60 | -4.03 | -1.43 |
| 0.85 V | -2.23 | -7.40 | -5.17 |

At ff every offset moved towards FB early, most at 0.85 V, as at tt. The offset at 0.35 V is now -14.1 ps, 2 ps
beyond the aim of about +-12 ps of note cpfix-05, so the change that brought ss inside the aim at 0.85 V took ff
outside it at 0.35 V. Over the window the offsets now span -14.1 to -4.0 ps at ff (midpoint -9.1 ps), -9.2 to +8.6
ps at ss (midpoint -0.3 ps) and -9.3 to +3.3 ps at tt (midpoint -3.0 ps). A trim that shifted ff's span onto zero
would push ss at VMID to about +17 ps, so one fixed trim length cannot hold both corners inside +-12 ps: the spread
between the corners must shrink first. The closed loop with this circuit landed near 0.62 V at ff and met lock_err
there (19.74 and 18.91 ps, `doc/runs/ci_2026-12-22_1609.md`).

## Output

```
# cp static offset, corner ff (vdd 1.26 V, -40 C), code 1, pfd driving cp, VCP held behind the filter (C1 replaced by the source)
| VCP (V) | I at each d (nA) | charge per cycle at d=0 (fC) | slope x T = Icp (uA) | offset (ps) |
|---|---|---|---|---|
| 0.350 | -253.8 / 220.1 / 716.2 | +1.820 | 129.3 | -14.07 |
| 0.630 | -561.4 / 69.1 / 758.4 | +0.710 | 176.0 | -4.03 |
| 0.850 | -485.0 / 133.2 / 843.6 | +1.311 | 177.1 | -7.40 |

offset_0v35_ps = -14.074   (fit residual 7.42 nA)
offset_mid_ps = -4.033   (fit residual 19.58 nA)
offset_0v85_ps = -7.403   (fit residual 30.74 nA)
offset_max_abs_ps = 14.074
```

## With the trim XMDD4P at L = 0.17 um

At commit cef84de the bench was run with the two-delay fit (`CPOFF_FAST=1`, d = -20 and +20 ps). It read
-12.66 / -2.47 / -8.00 ps at 0.35 V / VMID / 0.85 V (`doc/runs/lock_err_ss_attempts.md` section 3). The full
bench with three delays was not rerun with this trim.
