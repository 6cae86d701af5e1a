# Run: benches/cp_offset.py at tt

The bench drives the pump (code 1) from the pfd with REF and FB edges through the loop bench's shaper, with the
bias block on transistors and VCP held behind the filter (the bench source stands in for C1). Netlists are
`spice/*.sp` as of commit 3d68c44 (make-before-break steering drive of note cpfix-04, with the down-side trim
XMDD2N shortened from L = 0.4 um to 0.35 um), schematic, devices nominal. The corner header is the stand-alone
one of `benches/spicerun.py` (tt, 1.2 V, 25 C).

    CORNER=tt BENCH_WORKERS=2 python3 benches/cp_offset.py     # started 2026-12-22T15:22:58Z, exit status 0

The run took 593 s of wall time and 1059 core-seconds for nine decks of 162 ns each. The bench prints no cost of
its own, so the core-seconds are the user and system time of the bench and its ngspice runs from /usr/bin/time.

The following table compares this run with the record at L = 0.4 um (commit 6e0ab54, 2026-12-22T07:06Z), which
it replaces. The offset is the FB delay from REF at which the pump's net charge per cycle is zero (< 0: FB early).

| VCP | L = 0.4 um (ps) | L = 0.35 um (ps) | change (ps) |
|---|---|---|---|
| 0.35 V | -7.63 | -9.30 | -1.67 |
| VMID (0.600 V) | +4.15 | +3.29 | -0.86 |
| 0.85 V | +3.87 | -3.28 | -7.15 |

The shorter trim device lengthens the down pulse less than before, so every offset moved towards FB early, and the
change acts most at the window's top: the offset at 0.85 V changed sign and is now about as large as at VMID. The
largest offset is now the one at 0.35 V, 1.7 ps further out than before. The closed loop with this circuit met
lock_err at tt (18.40 and 16.56 ps, `doc/runs/ci_2026-12-22_1609.md`).

## Output

```
# cp static offset, corner tt (vdd 1.2 V, 25 C), code 1, pfd driving cp, VCP held behind the filter (C1 replaced by the source)
| VCP (V) | I at each d (nA) | charge per cycle at d=0 (fC) | slope x T = Icp (uA) | offset (ps) |
|---|---|---|---|---|
| 0.350 | -311.8 / 134.7 / 601.7 | +1.132 | 121.8 | -9.30 |
| 0.600 | -623.4 / -73.7 / 510.6 | -0.497 | 151.2 | +3.29 |
| 0.850 | -482.8 / 42.4 / 621.5 | +0.483 | 147.2 | -3.28 |

offset_0v35_ps = -9.296   (fit residual 6.84 nA)
offset_mid_ps = 3.289   (fit residual 11.52 nA)
offset_0v85_ps = -3.279   (fit residual 17.98 nA)
offset_max_abs_ps = 9.296
```
