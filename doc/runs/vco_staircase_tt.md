# VCO staircase against separate runs, tt

## 1. Run

The run compares one VTUNE staircase with the bench's separate runs at the same points. All figures are schematic
figures.

- Command: `CORNER=tt BENCH_WORKERS=2 python3 benches/vco.py --run staircase` (plateaus of 250 ns, windows of
  4 ns, from-rest runs of 120 ns), exit status 0.
- Date: 2026-12-22 01:46 UTC, 273 s wall with two ngspice processes, 946 ns simulated, 478 core-seconds.
- Circuit: the vco bench's deck, band 3, filter mode, VTUNE behind the loop filter's R3-C3 with VCP held by the
  bench source.
- Staircase: one run from a preset amplitude at VMID, VCP stepped in 100 ps to 0.25 V at 20 ns and to 0.95 V at
  270 ns, run to 520 ns. The frequency is read from the rising zero crossings in back-to-back 4 ns windows.
- Separate runs: the bench's preset runs (22 ns, referred to the target VTUNE) and runs from rest of 120 ns at
  each point.

## 2. Results

The following table lists the frequency at the end of each plateau against the separate runs.

| point | staircase, last window (GHz) | staircase VTUNE (V) | preset run (GHz) | from rest, 120 ns (GHz) | from-rest VTUNE (V) |
|---|---|---|---|---|---|
| VMID 0.60 V | 3.80510 | 0.6030 | 3.80383 | 3.80367 | 0.6002 |
| low edge 0.25 V | 3.68536 | 0.2530 | 3.68263 | 3.68269 | 0.2504 |
| high edge 0.95 V | 3.95554 | 0.9494 | 3.95559 | 3.95571 | 0.9500 |

The next table shows how the staircase approached each edge.

| time after the step (ns) | f, step to 0.25 V (GHz) | VTUNE (V) | f, step to 0.95 V (GHz) | VTUNE (V) |
|---|---|---|---|---|
| 4 | 3.78528 | 0.5519 | 3.72517 | 0.3888 |
| 52 | 3.71709 | 0.3484 | 3.90177 | 0.8012 |
| 100 | 3.69700 | 0.2856 | 3.94982 | 0.9212 |
| 148 | 3.68976 | 0.2641 | 3.95470 | 0.9445 |
| 196 | 3.68679 | 0.2560 | 3.95542 | 0.9488 |
| 244 | 3.68536 | 0.2530 | 3.95554 | 0.9494 |

## 3. Findings

VTUNE follows a VCP step with a time constant of 40 to 50 ns, because R3 (17.6 kOhm) drives C3 and about 2 pF of
varactor load at the low edge. The slices' gate bias and the taps of their divider recover more slowly still. The
staircase came within 1 MHz of its own final value 152 ns after the step to the high edge and 208 ns after the step
to the low edge. At the low edge it still read 1.8 MHz above the separate runs after 250 ns, once its 3 mV of VTUNE
offset is taken out along the band's slope (about 300 MHz/V).

The preset runs and the 120 ns runs from rest agree within 0.25 MHz at all three points, once each is referred to
its target VTUNE. A staircase settled to 1 MHz would need about 250 ns a step, about 8 us a corner for 16 band and
mode pairs, so the bench runs every point from a preset amplitude instead (doc/notes/vco-05-staircase-too-slow.md).
