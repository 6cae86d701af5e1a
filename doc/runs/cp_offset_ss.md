# Run: benches/cp_offset.py at ss

The bench drives the pump (code 1) from the pfd with REF and FB edges through the loop bench's shaper, with the
bias block on transistors and VCP held behind the filter (the bench source stands in for C1). Netlists are
`spice/*.sp` as of commit 3d68c44 (make-before-break steering drive of note cpfix-04, with the down-side trim
XMDD2N shortened from L = 0.4 um to 0.35 um), schematic, devices nominal. The corner header is the stand-alone
one of `benches/spicerun.py` (ss, 1.14 V, 105 C, wcs passives).

    CORNER=ss BENCH_WORKERS=2 python3 benches/cp_offset.py     # started 2026-12-22T15:32:52Z, exit status 0

The run took 614 s of wall time and 1086 core-seconds for nine decks of 162 ns each. The bench prints no cost of
its own, so the core-seconds are the user and system time of the bench and its ngspice runs from /usr/bin/time.

The following table compares this run with the record at L = 0.4 um (commit 6e0ab54, 2026-12-22T07:16Z), which
it replaces. The offset is the FB delay from REF at which the pump's net charge per cycle is zero (< 0: FB early).

| VCP | L = 0.4 um (ps) | L = 0.35 um (ps) | change (ps) |
|---|---|---|---|
| 0.35 V | -8.78 | -9.21 | -0.43 |
| VMID (0.570 V) | +8.48 | +8.55 | +0.07 |
| 0.85 V | +14.18 | +3.38 | -10.80 |

The shorter trim device lengthens the down pulse less at the window's top, and there only: the offset at 0.85 V
fell from +14.2 ps to +3.4 ps, inside the aim of about +-12 ps of note cpfix-05, while VMID and 0.35 V moved by
less than 0.5 ps. The largest offset at ss is now -9.2 ps at 0.35 V. Near VMID, where the loop settles at ss
(0.44-0.70 V of VTUNE), it stays +8.5 ps. The closed loop with this circuit met lock_err at ss in both modes
(19.04 and 22.73 ps in the CI run of 16:09 UTC, `doc/runs/ci_2026-12-22_1609.md`), and one band off near 0.68 V
(24.83 ps, `doc/runs/loop_r17_ss.md` section 3).

## Output

```
# cp static offset, corner ss (vdd 1.14 V, 105 C), code 1, pfd driving cp, VCP held behind the filter (C1 replaced by the source)
| VCP (V) | I at each d (nA) | charge per cycle at d=0 (fC) | slope x T = Icp (uA) | offset (ps) |
|---|---|---|---|---|
| 0.350 | -280.9 / 121.1 / 536.0 | +1.003 | 108.9 | -9.21 |
| 0.570 | -610.0 / -142.0 / 344.3 | -1.087 | 127.2 | +8.55 |
| 0.850 | -478.5 / -58.1 / 389.9 | -0.391 | 115.8 | +3.38 |

offset_0v35_ps = -9.208   (fit residual 4.29 nA)
offset_mid_ps = 8.545   (fit residual 6.11 nA)
offset_0v85_ps = 3.380   (fit residual 9.17 nA)
offset_max_abs_ps = 9.208
```

## With the trim XMDD4P at L = 0.17 um

At commit cef84de the bench was run with the two-delay fit (`CPOFF_FAST=1`, d = -20 and +20 ps) and the lock
point 0.511 V added. It read -5.15 / +12.85 / +1.99 ps at 0.35 V / VMID / 0.85 V and -4.86 ps at 0.511 V
(`doc/runs/lock_err_ss_attempts.md` section 3). The full bench with three delays was not rerun with this trim.
