# Model bench at ff

## 1. Run

The bench was run stand-alone on 2026-12-22 from 06:46:29 UTC at commit c400382, with the corner header that
benches/spicerun.py writes for ff (1.26 V, -40 C, bcs passives):

    CORNER=ff BENCH_WORKERS=1 python3 benches/model_bench.py --json doc/runs/model_blocks_ff.json

The run printed every row and exited with status 0. The block figures are schematic figures, and bw, pm and the
lock times are model figures. The lock times come from model/lock.py with pll_ctrl in Icarus, driven by this
run's own block figures. The dump that the command wrote to doc/runs/model_blocks_ff.json is no longer kept,
because nothing reads it. Section 4 summarises its figures, and the run also writes them to
build/bench/ff/model/blocks.json.

## 2. Rows

The rows of the specification that the bench prints are given below. Both the lowest and the highest fc are
printed under each bw name.

| figure | limit | value |
|---|---|---|
| bw_filter_mhz | 1.0 .. 2.0 | 1.1285 .. 1.9897 |
| pm_filter_deg | >= 55 | 60.502 |
| bw_fallback_mhz | 1.0 .. 2.0 | 1.0731 .. 1.8109 |
| pm_fallback_deg | >= 55 | 60.250 |
| lock_filter_us | <= 20 | 6.941 |
| lock_fallback_us | <= 20 | 7.005 |

The following table gives every case of the loop model, at both ends of the landing range of the chosen band.

| mode | N | band | end | VTUNE V | Kvco MHz/V | Icp uA | C_vco pF | fc MHz | PM deg |
|---|---|---|---|---|---|---|---|---|---|
| filter | 30 | 5 | low | 0.483 | 322 | 173.7 | 1.88 | 1.128 | 60.5 |
| filter | 30 | 5 | high | 0.741 | 508 | 185.8 | 1.42 | 1.835 | 61.4 |
| filter | 31 | 2 | low | 0.489 | 352 | 174.0 | 1.87 | 1.189 | 60.7 |
| filter | 31 | 2 | high | 0.737 | 574 | 185.6 | 1.43 | 1.990 | 60.7 |
| fallback | 30 | 5 | low | 0.482 | 305 | 173.6 | 1.88 | 1.073 | 60.2 |
| fallback | 30 | 5 | high | 0.746 | 450 | 186.1 | 1.41 | 1.642 | 62.0 |
| fallback | 31 | 2 | low | 0.489 | 336 | 174.0 | 1.87 | 1.139 | 60.6 |
| fallback | 31 | 2 | high | 0.740 | 518 | 185.8 | 1.43 | 1.811 | 61.4 |

## 3. Lock time

Each lock case starts from reset release with the preset codes, runs the band search in pll_ctrl and closes the
loop on the chosen band. The table gives the trial bands in order, the times from release and the edge error at
the end of the run.

| mode, N | trials | band chosen | loop closed (us) | last edge beyond 25 ps (us) | lock flag (us) | lock time (us) | VTUNE at end (V) | FB - REF at end (ps) |
|---|---|---|---|---|---|---|---|---|
| filter, 31 | 4, 2, 1 | 2 | 4.885 | 5.685 | 6.941 | 6.941 | 0.635 | -12.7 |
| fallback, 30 | 4, 6, 5 | 5 | 4.885 | 6.469 | 7.005 | 7.005 | 0.625 | -12.5 |

In both modes the edge error is within 25 ps before the lock flag rises, so the lock time is that of the
logic's schedule. In fallback mode the flag rises eight reference cycles later than in the other cases.

## 4. Block figures

The block figures behind the model are summarised below. Bands 2, 5 were measured in filter mode and bands
2, 5 in fallback mode; the other bands' f(VMID) follow from the tank relation.

| figure | value |
|---|---|
| VCO f(VMID), bands 0 .. 7, filter | 3.9694, 3.9199, 3.8723, 3.8264, 3.7821, 3.7393, 3.6979, 3.6578 GHz |
| VCO f(VMID), bands 0 .. 7, fallback | 3.9673, 3.9212, 3.8766, 3.8335, 3.7919, 3.7515, 3.7125, 3.6746 GHz |
| Icp at VMID, up / down | 180.54 / 180.31 uA |
| charge a cycle at zero phase error, VCP 0.350, 0.630, 0.850 V | +4.23, +2.21, +5.90 fC |
| PFD reset overlap, REF to UP delay | 390.6 ps, 265.8 ps |
| VFORCE Thevenin | 0.6304 V, 18.1 ohm |
| divider, counted at N = 30 and 31 | 30 and 31 |
| R1, C1, C2, R3, C3 | 3841.6 ohm, 117.93 pF, 2.622 pF, 3143.1 ohm, 0.546 pF |
| VCO load on VTUNE at 1 MHz, 0.25 V / VMID / 1.01 V | 2.31 / 1.64 / 0.87 pF |
| z_model_err_pct | 0.122 |

The VCO figures at ff come from the model's own VCO deck with VTUNE behind R3-C3. pll_top, run with the solver
aid of main (commit 41cf0d2), gives 578 MHz/V at the steepest landing end against the deck's 576 MHz/V
(doc/runs/loop_plan.md, section 2).

## 5. Bench time

The run simulated 678 ns of transients (28 VCO runs, 14 of 10 ns in fallback mode and 14 of 14 ns in filter
mode, three pump-charge runs of 66 ns and two divider runs of 72 ns) and took 414 core-seconds (6.9
core-minutes) and 413 s of wall time with one worker, beside other simulations on the 8-core
machine. Of this the lock-time run with Icarus took 4 core-seconds and 3 s of wall time.
