# Run: benches/cp_offset.py at ss

The bench drives the pump (code 1) from the pfd with REF and FB edges through the loop bench's shaper, with the
bias block on transistors and VCP held behind the filter (the bench source stands in for C1). Netlists are
`spice/*.sp` as of commit 6e0ab54 (make-before-break steering drive with the down-side trim, note cpfix-04),
schematic, devices nominal. The corner header is the stand-alone one of `benches/spicerun.py` (ss, 1.14 V, 105 C, wcs passives).

    CORNER=ss BENCH_WORKERS=2 python3 benches/cp_offset.py     # started 2026-12-22T07:16Z, exit status 0

The run took 656 s of wall time and 1186 core-seconds for nine decks of 162 ns each.

The record of 2026-12-21 (steering of note cpfix-03, offsets -18.79 / -2.57 / -37.35 ps at 0.35 V / VMID / 0.85 V) and its
closed-loop confirmation are replaced by this run. The closed loop was not rerun with this circuit.

## Output

# cp static offset, corner ss (vdd 1.14 V, 105 C), code 1, pfd driving cp, VCP held behind the filter (C1 replaced by the source)
| VCP (V) | I at each d (nA) | charge per cycle at d=0 (fC) | slope x T = Icp (uA) | offset (ps) |
|---|---|---|---|---|
| 0.350 | -285.9 / 115.2 / 528.1 | +0.953 | 108.5 | -8.78 |
| 0.570 | -606.0 / -140.1 / 343.7 | -1.073 | 126.6 | +8.48 |
| 0.850 | -629.1 / -212.6 / 231.4 | -1.627 | 114.7 | +14.18 |

offset_0v35_ps = -8.782   (fit residual 3.95 nA)
offset_mid_ps = 8.477   (fit residual 5.97 nA)
offset_0v85_ps = 14.183   (fit residual 9.14 nA)
offset_max_abs_ps = 14.183

The offset at 0.85 V (+14.2 ps, FB late) is above the aim of about 12 ps. Near VMID, where the loop settles at
ss (0.44-0.70 V of VTUNE), it is +8.5 ps.
