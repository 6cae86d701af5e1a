# Run: benches/vforce.py at ss (after the pump's switching rework)

- Command (from the project root): `CORNER=ss BENCH_WORKERS=2 python3 benches/vforce.py`
- Run: 2026-12-21, about 20:57 UTC; stand-alone corner header from benches/spicerun.py (corner ss); exit status 0.
- Netlists: spice/bias.sp, spice/cp.sp (after the switching rework, doc/notes/cpfix-*.md), spice/lf.sp (R1 5.19 kohm, C1 115.9 pF); schematic, devices nominal (no mismatch sampling).
- The first cut's record of 19:01 UTC (worst 0.86 / 1.86 / 0.42 mV at tt / ss / ff) is replaced by this run.

## Output

# vforce bench, corner ss (vdd 1.14 V, 105 C)
| start (C1, C2, C3) | count | t (us) | VMID (V) | VCP - VMID (mV) | \|VTUNE - VMID\| (mV) |
|---|---|---|---|---|---|
| 0 V | 0 | 1.256 | 0.5700 | +3.738 | 3.751 |
| 0 V | 1 | 2.536 | 0.5700 | +3.155 | 3.156 |
| 0 V | 2 | 3.816 | 0.5700 | +3.055 | 3.054 |
| 0 V | 3 | 5.096 | 0.5700 | +3.039 | 3.038 |
| vdd | 0 | 1.256 | 0.5700 | +2.319 | 2.303 |
| vdd | 1 | 2.536 | 0.5700 | +2.952 | 2.949 |
| vdd | 2 | 3.816 | 0.5700 | +3.058 | 3.056 |
| vdd | 3 | 5.096 | 0.5700 | +3.075 | 3.074 |
vforce_worst_mv = 3.751
limit 10 mV: met
