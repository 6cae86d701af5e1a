# Model bench at ss

## 1. Run

The bench was run stand-alone on 2026-12-23 from 19:57:15 UTC on the files of commit f8abb4e (band search over
W = 256 REF cycles), with the corner header that benches/spicerun.py writes for ss (1.14 V, 105 C, wcs
passives):

    CORNER=ss BENCH_WORKERS=1 python3 benches/model_bench.py --bode doc/plots/model_bode_ss.png --lock-plot doc/plots/model_lock_ss.png

The run printed every row and exited with status 0. The block figures are schematic figures, and bw, pm and the
lock times are model figures. The lock times come from model/lock.py with pll_ctrl in Icarus, driven by this
run's own block figures. The run writes the block figures to build/bench/ss/model/blocks.json, and section 4
summarises them.

The same command was run again from 20:35:01 UTC on the files of commit d735772, which adds the amplitude
calibration to SEARCH. That run printed the same block figures, loop cases, bw and pm to the last digit, and
only the lock times changed (section 3).

## 2. Rows

The rows of the specification that the bench prints are given below, beside the figures of the run before at
W = 128 (2026-12-22, commit fa5af9c). Both the lowest and the highest fc are printed under each bw
name. The last column is the run with the amplitude calibration.

| figure | limit | W = 128 | W = 256 | W = 256, amplitude calibration |
|---|---|---|---|---|
| bw_filter_mhz | 1.0 .. 2.0 | 1.0344 .. 1.5484 | 1.0840 .. 1.5448 | 1.0840 .. 1.5448 |
| pm_filter_deg | >= 55 | 62.385 | 62.099 | 62.099 |
| bw_fallback_mhz | 1.0 .. 2.0 | 1.0172 .. 1.4317 | 1.0721 .. 1.4404 | 1.0721 .. 1.4404 |
| pm_fallback_deg | >= 55 | 62.843 | 62.793 | 62.793 |
| lock_filter_us | <= 20 | 6.941 | 12.317 | 13.589 |
| lock_fallback_us | <= 20 | 6.941 | 10.013 | 11.213 |

The smaller search residual moves the low landing end from 0.415 to 0.458 V, where Kvco is 351 instead of
335 MHz/V in fallback mode at N = 30, so bw_fallback's lowest figure rises from 1.017 to 1.072 MHz, 7.2 % above
the limit. The following table gives every case of the loop model, at both ends of the landing range of the
chosen band.

| mode | N | band | end | VTUNE V | Kvco MHz/V | Icp uA | C_vco pF | fc MHz | PM deg |
|---|---|---|---|---|---|---|---|---|---|
| filter | 30 | 3 | low | 0.458 | 356 | 124.5 | 1.66 | 1.084 | 63.0 |
| filter | 30 | 3 | high | 0.664 | 466 | 129.7 | 1.25 | 1.458 | 62.7 |
| filter | 31 | 1 | low | 0.460 | 386 | 124.6 | 1.66 | 1.134 | 62.8 |
| filter | 31 | 1 | high | 0.661 | 514 | 129.7 | 1.25 | 1.545 | 62.1 |
| fallback | 30 | 3 | low | 0.458 | 351 | 124.6 | 1.66 | 1.072 | 63.0 |
| fallback | 30 | 3 | high | 0.667 | 432 | 129.9 | 1.24 | 1.360 | 63.3 |
| fallback | 31 | 1 | low | 0.461 | 380 | 124.6 | 1.65 | 1.118 | 62.9 |
| fallback | 31 | 1 | high | 0.665 | 476 | 129.8 | 1.24 | 1.440 | 62.8 |

## 3. Lock time

Each lock case starts from reset release with the preset codes, runs the band search in pll_ctrl and closes the
loop on the chosen band. The lock transients of the run with the amplitude calibration are shown in
doc/plots/model_lock_ss.png. The table gives the trial bands in order and the times from release, read from the
run's traces in build/bench/ss/model/lock/trace/.

| mode, N | trials | band chosen | loop closed (us) | lock flag (us) | lock time (us) | VTUNE at end (V) | FB - REF at end (ps) |
|---|---|---|---|---|---|---|---|
| filter, 31   | 4, 2, 1, 0 | 1 | 10.261 | 12.317 | 12.317 | 0.557 | 7.6 |
| fallback, 30 | 4, 2, 3    | 3 | 7.957  | 10.013 | 10.013 | 0.518 | 4.7 |

In filter mode the search clears every bit and counts band 0 as the untried neighbour, a fourth trial of 288
cycles, so the lock time is 2.30 us longer than with three trials. In both modes the edge error is within 25 ps
before the flag rises, so the lock time is that of the logic's schedule.

With the amplitude calibration, three trials of 50 cycles follow the band search, and the testbench's
amplitude cell ends them on code 3. The same cases then gave the figures below.

| mode, N | trials | band chosen | loop closed (us) | lock flag (us) | lock time (us) | VTUNE at end (V) | FB - REF at end (ps) |
|---|---|---|---|---|---|---|---|
| filter, 31   | 4, 2, 1, 0 | 1 | 11.461 | 13.517 | 13.589 | 0.557 | 8.0 |
| fallback, 30 | 4, 2, 3    | 3 | 9.157  | 11.213 | 11.213 | 0.518 | 4.6 |

The schedule is 1.200 us longer in both modes. In filter mode the edge error was last beyond 25 ps 64 ns after
the flag rose, so the lock time is 1.272 us longer than without the calibration, and 6.4 us within the
specification's 20 us.

## 4. Block figures

The block figures behind the model are summarised below. Bands 1, 3 were measured in filter mode and bands
1, 2, 3, 5 in fallback mode, and the other bands' f(VMID) follow from the tank relation.

| figure | value |
|---|---|
| VCO f(VMID), bands 0 .. 7, filter | 3.9412, 3.8806, 3.8226, 3.7672, 3.7142, 3.6633, 3.6144, 3.5675 GHz |
| VCO f(VMID), bands 0 .. 7, fallback | 3.9377, 3.8792, 3.8233, 3.7695, 3.7194, 3.6712, 3.6249, 3.5803 GHz |
| Icp at VMID, up / down | 126.90 / 126.91 uA |
| PFD reset overlap, REF to UP delay | 682.2 ps, 539.1 ps |
| VFORCE Thevenin | 0.5731 V, 48.1 ohm |
| divider, counted at N = 30 and 31 | 30 and 31 |
| R1, C1, C2, R3, C3 | 4786.7 ohm, 144.18 pF, 3.201 pF, 3911.2 ohm, 0.658 pF |
| z_model_err_pct | 0.114 |

## 5. Bench time

The run simulated 698 ns of transients (30 VCO runs) and took 510 core-seconds (8.5 core-minutes) and 508 s of
wall time with one worker, beside other simulations on the 8-core machine. Of this the lock-time run with Icarus
took 8 core-seconds and 7 s of wall time. The bench was not run under the sign-off tool at this commit. The run with the amplitude calibration took 483 core-seconds and 499 s of wall time, with
another model bench beside it.
