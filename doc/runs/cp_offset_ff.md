# Run: benches/cp_offset.py at ff

The bench drives the pump (code 1) from the pfd with REF and FB edges through the loop bench's shaper, with the
bias block on transistors and VCP held behind the filter (the bench source stands in for C1). Netlists are
`spice/*.sp` as of commit 6e0ab54 (make-before-break steering drive with the down-side trim, note cpfix-04),
schematic, devices nominal. The corner header is the stand-alone one of `benches/spicerun.py` (ff, 1.26 V, -40 C, bcs passives).

    CORNER=ff BENCH_WORKERS=2 python3 benches/cp_offset.py     # started 2026-12-22T07:27Z, exit status 0

The run took 677 s of wall time and 1221 core-seconds for nine decks of 162 ns each.

The record of 2026-12-21 (steering of note cpfix-03, offsets -25.30 / -11.12 / -26.94 ps at 0.35 V / VMID / 0.85 V) and its
closed-loop confirmation are replaced by this run. The closed loop was not rerun with this circuit.

## Output

# cp static offset, corner ff (vdd 1.26 V, -40 C), code 1, pfd driving cp, VCP held behind the filter (C1 replaced by the source)
| VCP (V) | I at each d (nA) | charge per cycle at d=0 (fC) | slope x T = Icp (uA) | offset (ps) |
|---|---|---|---|---|
| 0.350 | -287.4 / 185.0 / 676.7 | +1.531 | 128.5 | -11.91 |
| 0.630 | -591.2 / 37.9 / 724.3 | +0.456 | 175.4 | -2.60 |
| 0.850 | -596.1 / 18.2 / 725.1 | +0.393 | 176.1 | -2.23 |

offset_0v35_ps = -11.914   (fit residual 6.47 nA)
offset_mid_ps = -2.599   (fit residual 19.10 nA)
offset_0v85_ps = -2.229   (fit residual 30.83 nA)
offset_max_abs_ps = 11.914
