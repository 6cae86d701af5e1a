# Run: benches/cp_offset.py at tt

The bench drives the pump (code 1) from the pfd with REF and FB edges through the loop bench's shaper, with the
bias block on transistors and VCP held behind the filter (the bench source stands in for C1). Netlists are
`spice/*.sp` as of commit 6e0ab54 (make-before-break steering drive with the down-side trim, note cpfix-04),
schematic, devices nominal. The corner header is the stand-alone one of `benches/spicerun.py` (tt, 1.2 V, 25 C).

    CORNER=tt BENCH_WORKERS=2 python3 benches/cp_offset.py     # started 2026-12-22T07:06Z, exit status 0

The run took 626 s of wall time and 1103 core-seconds for nine decks of 162 ns each.

The record of 2026-12-21 (steering of note cpfix-03, offsets -20.58 / -7.81 / -32.03 ps at 0.35 V / VMID / 0.85 V) and its
closed-loop confirmation are replaced by this run. The closed loop was not rerun with this circuit.

## Output

# cp static offset, corner tt (vdd 1.2 V, 25 C), code 1, pfd driving cp, VCP held behind the filter (C1 replaced by the source)
| VCP (V) | I at each d (nA) | charge per cycle at d=0 (fC) | slope x T = Icp (uA) | offset (ps) |
|---|---|---|---|---|
| 0.350 | -336.0 / 109.4 / 573.4 | +0.925 | 121.3 | -7.63 |
| 0.600 | -637.1 / -89.3 / 492.2 | -0.624 | 150.6 | +4.15 |
| 0.850 | -610.2 / -88.7 / 486.8 | -0.566 | 146.3 | +3.87 |

offset_0v35_ps = -7.628   (fit residual 6.22 nA)
offset_mid_ps = 4.147   (fit residual 11.23 nA)
offset_0v85_ps = 3.869   (fit residual 17.99 nA)
offset_max_abs_ps = 7.628
