# VCO band drift from -40 to 105 C, tt

## 1. Run

The band code is fixed after band search while the die may warm or cool across the whole temperature range, so each
band's f(VMID) is measured at both ends of it. All figures are schematic figures.

- Command: `CORNER=tt BENCH_WORKERS=2 python3 benches/vco.py --run drift`, exit status 0.
- Date: 2026-12-22 01:37 UTC, 7 minutes wall with two ngspice processes, 960 ns simulated, 568 core-seconds.
- Corner: tt models and passives at 1.2 V, with the deck's temperature set to -40 C and to 105 C.
- Circuit and method: the vco bench's (VTUNE behind R3-C3, VCP held at VMID = 0.600 V, a preset amplitude,
  frequency referred to VMID along the band's slope from a second point at 0.500 V). IREF is the bench's ideal
  100 uA at both temperatures, so the bias block's own drift is not in these figures.

## 2. Results

The following table gives f(VMID) at both temperatures and the drift, f(105 C) - f(-40 C).

| band | filter, -40 C (GHz) | filter, 105 C (GHz) | drift (MHz) | fallback, -40 C (GHz) | fallback, 105 C (GHz) | drift (MHz) |
|---|---|---|---|---|---|---|
| 0 | 3.95581 | 3.96345 | +7.65 | 3.95390 | 3.96033 | +6.43 |
| 1 | 3.90098 | 3.90919 | +8.21 | 3.90080 | 3.90680 | +6.00 |
| 2 | 3.84683 | 3.85563 | +8.81 | 3.84894 | 3.85441 | +5.47 |
| 3 | 3.79626 | 3.80553 | +9.27 | 3.80108 | 3.80578 | +4.70 |
| 4 | 3.74556 | 3.75535 | +9.79 | 3.75349 | 3.75749 | +4.01 |
| 5 | 3.69882 | 3.70896 | +10.14 | 3.71009 | 3.71322 | +3.13 |
| 6 | 3.65254 | 3.66307 | +10.52 | 3.66735 | 3.66971 | +2.36 |
| 7 | 3.60915 | 3.61997 | +10.82 | 3.62770 | 3.62917 | +1.47 |

Every band runs faster when hot, by at most 10.8 MHz (filter, band 7) and 6.4 MHz (fallback, band 0). The vco bench
holds these figures as `DRIFT_HZ` and adds each band's drift to the reach it needs either side of f(VMID), s/2 + q
+ drift (design review R16).
