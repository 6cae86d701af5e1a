# Run: benches/vforce.py at ff (after the pump's switching rework)

- Command (from the project root): `CORNER=ff BENCH_WORKERS=2 python3 benches/vforce.py`
- Run: 2026-12-21, about 20:57 UTC; stand-alone corner header from benches/spicerun.py (corner ff); exit status 0.
- Netlists: spice/bias.sp, spice/cp.sp (after the switching rework, doc/notes/cpfix-*.md), spice/lf.sp (R1 5.19 kohm, C1 115.9 pF); schematic, devices nominal (no mismatch sampling).
- The first cut's record of 19:01 UTC (worst 0.86 / 1.86 / 0.42 mV at tt / ss / ff) is replaced by this run.

## Output

# vforce bench, corner ff (vdd 1.26 V, -40 C)
| start (C1, C2, C3) | count | t (us) | VMID (V) | VCP - VMID (mV) | \|VTUNE - VMID\| (mV) |
|---|---|---|---|---|---|
| 0 V | 0 | 1.256 | 0.6300 | +0.513 | 0.514 |
| 0 V | 1 | 2.536 | 0.6300 | +0.427 | 0.426 |
| 0 V | 2 | 3.816 | 0.6300 | +0.412 | 0.411 |
| 0 V | 3 | 5.096 | 0.6300 | +0.405 | 0.404 |
| vdd | 0 | 1.256 | 0.6300 | +0.273 | 0.270 |
| vdd | 1 | 2.536 | 0.6300 | +0.362 | 0.361 |
| vdd | 2 | 3.816 | 0.6300 | +0.373 | 0.372 |
| vdd | 3 | 5.096 | 0.6300 | +0.377 | 0.376 |
vforce_worst_mv = 0.514
limit 10 mV: met
