# Run: benches/vforce.py at tt

The bench runs bias, cp and lf on transistors with VFORCE = 1 from both precharge states. Netlists are `spice/*.sp` as of commit a6aa424 (cp with the make-before-break steering
drive of note cpfix-04), schematic, devices nominal. The corner header is the stand-alone one of
`benches/spicerun.py` (tt, 1.2 V, 25 C).

    CORNER=tt BENCH_WORKERS=2 python3 benches/vforce.py     # started 2026-12-22T07:51Z, exit status 0

The run took 202 s of wall time and 395 core-seconds.

## Output

```
# vforce bench, corner tt (vdd 1.2 V, 25 C)
| start (C1, C2, C3) | count | t (us) | VMID (V) | VCP - VMID (mV) | \|VTUNE - VMID\| (mV) |
|---|---|---|---|---|---|
| 0 V | 0 | 1.256 | 0.6000 | +1.283 | 1.281 |
| 0 V | 1 | 2.536 | 0.6000 | +0.948 | 0.944 |
| 0 V | 2 | 3.816 | 0.6000 | +0.903 | 0.898 |
| 0 V | 3 | 5.096 | 0.6000 | +0.893 | 0.889 |
| vdd | 0 | 1.256 | 0.6000 | +0.493 | 0.487 |
| vdd | 1 | 2.536 | 0.6000 | +0.843 | 0.838 |
| vdd | 2 | 3.816 | 0.6000 | +0.883 | 0.879 |
| vdd | 3 | 5.096 | 0.6000 | +0.890 | 0.886 |
vforce_worst_mv = 1.281
limit 10 mV: met
```
