# pll_top open-loop point at the corner crossings

This record is history. The current record of the crossings is `doc/runs/crossings.md`, written by `make crossings`.

## 1. Runs

The top_op bench was run once at each of the four crossings, outside CI. It runs the open-loop deck of
`benches/loop.py`: pll_top on transistors (bias, vco with coil and buffers, CML and TSPC dividers, quadgen, pfd,
cp, lf), pump off, REF low, VCP held at VMID, band 2, filter mode, N = 31, 44 ns, with `spicerun.OP_AID` (a
10 Gohm shunt on every node) for the operating point. It prints the VCO's frequency over the last 20 ns, the
divider's ratio between FB edges (a ratio that changes fails) and the supply power between FB edges. Every
figure is a schematic figure.

    CORNER=ss_cold    BENCH_WORKERS=2 python3 benches/top_op.py     # 16:26 UTC, exit status 0
    CORNER=ff_hot_low BENCH_WORKERS=2 python3 benches/top_op.py     # 16:29 UTC, exit status 0
    CORNER=ss_bcs     BENCH_WORKERS=2 python3 benches/top_op.py     # 16:32 UTC, exit status 0
    CORNER=ff_wcs     BENCH_WORKERS=2 python3 benches/top_op.py     # 16:35 UTC, exit status 0

The runs were made on 2026-12-22 from the root of the worktree at commit 3d68c44, one after another, with other
benches sharing the machine. The later commits of this record change only records, notes and the diagnostic
script `benches/cross_diag.py`. Each run's full output is in build/cross/top_op_<crossing>.log (not committed).
The corner headers are those that `benches/spicerun.py` writes from its `CROSSINGS` table, as listed in
`doc/runs/crossings_vco.md` section 1. The bench runs one ngspice, so BENCH_WORKERS does not act on it.

## 2. Results

The following table gives the bench's figures. The bench has no limit but a steady ratio and a run that
completes, and both hold at every crossing: the operating point converged with the aid, the VCO ran, and the
chain divided by 31 in both counted feedback periods. The specification bounds power at the typical corner
only (50 mW), so the power is given and not judged. The sign-off corners' columns are those of
`doc/runs/top_op_tt.md`, `top_op_ss.md` and `top_op_ff.md`, made at commit a834173 with earlier pump and pfd
circuits, and are given for orientation only.

| figure | tt | ss | ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| VCP held at (V)                     | 0.6000   | 0.5700   | 0.6300   | 0.5700   | 0.5700   | 0.5700   | 0.6300   |
| f over the last 20 ns (GHz)         | 3.860125 | 3.827699 | 3.880789 | 3.824508 | 3.885472 | 4.013000 | 3.709530 |
| divider ratio                       | 31       | 31       | 31       | 31       | 31       | 31       | 31       |
| supply power between FB edges (mW)  | 11.5827  | 9.8548   | 13.3480  | 7.5264   | 13.7480  | 11.8125  | 10.9655  |
| run time, operating point and 44 ns (s) | 146.7 | 138.3   | 142.0    | 146.8    | 160.7    | 197.7    | 174.6    |

No row is missed. Two figures move more than at the sign-off corners. The power spans 7.53 mW (ss_cold) to
13.75 mW (ff_hot_low), a factor of 1.83, because the bias block's constant-gm current follows temperature and
the resistor corner (`doc/notes/cross-02-bias-current-at-crossings.md`: IREF_VCO 64.4 uA at ss_cold, 154.1 uA
at ff_hot_low). The frequency in band 2 at VMID spans 3.710 GHz (ff_wcs) to 4.013 GHz (ss_bcs), where the
sign-off corners span 3.828 to 3.881 GHz. The passive corner moves the tank's capacitors (cap_cmim bcs at
ss_bcs, wcs at ff_wcs), which the MOS corner offsets at the sign-off corners and not at these two. That is about
three band steps of 50 MHz either way, which the band search absorbs. Whether every channel is still reached at
these two crossings is judged by the vco bench, whose six rows hold at all four
(`doc/runs/crossings_vco.md`, with a fixed 100 uA IREF).

## 3. Bench time

The following table gives the time of each run. The bench prints its own run time (one core). The core-seconds
are the user and system time of the bench and its ngspice run, from /usr/bin/time.

| crossing | core-seconds | core-minutes | wall (s) | printed run time (s) |
|---|---|---|---|---|
| ss_cold    | 147 | 2.5 | 148 | 146.8 |
| ff_hot_low | 161 | 2.7 | 161 | 160.7 |
| ss_bcs     | 198 | 3.3 | 198 | 197.7 |
| ff_wcs     | 175 | 2.9 | 175 | 174.6 |

The top_op bench is not in CI and has no budget of its own.
