# Model bench at ff

## 1. Run

The bench was run stand-alone on 2026-12-23 from 20:05:43 UTC on the files of commit f8abb4e (band search over
W = 256 REF cycles), with the corner header that benches/spicerun.py writes for ff (1.26 V, -40 C, bcs
passives):

    CORNER=ff BENCH_WORKERS=1 python3 benches/model_bench.py --bode doc/plots/model_bode_ff.png --lock-plot doc/plots/model_lock_ff.png

The run printed every row and exited with status 0. The block figures are schematic figures, and bw, pm and the
lock times are model figures. The lock times come from model/lock.py with pll_ctrl in Icarus, driven by this
run's own block figures. The run writes the block figures to build/bench/ff/model/blocks.json, and section 4
summarises them.

The same command was run again from 20:43:20 UTC on the files of commit d735772, which adds the amplitude
calibration to SEARCH. That run printed the same block figures, loop cases, bw and pm to the last digit, and
only the lock times changed (section 3).

## 2. Rows

The rows of the specification that the bench prints are given below, beside the figures of the run before at
W = 128 (2026-12-22, commit c400382). Both the lowest and the highest fc are printed under each bw
name. The last column is the run with the amplitude calibration.

| figure | limit | W = 128 | W = 256 | W = 256, amplitude calibration |
|---|---|---|---|---|
| bw_filter_mhz | 1.0 .. 2.0 | 1.1285 .. 1.9897 | 1.2103 .. 1.8697 | 1.2103 .. 1.8697 |
| pm_filter_deg | >= 55 | 60.502 | 60.947 | 60.947 |
| bw_fallback_mhz | 1.0 .. 2.0 | 1.0731 .. 1.8109 | 1.1568 .. 1.7431 | 1.1568 .. 1.7431 |
| pm_fallback_deg | >= 55 | 60.250 | 60.804 | 60.804 |
| lock_filter_us | <= 20 | 6.941 | 10.013 | 11.213 |
| lock_fallback_us | <= 20 | 7.005 | 10.013 | 11.213 |

The smaller search residual moves the high landing end of band 2 at N = 31 from 0.737 to 0.709 V, where Kvco is
541 instead of 574 MHz/V, so bw_filter's highest figure falls from 1.990 to 1.870 MHz, 6.5 % below the limit.
The following table gives every case of the loop model, at both ends of the landing range of the chosen band.

| mode | N | band | end | VTUNE V | Kvco MHz/V | Icp uA | C_vco pF | fc MHz | PM deg |
|---|---|---|---|---|---|---|---|---|---|
| filter | 30 | 5 | low | 0.528 | 344 | 175.8 | 1.80 | 1.210 | 60.9 |
| filter | 30 | 5 | high | 0.711 | 478 | 184.3 | 1.48 | 1.719 | 61.5 |
| filter | 31 | 2 | low | 0.530 | 377 | 175.9 | 1.80 | 1.279 | 61.1 |
| filter | 31 | 2 | high | 0.709 | 541 | 184.2 | 1.48 | 1.870 | 61.0 |
| fallback | 30 | 5 | low | 0.529 | 327 | 175.8 | 1.80 | 1.157 | 60.8 |
| fallback | 30 | 5 | high | 0.713 | 438 | 184.4 | 1.48 | 1.587 | 61.9 |
| fallback | 31 | 2 | low | 0.532 | 362 | 176.0 | 1.79 | 1.233 | 61.0 |
| fallback | 31 | 2 | high | 0.710 | 501 | 184.3 | 1.48 | 1.743 | 61.4 |

## 3. Lock time

Each lock case starts from reset release with the preset codes, runs the band search in pll_ctrl and closes the
loop on the chosen band. The lock transients of the run with the amplitude calibration are shown in
doc/plots/model_lock_ff.png. The table gives the trial bands in order and the times from release, read from the
run's traces in build/bench/ff/model/lock/trace/.

| mode, N | trials | band chosen | loop closed (us) | lock flag (us) | lock time (us) | VTUNE at end (V) | FB - REF at end (ps) |
|---|---|---|---|---|---|---|---|
| filter, 31   | 4, 2, 1 | 2 | 7.957 | 10.013 | 10.013 | 0.635 | -3.9 |
| fallback, 30 | 4, 6, 5 | 5 | 7.957 | 10.013 | 10.013 | 0.626 | -4.0 |

In both modes the edge error is within 25 ps before the flag rises, so the lock time is that of the logic's
schedule, three trials of 288 cycles.

With the amplitude calibration, three trials of 50 cycles follow the band search, and the testbench's
amplitude cell ends them on code 3. The same cases then gave the figures below.

| mode, N | trials | band chosen | loop closed (us) | lock flag (us) | lock time (us) | VTUNE at end (V) | FB - REF at end (ps) |
|---|---|---|---|---|---|---|---|
| filter, 31   | 4, 2, 1 | 2 | 9.157 | 11.213 | 11.213 | 0.635 | -3.9 |
| fallback, 30 | 4, 6, 5 | 5 | 9.157 | 11.213 | 11.213 | 0.626 | -4.0 |

The schedule is 1.200 us longer, and in both modes the edge error is within 25 ps before the flag rises, so
the calibration adds exactly 1.200 us to the lock time.

## 4. Block figures

The block figures behind the model are summarised below. Bands 2, 5 were measured in both modes, and the other
bands' f(VMID) follow from the tank relation.

| figure | value |
|---|---|
| VCO f(VMID), bands 0 .. 7, filter | 3.9693, 3.9199, 3.8723, 3.8264, 3.7821, 3.7393, 3.6979, 3.6578 GHz |
| VCO f(VMID), bands 0 .. 7, fallback | 3.9673, 3.9212, 3.8766, 3.8335, 3.7918, 3.7515, 3.7124, 3.6745 GHz |
| Icp at VMID, up / down | 180.54 / 180.31 uA |
| PFD reset overlap, REF to UP delay | 391.1 ps, 278.2 ps |
| VFORCE Thevenin | 0.6304 V, 18.1 ohm |
| divider, counted at N = 30 and 31 | 30 and 31 |
| R1, C1, C2, R3, C3 | 3841.6 ohm, 117.93 pF, 2.622 pF, 3143.1 ohm, 0.546 pF |
| z_model_err_pct | 0.122 |

## 5. Bench time

The run simulated 678 ns of transients (28 VCO runs) and took 510 core-seconds (8.5 core-minutes) and 508 s of
wall time with one worker, beside other simulations on the 8-core machine. Of this the lock-time run with Icarus
took 8 core-seconds and 7 s of wall time. The bench was not run under the sign-off tool at this commit. The run with the amplitude calibration took 546 core-seconds and 552 s of wall time, on its
own after the other two.
