# Run: benches/vforce.py at tt

- Command (from the project root): `CORNER=tt BENCH_WORKERS=2 python3 benches/vforce.py`
- Started: 2026-12-21T19:01Z (UTC); stand-alone corner header from benches/spicerun.py (corner tt); exit status in the last line.
- Netlists: spice/bias.sp, spice/cp.sp, spice/lf.sp as of that date (first cut; headers edited afterwards, circuits unchanged).
- Devices nominal (no mismatch sampling).

## Output: vforce bench, corner tt (vdd 1.2 V, 25 C)
| start (C1, C2, C3) | count | t (us) | VMID (V) | VCP - VMID (mV) | \|VTUNE - VMID\| (mV) |
|---|---|---|---|---|---|
| 0 V | 0 | 1.256 | 0.6000 | +0.857 | 0.859 |
| 0 V | 1 | 2.536 | 0.6000 | +0.748 | 0.747 |
| 0 V | 2 | 3.816 | 0.6000 | +0.735 | 0.734 |
| 0 V | 3 | 5.096 | 0.6000 | +0.734 | 0.732 |
| vdd | 0 | 1.256 | 0.6000 | +0.574 | 0.569 |
| vdd | 1 | 2.536 | 0.6000 | +0.727 | 0.725 |
| vdd | 2 | 3.816 | 0.6000 | +0.741 | 0.740 |
| vdd | 3 | 5.096 | 0.6000 | +0.740 | 0.739 |
vforce_worst_mv = 0.859
limit 10 mV: met

exit status 0
