# Run: benches/vforce.py at tt (after the pump's switching rework)

- Command (from the project root): `CORNER=tt BENCH_WORKERS=2 python3 benches/vforce.py`
- Run: 2026-12-21, about 20:57 UTC; stand-alone corner header from benches/spicerun.py (corner tt); exit status 0.
- Netlists: spice/bias.sp, spice/cp.sp (after the switching rework, doc/notes/cpfix-*.md), spice/lf.sp (R1 5.19 kohm, C1 115.9 pF); schematic, devices nominal (no mismatch sampling).
- The first cut's record of 19:01 UTC (worst 0.86 / 1.86 / 0.42 mV at tt / ss / ff) is replaced by this run.

## Output

# vforce bench, corner tt (vdd 1.2 V, 25 C)
| start (C1, C2, C3) | count | t (us) | VMID (V) | VCP - VMID (mV) | \|VTUNE - VMID\| (mV) |
|---|---|---|---|---|---|
| 0 V | 0 | 1.256 | 0.6000 | +1.225 | 1.229 |
| 0 V | 1 | 2.536 | 0.6000 | +0.949 | 0.948 |
| 0 V | 2 | 3.816 | 0.6000 | +0.905 | 0.904 |
| 0 V | 3 | 5.096 | 0.6000 | +0.896 | 0.895 |
| vdd | 0 | 1.256 | 0.6000 | +0.566 | 0.558 |
| vdd | 1 | 2.536 | 0.6000 | +0.848 | 0.846 |
| vdd | 2 | 3.816 | 0.6000 | +0.885 | 0.884 |
| vdd | 3 | 5.096 | 0.6000 | +0.892 | 0.891 |
vforce_worst_mv = 1.229
limit 10 mV: met
