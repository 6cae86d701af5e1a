# Run: benches/vforce.py at ss

- Command (from the project root): `CORNER=ss BENCH_WORKERS=2 python3 benches/vforce.py`
- Started: 2026-12-21T19:01Z (UTC); stand-alone corner header from benches/spicerun.py (corner ss); exit status in the last line.
- Netlists: spice/bias.sp, spice/cp.sp, spice/lf.sp as of that date (first cut; headers edited afterwards, circuits unchanged).
- Devices nominal (no mismatch sampling).

## Output: vforce bench, corner ss (vdd 1.14 V, 105 C)
| start (C1, C2, C3) | count | t (us) | VMID (V) | VCP - VMID (mV) | \|VTUNE - VMID\| (mV) |
|---|---|---|---|---|---|
| 0 V | 0 | 1.256 | 0.5700 | +1.856 | 1.863 |
| 0 V | 1 | 2.536 | 0.5700 | +1.584 | 1.585 |
| 0 V | 2 | 3.816 | 0.5700 | +1.553 | 1.552 |
| 0 V | 3 | 5.096 | 0.5700 | +1.551 | 1.551 |
| vdd | 0 | 1.256 | 0.5700 | +1.166 | 1.158 |
| vdd | 1 | 2.536 | 0.5700 | +1.482 | 1.480 |
| vdd | 2 | 3.816 | 0.5700 | +1.538 | 1.537 |
| vdd | 3 | 5.096 | 0.5700 | +1.547 | 1.547 |
vforce_worst_mv = 1.863
limit 10 mV: met

exit status 0
