# Model bench at ss

## 1. Run

The bench was run stand-alone on 2026-12-22 from 06:39:29 UTC at commit fa5af9c, with the corner header that
benches/spicerun.py writes for ss (1.14 V, 105 C, wcs passives):

    CORNER=ss BENCH_WORKERS=1 python3 benches/model_bench.py --json doc/runs/model_blocks_ss.json

The run printed every row and exited with status 0. The block figures are schematic figures, and bw, pm and the
lock times are model figures. The lock times come from model/lock.py with pll_ctrl in Icarus, driven by this
run's own block figures. The dump that the command wrote to doc/runs/model_blocks_ss.json is no longer kept,
because nothing reads it. Section 4 summarises its figures, and the run also writes them to
build/bench/ss/model/blocks.json.

## 2. Rows

The rows of the specification that the bench prints are given below. Both the lowest and the highest fc are
printed under each bw name.

| figure | limit | value |
|---|---|---|
| bw_filter_mhz | 1.0 .. 2.0 | 1.0344 .. 1.5484 |
| pm_filter_deg | >= 55 | 62.385 |
| bw_fallback_mhz | 1.0 .. 2.0 | 1.0172 .. 1.4317 |
| pm_fallback_deg | >= 55 | 62.843 |
| lock_filter_us | <= 20 | 6.941 |
| lock_fallback_us | <= 20 | 6.941 |

The following table gives every case of the loop model, at both ends of the landing range of the chosen band.

| mode | N | band | end | VTUNE V | Kvco MHz/V | Icp uA | C_vco pF | fc MHz | PM deg |
|---|---|---|---|---|---|---|---|---|---|
| filter | 30 | 3 | low | 0.415 | 342 | 123.4 | 1.74 | 1.034 | 62.9 |
| filter | 30 | 3 | high | 0.695 | 465 | 131.1 | 1.17 | 1.469 | 62.9 |
| filter | 31 | 1 | low | 0.420 | 369 | 123.6 | 1.73 | 1.080 | 62.8 |
| filter | 31 | 1 | high | 0.691 | 509 | 130.9 | 1.18 | 1.548 | 62.4 |
| fallback | 30 | 3 | low | 0.415 | 335 | 123.4 | 1.74 | 1.017 | 62.9 |
| fallback | 30 | 3 | high | 0.702 | 425 | 131.4 | 1.15 | 1.355 | 63.6 |
| fallback | 31 | 1 | low | 0.421 | 362 | 123.6 | 1.73 | 1.061 | 62.8 |
| fallback | 31 | 1 | high | 0.697 | 467 | 131.2 | 1.17 | 1.432 | 63.2 |

## 3. Lock time

Each lock case starts from reset release with the preset codes, runs the band search in pll_ctrl and closes the
loop on the chosen band. The table gives the trial bands in order, the times from release and the edge error at
the end of the run.

| mode, N | trials | band chosen | loop closed (us) | last edge beyond 25 ps (us) | lock flag (us) | lock time (us) | VTUNE at end (V) | FB - REF at end (ps) |
|---|---|---|---|---|---|---|---|---|
| filter, 31 | 4, 2, 1 | 1 | 4.885 | 6.893 | 6.941 | 6.941 | 0.557 | -3.7 |
| fallback, 30 | 4, 2, 3 | 4 | 4.885 | 6.885 | 6.941 | 6.941 | 0.645 | -11.1 |

In filter mode the edge error stays within 25 ps from 48 ns before the lock flag rises, so at ss the analog
settling takes nearly all of the logic's 256 cycles of lock qualification. The lock time is still that of the
flag. In fallback mode the search chose band 4, not band 3 in which section 2 places the loop. f(VMID) of the two
bands lies 30.6 MHz below and 19.5 MHz above N fref, which is less than one count (about 29 MHz) apart, and the
earlier trial wins a tie. The loop then locks in band 4 at VTUNE 0.645 V, inside the window.

## 4. Block figures

The block figures behind the model are summarised below. Bands 1, 3 were measured in filter mode and bands
1, 2, 3, 5 in fallback mode; the other bands' f(VMID) follow from the tank relation.

| figure | value |
|---|---|
| VCO f(VMID), bands 0 .. 7, filter | 3.9412, 3.8806, 3.8226, 3.7672, 3.7142, 3.6633, 3.6144, 3.5675 GHz |
| VCO f(VMID), bands 0 .. 7, fallback | 3.9378, 3.8793, 3.8233, 3.7695, 3.7194, 3.6712, 3.6249, 3.5803 GHz |
| Icp at VMID, up / down | 126.90 / 126.91 uA |
| charge a cycle at zero phase error, VCP 0.350, 0.570, 0.850 V | +2.25, +0.29, +4.95 fC |
| PFD reset overlap, REF to UP delay | 683.6 ps, 516.5 ps |
| VFORCE Thevenin | 0.5731 V, 48.1 ohm |
| divider, counted at N = 30 and 31 | 30 and 31 |
| R1, C1, C2, R3, C3 | 4786.7 ohm, 144.18 pF, 3.201 pF, 3911.2 ohm, 0.658 pF |
| VCO load on VTUNE at 1 MHz, 0.25 V / VMID / 0.89 V | 2.04 / 1.44 / 0.88 pF |
| z_model_err_pct | 0.114 |

## 5. Bench time

The run simulated 698 ns of transients (30 VCO runs, 16 of 10 ns in fallback mode and 14 of 14 ns in filter
mode, three pump-charge runs of 66 ns and two divider runs of 72 ns) and took 419 core-seconds (7.0
core-minutes) and 419 s of wall time with one worker, beside other simulations on the 8-core
machine. Of this the lock-time run with Icarus took 5 core-seconds and 4 s of wall time.
