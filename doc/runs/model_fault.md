# Planted slip in the loop filter against the model bench

## 1. Run

The patch tests/faults/lf-r3-decimal.patch lengthens R3 of spice/lf.sp from 13.4 um to 134 um, a slipped decimal
point. It was applied to a copy of commit 39c8935 and the model bench run there at tt on 2026-12-22 from
03:07 UTC:

    git archive 39c8935 | tar -x -C /tmp/pt && cd /tmp/pt && patch -p1 < tests/faults/lf-r3-decimal.patch
    CORNER=tt BENCH_WORKERS=1 python3 benches/model_bench.py

The run ended with exit status 1 after the loop figures, because model/lock.py was not yet in the copy.

## 2. Result

The model's phase margin falls well below the specification's 55 deg in both modes, so the pm rows catch the
slip. The table compares the planted run with the clean one of doc/runs/model_tt.md.

| figure | clean | planted |
|---|---|---|
| bw_filter_mhz | 1.0780 .. 1.7376 | 0.9622 .. 1.4793 |
| pm_filter_deg | 61.811 | 36.914 |
| bw_fallback_mhz | 1.0467 .. 1.5803 | 0.9392 .. 1.3700 |
| pm_fallback_deg | 62.011 | 38.817 |
| z_model_err_pct | 0.117 | 0.812 |
