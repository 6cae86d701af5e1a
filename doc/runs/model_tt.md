# Model bench at tt

## 1. Run

The bench was run stand-alone on 2026-12-23 from 19:47:07 UTC on the files of commit f8abb4e (band search over
W = 256 REF cycles), with the corner header that benches/spicerun.py writes for tt (1.2 V, 25 C, typical
passives):

    CORNER=tt BENCH_WORKERS=1 python3 benches/model_bench.py --bode doc/plots/model_bode_tt.png --lock-plot doc/plots/model_lock_tt.png

The run printed every row and exited with status 0. The block figures are schematic figures, and bw, pm and the
lock times are model figures. The lock times come from model/lock.py with pll_ctrl in Icarus, driven by this
run's own block figures. The run writes the block figures to build/bench/tt/model/blocks.json, and section 4
summarises them.

The same command was run again from 20:35:01 UTC on the files of commit d735772, which adds the amplitude
calibration to SEARCH. That run printed the same block figures, loop cases, bw and pm to the last digit, and
only the lock times changed (section 3).

## 2. Rows

The rows of the specification that the bench prints are given below, beside the figures of the run before at
W = 128 (2026-12-22, commit 206f0aa). Both the lowest and the highest fc are printed under each bw
name. The last column is the run with the amplitude calibration.

| figure | limit | W = 128 | W = 256 | W = 256, amplitude calibration |
|---|---|---|---|---|
| bw_filter_mhz | 1.0 .. 2.0 | 1.0844 .. 1.7479 | 1.1439 .. 1.7084 | 1.1439 .. 1.7084 |
| pm_filter_deg | >= 55 | 61.727 | 61.685 | 61.685 |
| bw_fallback_mhz | 1.0 .. 2.0 | 1.0528 .. 1.5897 | 1.1204 .. 1.5802 | 1.1204 .. 1.5802 |
| pm_fallback_deg | >= 55 | 61.997 | 62.280 | 62.280 |
| lock_filter_us | <= 20 | 6.941 | 10.069 | 11.213 |
| lock_fallback_us | <= 20 | 6.941 | 10.117 | 11.213 |

The search residual s/2 + q is smaller by half a count of W = 128, 14.6 MHz at N = 30 and 15.1 MHz at N = 31,
so the landing range of VTUNE shrinks from 0.449 to 0.722 V to 0.493 to 0.688 V. The bandwidth's spread at tt
narrows from 1.61 : 1 to 1.49 : 1 in filter mode. The following table gives every case of the loop model, at both ends of the landing
range of the chosen band.

| mode | N | band | end | VTUNE V | Kvco MHz/V | Icp uA | C_vco pF | fc MHz | PM deg |
|---|---|---|---|---|---|---|---|---|---|
| filter | 30 | 4 | low | 0.493 | 351 | 147.2 | 1.72 | 1.144 | 62.3 |
| filter | 30 | 4 | high | 0.685 | 486 | 153.9 | 1.35 | 1.621 | 62.1 |
| filter | 31 | 2 | low | 0.494 | 377 | 147.2 | 1.71 | 1.186 | 62.3 |
| filter | 31 | 2 | high | 0.684 | 532 | 153.8 | 1.35 | 1.708 | 61.7 |
| fallback | 30 | 4 | low | 0.495 | 343 | 147.3 | 1.71 | 1.120 | 62.3 |
| fallback | 30 | 4 | high | 0.688 | 445 | 154.0 | 1.34 | 1.496 | 62.7 |
| fallback | 31 | 2 | low | 0.497 | 369 | 147.3 | 1.71 | 1.164 | 62.3 |
| fallback | 31 | 2 | high | 0.686 | 488 | 153.9 | 1.34 | 1.580 | 62.3 |

## 3. Lock time

Each lock case starts from reset release with the preset codes, runs the band search in pll_ctrl and closes the
loop on the chosen band. The lock transients of the run with the amplitude calibration are shown in
doc/plots/model_lock_tt.png. The table gives the trial bands in order and the times from release, read from the
run's traces in build/bench/tt/model/lock/trace/.

| mode, N | trials | band chosen | loop closed (us) | lock flag (us) | lock time (us) | VTUNE at end (V) | FB - REF at end (ps) |
|---|---|---|---|---|---|---|---|
| filter, 31   | 4, 2, 1 | 2 | 7.957 | 10.013 | 10.069 | 0.644 | 2.3 |
| fallback, 30 | 4, 6, 5 | 4 | 7.957 | 10.117 | 10.117 | 0.576 | 2.1 |

The logic's schedule is BIAS (125 cycles), three search trials of 288 cycles each and lock qualification (eight
windows of 32 cycles), 10.013 us in all, which is 3.07 us longer than at W = 128. In filter mode the edge error
was last beyond 25 ps 48 ns after the flag rose. In fallback mode a slip in the first pull-in restarted the lock
windows, and the flag rose 13 cycles after the schedule.

With the amplitude calibration, three trials of 50 cycles follow the band search, and the testbench's
amplitude cell ends them on code 3. The same cases then gave the figures below.

| mode, N | trials | band chosen | loop closed (us) | lock flag (us) | lock time (us) | VTUNE at end (V) | FB - REF at end (ps) |
|---|---|---|---|---|---|---|---|
| filter, 31   | 4, 2, 1 | 2 | 9.157 | 11.213 | 11.213 | 0.644 | 2.1 |
| fallback, 30 | 4, 6, 5 | 4 | 9.157 | 11.213 | 11.213 | 0.576 | 2.1 |

The schedule is 1.200 us longer, 11.213 us in all. In both modes the edge error is within 25 ps before the flag
rises, so the lock time is the schedule's, 1.144 us (filter) and 1.096 us (fallback) longer than without the
calibration, where the edge error and a slip had each delayed one mode.

## 4. Block figures

The block figures behind the model are summarised below. Bands 2, 4 were measured in filter mode and bands
2, 4, 5 in fallback mode, and the other bands' f(VMID) follow from the tank relation. The points about each
landing end moved with the smaller residual, and every other figure is that of the run before.

| figure | value |
|---|---|
| VCO f(VMID), bands 0 .. 7, filter | 3.9622, 3.9063, 3.8527, 3.8012, 3.7518, 3.7042, 3.6584, 3.6143 GHz |
| VCO f(VMID), bands 0 .. 7, fallback | 3.9582, 3.9054, 3.8546, 3.8057, 3.7586, 3.7163, 3.6753, 3.6357 GHz |
| Icp at VMID, up / down | 150.59 / 150.51 uA |
| PFD reset overlap, REF to UP delay | 521.2 ps, 384.5 ps |
| VFORCE Thevenin | 0.6009 V, 29.0 ohm |
| divider, counted at N = 30 and 31 | 30 and 31 |
| R1, C1, C2, R3, C3 | 4295.0 ohm, 131.05 pF, 2.911 pF, 3511.7 ohm, 0.602 pF |
| z_model_err_pct | 0.118 |

## 5. Bench time

The run simulated 688 ns of transients (29 VCO runs) and took 608 core-seconds (10.1 core-minutes) and 608 s of
wall time with one worker, beside other simulations on the 8-core machine (load average 5.5). Of this the
lock-time run with Icarus took 10 core-seconds and 9 s of wall time. The bench was not run under the sign-off
tool at this commit. The run with the amplitude calibration took 485 core-seconds and 499 s of wall time, with
another model bench beside it.
