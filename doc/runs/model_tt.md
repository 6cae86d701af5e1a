# Model bench at tt

## 1. Run

The bench was run stand-alone on 2026-12-22 from 06:32:22 UTC at commit 206f0aa, with the corner header that
benches/spicerun.py writes for tt (1.2 V, 25 C, typical passives):

    CORNER=tt BENCH_WORKERS=1 python3 benches/model_bench.py --json doc/runs/model_blocks_tt.json --bode doc/plots/model_bode_tt.png --lock-plot doc/plots/model_lock_tt.png

The run printed every row and exited with status 0. The block figures are schematic figures, and bw, pm and the
lock times are model figures. The lock times come from model/lock.py with pll_ctrl in Icarus, driven by this
run's own block figures. The dump that the command wrote to doc/runs/model_blocks_tt.json is no longer kept,
because nothing reads it. Section 4 summarises its figures, and the run also writes them to
build/bench/tt/model/blocks.json.

## 2. Rows

The rows of the specification that the bench prints are given below. Both the lowest and the highest fc are
printed under each bw name.

| figure | limit | value |
|---|---|---|
| bw_filter_mhz | 1.0 .. 2.0 | 1.0844 .. 1.7479 |
| pm_filter_deg | >= 55 | 61.727 |
| bw_fallback_mhz | 1.0 .. 2.0 | 1.0528 .. 1.5897 |
| pm_fallback_deg | >= 55 | 61.997 |
| lock_filter_us | <= 20 | 6.941 |
| lock_fallback_us | <= 20 | 6.941 |

The following table gives every case of the loop model, at both ends of the landing range of the chosen band.

| mode | N | band | end | VTUNE V | Kvco MHz/V | Icp uA | C_vco pF | fc MHz | PM deg |
|---|---|---|---|---|---|---|---|---|---|
| filter | 30 | 4 | low | 0.449 | 335 | 145.7 | 1.80 | 1.084 | 62.0 |
| filter | 30 | 4 | high | 0.716 | 494 | 155.2 | 1.29 | 1.663 | 62.2 |
| filter | 31 | 2 | low | 0.453 | 359 | 145.8 | 1.79 | 1.122 | 62.1 |
| filter | 31 | 2 | high | 0.712 | 540 | 155.1 | 1.29 | 1.748 | 61.7 |
| fallback | 30 | 4 | low | 0.450 | 324 | 145.7 | 1.80 | 1.053 | 62.0 |
| fallback | 30 | 4 | high | 0.722 | 444 | 155.5 | 1.27 | 1.507 | 62.9 |
| fallback | 31 | 2 | low | 0.455 | 348 | 145.9 | 1.79 | 1.093 | 62.1 |
| fallback | 31 | 2 | high | 0.718 | 486 | 155.3 | 1.28 | 1.590 | 62.6 |

## 3. Lock time

Each lock case starts from reset release with the preset codes, runs the band search in pll_ctrl and closes the
loop on the chosen band. The lock transients are shown in doc/plots/model_lock_tt.png. The table gives the trial
bands in order, the times from release and the edge error at the end of the run.

| mode, N | trials | band chosen | loop closed (us) | last edge beyond 25 ps (us) | lock flag (us) | lock time (us) | VTUNE at end (V) | FB - REF at end (ps) |
|---|---|---|---|---|---|---|---|---|
| filter, 31   | 4, 2, 1 | 2 | 4.885 | 6.517 | 6.941 | 6.941 | 0.644 | -13.3 |
| fallback, 30 | 4, 2, 3 | 4 | 4.885 | 5.357 | 6.941 | 6.941 | 0.576 | -9.9 |

In both modes the edge error is within 25 ps before the lock flag rises, so the lock time is set by the logic's
schedule. It is made of BIAS (125 cycles), three search trials of 160 cycles each and lock qualification (eight
windows of 32 cycles).

## 4. Block figures

The block figures behind the model are summarised below. Bands 2, 4 were measured in filter mode and bands
2, 4, 5 in fallback mode; the other bands' f(VMID) follow from the tank relation.

| figure | value |
|---|---|
| VCO f(VMID), bands 0 .. 7, filter | 3.9622, 3.9063, 3.8527, 3.8012, 3.7518, 3.7042, 3.6584, 3.6143 GHz |
| VCO f(VMID), bands 0 .. 7, fallback | 3.9583, 3.9054, 3.8546, 3.8057, 3.7587, 3.7163, 3.6753, 3.6356 GHz |
| Icp at VMID, up / down | 150.59 / 150.51 uA |
| charge a cycle at zero phase error, VCP 0.350, 0.600, 0.850 V | +3.09, +1.31, +5.60 fC |
| PFD reset overlap, REF to UP delay | 521.9 ps, 367.9 ps |
| VFORCE Thevenin | 0.6009 V, 29.0 ohm |
| divider, counted at N = 30 and 31 | 30 and 31 |
| R1, C1, C2, R3, C3 | 4295.0 ohm, 131.05 pF, 2.911 pF, 3511.7 ohm, 0.602 pF |
| VCO load on VTUNE at 1 MHz, 0.25 V / VMID / 0.95 V | 2.15 / 1.51 / 0.87 pF |
| z_model_err_pct | 0.118 |

## 5. Bench time

The run simulated 688 ns of transients (29 VCO runs, 15 of 10 ns in fallback mode and 14 of 14 ns in filter
mode, three pump-charge runs of 66 ns and two divider runs of 72 ns) and took 425 core-seconds (7.1
core-minutes) and 426 s of wall time with one worker, beside other simulations on the 8-core machine. Of this the
lock-time run with Icarus took 5 core-seconds and 4 s of wall time.

## 6. Under sign-off

The bench was also run once under the sign-off tool, on 2026-12-22 from 06:53:23 UTC at commit c70eac8:

    signoff sim signoff/baztailpll.toml model --corner tt

It exited with status 0 and printed every row of section 2 with the same values, each met on the schematic. The
run took 394 core-seconds and 396 s of wall time with one worker.
