# Quad bench runs of the resized quadgen

## 1. Design

Quadgen's clock inputs are AC-coupled (XCckp, XCckn, 600 fF) and biased through matched rppd (XRckp, XRckn,
20 kohm) from ckb, a VDD divider held by XCcb (0.73 VDD, 0.83 V at ss). The master and slave latches carry
800 uA each. Each of the four converters is a self-biased inverter (12/24 um), AC-coupled in from its latch
output, a second self-biased inverter AC-coupled from the first, and a 16/24 um driver. Cross-coupled inverters
(4/8 um) between IP and IN, and between QP and QN, hold each output pair complementary. Every figure below is
from the schematic, with the ideal sources of the bench.

## 2. Runs

Every run is stand-alone with the quad bench (cmlbuf a driven by 0.1731 V a side through 87.7 ohm at ss), seeds
1 to 20, on 2026-12-22 with BENCH_WORKERS=6 on a machine shared with another job. Commit 3be780b holds the design
with its wire-load capacitors and commit 4e31b8a the same design without them.

| command | commit | wall time |
|---|---|---|
| `CORNER=ss BENCH_WORKERS=6 python3 benches/quad.py --samples 20` | 3be780b | 103 s |
| `CORNER=ss BENCH_WORKERS=6 python3 benches/quad.py --samples 20` | 4e31b8a | 109 s |
| `CORNER=C BENCH_WORKERS=6 python3 benches/quad.py`, C = tt, ss, ff | both | about 20 s each |
| `CORNER=ss BENCH_WORKERS=6 python3 benches/quad.py --samples 20 --group G`, G = cmlbuf, quadgen | 4e31b8a | about 100 s each |

The nominal run at ss_cold was not made, because the bench has no tank drive recorded for ss_cold and stops
with "no tank drive recorded for corner 'ss_cold'".

## 3. Attempts

The attempts below were run at ss with mismatch kept in quadgen alone (`--group quadgen`), unless the line says
`both`. Power is the nominal run's at ss. The first four lines keep the original sizes of the latches and
converters.

| attempt | topology and sizes | spacing sigma (deg) | quad_err worst (deg) | duty range (%) | power ss (mW) |
|---|---|---|---|---|---|
| a1 | clock AC coupling, cross-coupled inverters at every converter stage | no result | no result | no result | none |
| a2 | clock AC coupling, output and second-stage cross-coupling, converters as before, `both` | 2.48 | 6.54 | 48.49 to 51.38 | 1.99 |
| a2 | the same, quadgen alone | 2.70 | 6.47 | 48.21 to 51.23 | 1.99 |
| b1 | a2 with the second stage AC-coupled and self-biased | 2.20 | 7.29 | 48.52 to 50.29 | 2.03 |
| b2 | b1 with ckb at 0.73 VDD | 2.01 | 6.19 | 48.26 to 49.86 | 2.19 |
| b2' | b1 with ckb at 0.77 VDD | 2.00 | 5.91 | 48.16 to 49.71 | 2.24 |
| c1 | one self-biased stage and the driver, 6/12 um | 2.51 | 5.90 | 44.68 to 48.10 | 2.09 |
| d1 | b2, clock pairs 24 um, data pairs 12 um, both stages 6/12 um, driver 8/12 um | 1.37 | 3.42 | 48.99 to 49.97 | 2.90 |
| d2 | d1, latches 800 uA, clock pairs 32 um, data pairs 16 um, stages 12/24 um, driver 16/24 um | 1.15 | 2.81 | 49.23 to 50.01 | 4.84 |
| d3 | d2 with clock pairs 24 um and no second-stage cross-coupling | 1.16 | 2.97 | 49.31 to 50.13 | 4.44 |

Attempt a1 stopped the bench ("output ip has 13 rising / 13 falling edges"), because the first stage's
cross-coupling outweighed its small input and the outputs missed edges. In a2 the group with mismatch in
cmlbuf a alone gave 0.057 deg of spacing sigma, against 2.11 deg with the clock pairs DC-coupled. Attempt d3
is the design of section 1. Once drawn, the extraction of d3 did not divide at ss, and its latches were changed to 1.2 mA into
470 ohm (doc/notes/lay-04). With that change the rows' case on the extracted quadgen gives 2.63 deg worst of
20 and a spacing sigma of 1.29 deg, with duty cycles of 48.21 to 49.04 % (doc/runs/quad_extracted_ss.md).

## 4. Results of the design

The rows' case (mismatch in cmlbuf a and quadgen, 20 samples, ss) is compared below with and without the
wire-load capacitors.

| quadgen | quad_err worst (deg) | spacing sigma (deg) | duty least, greatest (%) | duty sigma (%) | power ss (mW) |
|---|---|---|---|---|---|
| with wire loads (3be780b) | 5.0348 | 1.5994 | 49.2616, 50.0628 | 0.1723 | 4.442 |
| without wire loads (4e31b8a) | 5.0284 | 1.5938 | 49.2622, 50.0529 | 0.1692 | 4.386 |

The quad_err row (limit 2 deg) and the target of 0.6 deg spacing sigma are missed. Both duty rows (48 and
52 %) are met. The group split of the design without wire loads is given below.

| group | spacing sigma (deg) | quad_err worst (deg) | duty range (%) |
|---|---|---|---|
| cmlbuf a and quadgen (`both`) | 1.5938 | 5.0284 | 49.2622 to 50.0529 |
| cmlbuf a (`cmlbuf`) | 0.0776 | 0.2758 | 49.6489 to 49.6878 |
| quadgen (`quadgen`) | 1.2502 | 4.0665 | 49.3354 to 50.0971 |

The two blocks' shares do not add as independent spreads (1.25 and 0.08 deg against 1.59 deg together), and
the cause of that was not found.

The split within quadgen was run on the same design (spice/quadgen.sp as merged at commit 4b5dcf0), with
`CORNER=ss BENCH_WORKERS=4 python3 benches/quad.py --samples 20 --group G` for each group below, on 2026-12-22
from 21:22 to 21:38 UTC (about 100 s each).

| group (`--group`) | devices | spacing sigma (deg) | quad_err worst (deg) | duty range (%) |
|---|---|---|---|---|
| first self-biased stages (`quad_first`) | 8 | 0.9462 | 2.1236 | 49.6318 to 49.7199 |
| clock pairs (`quad_clock`) | 4 | 0.7535 | 1.9529 | 49.6229 to 49.7198 |
| second self-biased stages (`quad_second`) | 8 | 0.6718 | 1.7640 | 49.4836 to 50.0064 |
| output drivers (`quad_drivers`) | 8 | 0.6536 | 1.6275 | 49.4255 to 49.8617 |
| data and hold pairs (`quad_pairs`) | 8 | 0.3235 | 1.1159 | 49.4477 to 49.9255 |
| latch loads (`quad_loads`) | 4 | 0.0974 | 0.2764 | 49.6326 to 49.7357 |
| output keepers (`quad_keepers`) | 8 | 0.0819 | 0.2194 | 49.6423 to 49.7211 |
| converter coupling and feedback (`quad_coupling`) | 16 | 0.0417 | 0.1000 | 49.6650 to 49.6914 |
| clock coupling and bias (`quad_ckin`) | 7 | 0.0106 | 0.0425 | 49.6565 to 49.6911 |

The root sum of squares of these groups is 1.57 deg. No single group is enough: the three converter stages
together give about 1.32 deg, and the clock pairs, now AC-coupled, still give 0.75 deg on a clock of about 0.2 V
a side. A design that meets 0.6 deg must cut the converters' delay spread (a CML preamplifier, or fewer and
faster CMOS stages) and raise the clock's slope at the clock pairs.

Nominal runs (no mismatch) gave the figures below.

| corner | quadgen | duty (%) | quad_err (deg) | power (mW) |
|---|---|---|---|---|
| tt | with wire loads | 49.66 to 49.67 | 0.033 | 5.617 |
| ss | with wire loads | 49.67 to 49.68 | 0.023 | 4.444 |
| ff | with wire loads | 49.66 | 0.018 | 7.182 |
| tt | without wire loads | 49.67 to 49.68 | 0.034 | 5.534 |
| ss | without wire loads | 49.67 to 49.68 | 0.025 | 4.388 |
| ff | without wire loads | 49.66 to 49.67 | 0.013 | 7.074 |

Quadgen draws 5.53 mW at tt against its budget of 6 mW.
