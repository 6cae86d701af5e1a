# Loop bench at the corner crossings

This record is history. The current record of the crossings is `doc/runs/crossings.md`, written by `make crossings`.

## 1. Runs

The loop bench (`benches/loop.py`) was run once in each tail mode at ss_cold and ff_hot_low, outside CI, on the
tree of commit 461b9f7. That tree holds the bias block with its replica loop held at 0.42 vdd and IREF_VCO from
the V/R branch, so every run uses the bias block's own currents, together with div23_cml's FO stage on a VBN tail,
pll_ctrl with W = 256, and the solver aid in every deck of the bench. ampcal is not in pll_top on that commit.
Every block is its schematic. The four runs started at 22:08 UTC on 2026-12-23, one ngspice each, beside the CI
run of that evening.

    for c in ss_cold ff_hot_low; do
      SIGNOFF_DIR=/tmp/runs/cross/${c}_filter CORNER=$c BENCH_WORKERS=1 python3 benches/loop.py --tail filter --n 31 --plot /tmp/runs/cross/lock_${c}_filter.png &
      SIGNOFF_DIR=/tmp/runs/cross/${c}_fallback CORNER=$c BENCH_WORKERS=1 python3 benches/loop.py --tail fallback --n 30 --plot /tmp/runs/cross/lock_${c}_fallback.png &
    done

The two ff_hot_low plots were copied to `doc/plots/`.

## 2. Results

Both modes lock at ff_hot_low with every row of the loop bench met. At ss_cold neither run reached the loop: the
fallback run stopped in its VTUNE-load deck and the filter run in its whole-chip operating point (note loop-14).
The table gives the bench's figures, with the limits of the sign-off corners for comparison.

| figure | limit | ff_hot_low, filter | ff_hot_low, fallback | ss_cold, filter | ss_cold, fallback |
|---|---|---|---|---|---|
| landing band | | 3 | 5 | 1 placed | 3 placed |
| vtune_lock (V) | | 0.6144 | 0.5216 | | |
| Kvco at the lock point (MHz/V) | | 438.8 | 339.4 | | |
| divider ratio | N | 31 | 30 | | |
| locked | 1 | 1 | 1 | not reached | not reached |
| lock_err (ps) | at most 25 | 6.77 | 11.23 | | |
| settle time (us) | | 0.872 | 1.424 | | |
| count_err | 0 | 0 | 0 | | |
| correction (mV) | at least 0.5 | 4.458 | 7.148 | | |
| step_err (%) | at most 20 | 9.48 | 11.47 | | |
| power (mW) | | 23.78 | 23.98 | | |
| cost (core-minutes) | | 27.7 | 27.9 | | |
| exit status | 0 | 0 | 0 | 1 | 1 |

In both ff_hot_low runs the lock flag rose 2.056 us after the pump was enabled, and the ten cycles counted N in
every cycle. The ss_cold filter run was stopped after its transient operating point had run for 30 minutes.

## 3. Lock plots

The settling runs at ff_hot_low are plotted below.

![ff_hot_low, filter](../plots/lock_ff_hot_low_filter.png)

![ff_hot_low, fallback](../plots/lock_ff_hot_low_fallback.png)

## 4. Not run

The loop bench at ss_bcs and ff_wcs was not run. At ss_cold no loop figure exists on this commit, nor on the
later one of section 5 (`review-R26-crossing-loops` on the pending list).

## 5. ss_cold with the bias block's nodeset

The whole-chip point at ss_cold was tried again on commit e8ede25, which holds the 0.6 pF on the bias block's
node vn (note bias-05), with the operating-point form of the open-loop deck:

    CORNER=ss_cold python3 benches/top_op.py --op-only --band 1 --tail filter --n 31            # failed, node xtop.xbias.rl
    CORNER=ss_cold python3 benches/top_op.py --op-only --band 1 --tail filter --n 31 --no-aid   # failed, node xtop.xbias.vn
    CORNER=ss_cold python3 benches/top_op.py --op-only --band 3 --tail fallback --n 30          # failed, node xtop.xbias.rl

Each failed after gmin and source stepping and the transient operating point. Every pll_top deck whose body
sets no nodes now carries a `.nodeset` of the bias block's inner nodes, VBN_CML and VMID from the block's own
operating point at the corner (`bias_nodeset` in `benches/spicerun.py`, commit 31819e9, note loop-14). With it
the first and third commands converged in 51 s and 48 s (VBN_CML 0.768 V, supply 11.80 and 11.91 mA).

The loop bench was then run in both modes at ss_cold on commit 31819e9 from 01:58 UTC on 2026-12-24, one
ngspice each, beside the CI run of 01:14 UTC:

    SIGNOFF_DIR=/tmp/runs/cross2/ss_cold_filter CORNER=ss_cold BENCH_WORKERS=1 python3 benches/loop.py --tail filter --n 31
    SIGNOFF_DIR=/tmp/runs/cross2/ss_cold_fallback CORNER=ss_cold BENCH_WORKERS=1 python3 benches/loop.py --tail fallback --n 30

Both passed the whole-chip point and the VTUNE-load deck (VCO's part 1.406 pF at VMID, R3 3824 ohm), and both
exited 1 before any loop figure.

| step | ss_cold, filter (N = 31) | ss_cold, fallback (N = 30) |
|---|---|---|
| band placed on the VCO alone | 1 (3.8785 GHz at VMID) | 3 (3.7693 GHz at VMID) |
| band check on pll_top | band 1, 3.88483 GHz at VTUNE 0.5697 V | not reached |
| staircase | 3 points, vtune_lock 0.5521 V, Kvco 542.1 MHz/V | stopped: timestep too small at node vtune, 50.8 ns |
| divider on transistors | ratio 31 over 4 FB periods | not reached |
| ten-cycle run | stopped: first compared FB edge 78.4 ps late, placed 100 ps late (21.6 ps off, the bench allows 20) | not reached |

Neither stop is traced yet (`review-R26-crossing-loops` on the pending list). The loop at ss_cold was not reached
on this commit, so no lock plot exists there.
