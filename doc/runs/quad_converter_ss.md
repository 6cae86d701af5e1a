# Quad bench runs of the converter redesign at ss

## 1. Design

Each latch of quadgen now drives a CML preamplifier (1.5 mA tail on VBN, 16 um pair, about 370 ohm loads),
whose outputs are AC-coupled (600 fF) into the converters. Each of the four converters is one self-biased
inverter (32/0.2 um NMOS, 80/0.2 um PMOS, 20 kohm feedback) that drives its output directly, and cross-coupled
keepers (4/8 um) join IP with IN and QP with QN. The latches, the clock coupling and the bias are those of
`doc/runs/quad_resize_ss.md` with the 1.2 mA latch tails of `doc/notes/lay-04-extracted-divider-stalls-at-ss.md`.
The design is `spice/quadgen.sp` at commit a49be4a. Every figure below is a schematic figure with the quad
bench's ideal sources (cmlbuf a driven by 0.1731 V a side through 87.7 ohm at ss).

## 2. Runs

Every run is stand-alone with seeds 1 to 20, made on 2026-12-23 from 12:33 to 13:05 UTC with
BENCH_WORKERS=7 on the 8-core machine, beside the whole-transistor loop run. The attempts were run on copies of
the netlist, which are kept in `doc/runs/quad_converter/` under the attempt's number (attempt 10 is
`spice/quadgen.sp` at a49be4a). A run of 20 samples took 63 to 75 s.

    CORNER=ss BENCH_WORKERS=7 python3 benches/quad.py --samples 20 --quadgen doc/runs/quad_converter/v<N>.sp
    CORNER=ss BENCH_WORKERS=7 python3 benches/quad.py --samples 20 --quadgen doc/runs/quad_converter/v<N>.sp --group G
    CORNER=C BENCH_WORKERS=2 python3 benches/quad.py                # C = tt, ss, ff on a49be4a

The rows' case keeps the kit's mismatch in cmlbuf a and quadgen (group `both`, the default). A split keeps it in
one group of devices alone and switches it off elsewhere.

## 3. Attempts

The table gives every attempt in the order it was run. Power is the nominal quadgen power at ss. Attempt 0 was
also run without `--quadgen`, as `spice/quadgen.sp` stood before a49be4a.

| attempt | converter | spacing sigma (deg) | quad_err worst (deg) | duty range (%) | power ss (mW) |
|---|---|---|---|---|---|
| 0 | preamplifier, AC-coupled self-biased inverter 12/24 um, driver 16/24 um, keepers 8/16 um | 1.43 | 4.46 | 48.13 to 49.15 | 7.80 |
| 1 | 0 with keepers 4/8 um | 1.43 | 4.25 | 48.17 to 49.17 | 7.20 |
| 2 | 0 with the preamplifier at 3 mA into 185 ohm | 1.57 | 4.74 | 48.03 to 49.11 | 9.71 |
| 3 | preamplifier, one self-biased inverter 16/32 um as the output, keepers 4/8 um | 1.27 | 2.65 | 50.17 to 50.78 | 6.59 |
| 4 | 3 with clock pairs 36 um | no result | no result | no result | none |
| 5 | 3 with the inverter 24/48 um at L = 0.2 um | 0.99 | 2.20 | 48.31 to 48.70 | 7.19 |
| 6 | 3 with the inverter 24/48 um at L = 0.13 um | 1.12 | 2.36 | 50.37 to 50.84 | 6.89 |
| 7 | 3 with the inverter 32/64 um at L = 0.2 um | 0.93 | 2.11 | 48.41 to 48.76 | 7.71 |
| 8 | 3 with the inverter 24/48 um at L = 0.3 um | 1.07 | 2.36 | 46.82 to 47.21 | 7.35 |
| 9 | 7 with a CML clock buffer (3 mA, 185 ohm) ahead of the clock coupling | 0.98 | 2.12 | 48.34 to 48.72 | 9.36 |
| 10 | 7 with the PMOS 80 um (the design) | 0.92 | 2.09 | 49.34 to 49.68 | 8.03 |
| 11 | 10 with the preamplifier at 2.25 mA into 247 ohm | 0.91 | 2.12 | 49.27 to 49.61 | 9.05 |
| 10' | 10 with cmlbuf at 2 mA into 405 ohm | 0.88 | 2.14 | 49.30 to 49.64 | 8.03 |

Attempt 4 stopped the bench ("output ip has 1 rising / 1 falling edges"), because the wider clock pairs load the
clock coupling and the latches no longer toggle. Attempt 10' changed `spice/cmlbuf.sp` in the working copy for
one run (tail 40 um with 8 fingers, loads 4 um wide) and was then restored, so it has no file of its own.

The splits made on the way give each device group's share of the spacing sigma, in degrees.

| attempt | clock pairs | first inverters | drivers | preamplifiers | latch pairs | keepers | clock buffer |
|---|---|---|---|---|---|---|---|
| 0 | 0.91 | 0.97 | 0.92 | 0.43 | 0.29 | | |
| 2 | | 1.08 | 1.01 | 0.46 | | | |
| 3 | 0.89 | 1.01 | | 0.39 | | 0.29 | |
| 7 | 0.87 | | | | | | |
| 9 | 0.94 | | | | | | 0.03 |

In attempts 0 to 2 the inverter that takes the AC-coupled wave and the driver behind it give about 1 deg each.
A faster preamplifier (attempt 2) did not cut them, so their share is not set by the slope at the first gate.
It is the inverters' drive at ss. Each stage runs with little overdrive at 1.14 V and 105 C, and a few
millivolts of threshold move its current, and so its delay, by several per cent. One stage fewer (attempt 3)
and a larger, longer inverter (attempts 5 to 7) bring the converters' share down, and the P/N ratio of
attempt 10 centres the duty. Longer still (attempt 8) slows the stage and moves the duty off.

The clock pairs' share stays at 0.87 to 0.94 deg in every attempt. Their gates swing 0.29 V peak to peak at
ss with or without the clock buffer of attempt 9, whose own outputs reached only 0.32 V, so that attempt did
not make the clock steeper. Wider clock pairs stop the divider (attempt 4). A larger cmlbuf current (10') gave
0.04 deg.

## 4. Results of the design

The nominal runs of the design gave the figures below.

| corner | duty (%) | quad_err (deg) | power (mW) |
|---|---|---|---|
| tt | 49.49 to 49.50 | 0.019 | 10.43 |
| ss | 49.55 | 0.016 | 8.03 |
| ff | 49.70 | 0.010 | 14.14 |

Quadgen draws 10.4 mW at tt, within the 15 mW that the architecture allows it. The split of the design at ss
is given in section 5. Its rows' case gives 2.09 deg worst of 20, against the limit of 2 deg, with a spacing
sigma of 0.92 deg against the aim of 0.6 deg. Both duty rows are met with about 1.3 points to spare.

## 5. Split of the design

The split of the design was run at ss from 13:05 to 13:21 UTC with BENCH_WORKERS=5, one group after another.

    CORNER=ss BENCH_WORKERS=5 python3 benches/quad.py --samples 20 --group G

| group (`--group`) | devices | spacing sigma (deg) | quad_err worst (deg) | duty range (%) |
|---|---|---|---|---|
| quadgen alone (`quadgen`) | 59 | 1.1919 | 2.8109 | 49.3611 to 49.6524 |
| clock pairs (`quad_clock`) | 4 | 0.8698 | 2.1255 | 49.5168 to 49.5810 |
| converter inverters (`quad_inverters`) | 8 | 0.6160 | 1.5563 | 49.3581 to 49.6724 |
| preamplifiers (`quad_preamps`) | 10 | 0.2766 | 0.6812 | 49.4995 to 49.5441 |
| latch data and hold pairs (`quad_pairs`) | 8 | 0.2223 | 0.5547 | 49.4877 to 49.5394 |
| output keepers (`quad_keepers`) | 8 | 0.2215 | 0.5577 | 49.4598 to 49.5880 |
| latch loads (`quad_loads`) | 4 | 0.1202 | 0.3304 | 49.4974 to 49.5380 |
| cmlbuf a alone (`cmlbuf`) | 12 | 0.1085 | 0.3271 | 49.5371 to 49.5714 |
| latch tails (`quad_tails`) | 2 | 0.0677 | 0.1324 | 49.5361 to 49.5768 |
| converter coupling and feedback (`quad_coupling`) | 8 | 0.0165 | 0.0398 | 49.5146 to 49.5448 |
| clock coupling and bias (`quad_ckin`) | 7 | 0.0068 | 0.0208 | 49.5347 to 49.5670 |

The root sum of squares of quadgen's groups is 1.15 deg, close to the 1.19 deg of quadgen alone. The rows'
case of the same design gave 0.92 deg, so 20 samples leave the sigma uncertain by about a quarter, and the
design's spacing sigma at ss is taken as 0.9 to 1.2 deg. The converters now give 0.62 deg against 1.32 deg
before the redesign. The clock pairs give 0.87 deg on their own, more than the 0.6 deg aim for the whole block.

## 6. Why the aim is not reached on the schematic

The clock pairs switch the latch's current when the clock's differential crossing passes their offset. At ss
the clock reaches their gates with 0.29 V peak to peak a side at 3.875 GHz, a slope of about 6 mV/ps
differential, so each millivolt of offset moves the edge by about 0.16 ps. Halving their share needs twice the
slope or four times the gate area. Wider pairs load the clock coupling until the latches stop (attempt 4), and a
buffer inside quadgen did not raise the swing at the gates (attempt 9). A clock of twice the swing into the
AC coupling, from a faster stage than cmlbuf's 810 ohm loads, is what is left to try. The converter inverters
would also have to fall to about 0.3 deg, which the runs of attempts 5 to 8 show costs area and duty. Part of
the clock pairs' share is the way the schematic holds its devices (section 8), and the extraction of the design
meets the quad_err row with a spacing sigma of 0.55 deg (`doc/runs/quad_extracted_ss.md`).

## 7. ss_cold

The tank run at ss_cold (filter mode, band 1, VTUNE 0.557 V) gave 0.1809 V a side at 3.91778 GHz, with
90.9 ohm a side from `doc/runs/crossings_vco.md`. These are the values of the bench's TANK table for ss_cold.
The runs were made on a49be4a from 13:08 to 13:22 UTC.

    CORNER=ss_cold BENCH_WORKERS=1 python3 benches/quad.py --tank        # 244 s
    CORNER=ss_cold BENCH_WORKERS=1 python3 benches/quad.py               # 23 s
    CORNER=ss_cold BENCH_WORKERS=6 python3 benches/quad.py --samples 20  # 72 s

| figure | from the tank | nominal (sine through R) | 20 samples |
|---|---|---|---|
| quad_err (deg) | 0.0024 | 0.0274 | 1.8501 worst, 0.9837 mean |
| duty (%) | 49.2910 to 49.2911 | 49.3442 to 49.3530 | 49.1851 to 49.4931 |
| spacing sigma (deg) | | | 0.7911 |
| quadgen power (mW) | 7.2739 | 7.261 | 7.257 |

The nominal duty at ss_cold is 49.34 %, against 52.98 % with the former converters
(`doc/notes/cross-05-quad-duty-over-temperature.md`), because the output is now one inverter behind an
AC-coupled differential stage rather than a chain that read one side at its mean.

## 8. Clock pairs split into fingers

The kit's mismatch model draws its width and length deviations once an instance, so a device of eight fingers
drawn as one instance gets the length spread of a single finger. The design was run with each clock device
written as eight one-finger instances of 3 um, the way the extraction holds it, at 14:03 UTC.

    CORNER=ss BENCH_WORKERS=7 python3 benches/quad.py --samples 20 --quadgen doc/runs/quad_converter/v10_clock_fingers.sp --group quad_clock

The clock pairs' share fell to 0.5849 deg (quad_err 1.3326 deg worst, duty 49.61 to 49.71 %), against 0.8698 deg
with one instance a device. The schematic runs above therefore overstate the spread of the multi-finger
devices, and the extraction, which the rows are judged on, gives 0.55 deg of spacing sigma
(`doc/runs/quad_extracted_ss.md`).
