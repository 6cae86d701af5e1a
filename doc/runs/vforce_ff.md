# Run: benches/vforce.py at ff

- Command (from the project root): `CORNER=ff BENCH_WORKERS=2 python3 benches/vforce.py`
- Started: 2026-12-21T19:02Z (UTC); stand-alone corner header from benches/spicerun.py (corner ff); exit status in the last line.
- Netlists: spice/bias.sp, spice/cp.sp, spice/lf.sp as of that date (first cut; headers edited afterwards, circuits unchanged).
- Devices nominal (no mismatch sampling).

## Output: vforce bench, corner ff (vdd 1.26 V, -40 C)
| start (C1, C2, C3) | count | t (us) | VMID (V) | VCP - VMID (mV) | \|VTUNE - VMID\| (mV) |
|---|---|---|---|---|---|
| 0 V | 0 | 1.256 | 0.6300 | +0.419 | 0.418 |
| 0 V | 1 | 2.536 | 0.6300 | +0.376 | 0.375 |
| 0 V | 2 | 3.816 | 0.6300 | +0.371 | 0.370 |
| 0 V | 3 | 5.096 | 0.6300 | +0.371 | 0.370 |
| vdd | 0 | 1.256 | 0.6300 | +0.305 | 0.303 |
| vdd | 1 | 2.536 | 0.6300 | +0.356 | 0.354 |
| vdd | 2 | 3.816 | 0.6300 | +0.364 | 0.363 |
| vdd | 3 | 5.096 | 0.6300 | +0.368 | 0.367 |
vforce_worst_mv = 0.418
limit 10 mV: met

exit status 0
