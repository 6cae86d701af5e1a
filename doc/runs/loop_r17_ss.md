# Static phase offset at the top of the landing range, ss (design review R17)

## 1. Runs

At ss the band search can leave VTUNE anywhere from about 0.44 V to 0.70 V. The settling run was therefore run at
ss in filter mode (N = 31) with two preset bands: band 1, the band whose f(VMID) on pll_top is nearest N fref, and
band 2, one band off, which locks near the top of that range. The pump is spice/cp.sp of commit a834173, before
its rework for a smaller static offset.

    CORNER=ss BENCH_WORKERS=2 python3 benches/loop.py --tail filter --n 31 --band-offset -1
    CORNER=ss BENCH_WORKERS=2 python3 benches/loop.py --tail filter --n 31 --cap-us 6

The band placement on the VCO alone chooses band 2 at ss, so the second command is the ordinary filter run of
`doc/runs/loop_ss.md`, and `--band-offset -1` presets band 1. The band 1 run used commit 1589c39 (2026-12-22,
04:12 UTC). Both runs exited with status 1 for the missing model step response only. Every figure is a schematic
figure, from the settling run (transistor bias, pfd, cp and lf, with the VCO and dividers as a phase accumulator
fitted on pll_top).

## 2. Results

The lock error of each preset band is listed below with the lock voltage the staircase fitted.

| preset band | f(VMID) on pll_top (GHz) | vtune_lock_v | lock_err_ps | settling run | limit |
|---|---|---|---|---|---|
| 1 (nearest) | 3.88743 | 0.5442 | 23.62 | held from 2.14 us, stopped at 3.20 us | 25 |
| 2 (one off) | 3.82801 | 0.6753 | **37.38** | cap of 6 us reached, error static at -37.4 ps | 25 |

Near the top of the landing range the loop settles with FB 37 ps early and never comes within the specification's
25 ps, as R17 predicted (about -28 ps from the pump and pll_top's loads). At the nearest band the error is within
the limit by 1.4 ps. The row lock_err_filter at ss therefore stays open until the pump's static offset is reduced.
The ten cycles of the band 1 run gave count_err 0, correction 5.621 mV and 9.881 mW, and cost 16.7 core-minutes
in all.

## 3. Rerun with the make-before-break pump

The one-band-off run was repeated with the make-before-break pump and its down-side trim at L = 0.35 um (notes
cpfix-04 and cpfix-05), at commit 3d68c44 on 2026-12-22 from 15:24 UTC, beside the ordinary filter run at ss
with the same netlists and bench (started from the working tree that became that commit, which differed in one
comment of spice/cp.sp):

    CORNER=ss BENCH_WORKERS=3 python3 benches/loop.py --tail filter --n 31 --band-offset 1
    CORNER=ss BENCH_WORKERS=3 python3 benches/loop.py --tail filter --n 31

Both exited with status 0. At that commit the settling run stopped once the error had held within 25 ps for a
microsecond with the lock flag up. The band placement on the VCO alone chose band 1 at ss this time, and pll_top
agreed, so `--band-offset 1` presets band 2. The figures as printed are listed below. The last column gives the
edge error at the run's last reference edge, from `settle_errors_filter.txt` of each run folder.

| preset band | vtune_lock_v | lock_err_ps | settle_us | locked | step_err_pct | error at the end (ps) | limit |
|---|---|---|---|---|---|---|---|
| 1 (nearest) | 0.5463 | 24.38 | 2.048 | 1 | 4.75  | -9.5  | 25 |
| 2 (one off) | 0.6768 | 24.83 | 2.864 | 1 | 14.79 | +16.4 | 25 |

The loop now locks within the limit at both ends of the landing range. In both runs the largest error of the
judged microsecond falls at its start, where the slow settling through R1 C1 had not ended. The error is still
decaying at the end (-9.5 ps, and +16.4 ps near the top of the range). The bench therefore stops the settling
run only once the error has held within 20 ps for the judged microsecond (commit becb305). Each run
cost 23.8 and 28.5 core-minutes.
