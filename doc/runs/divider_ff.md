# Divider bench at ff

## 1. Run

    SIGNOFF_DIR=/tmp/runs/divider/ff CORNER=ff BENCH_WORKERS=1 python3 benches/divider.py --no-sweep

The run was made on 2026-12-23 from the root of the worktree with the tree as committed in 343fa58. It started
at 21:19 UTC and had not ended at 21:38, when its deck with quadgen was still running. The figures below were
read from the saved waveforms of its ten finished decks with the bench's own check.

    python3 -c "import sys, pathlib; sys.path.insert(0, 'benches'); import divider; [print(d.name, divider.check(d, float(d.name[1:6]) * 1e9, int(d.name.split('_n')[1]), 1.26, False)) for d in sorted(pathlib.Path('/tmp/runs/divider/ff/divider').glob('f*_n3?'))]"

The corner is ff models at 1.26 V and -40 C with bcs resistors and capacitors, from the stand-alone header of
`benches/spicerun.py`. Every figure is a schematic figure. The bench is that of `doc/runs/divider_tt.md`, with a
sine of 0.2146 V a side through 87.5 ohm, the fastest band at 4.216 GHz and the margin point at 4.427 GHz. Every
deck carries the solver aid. The fmax sweep was left out to save time, so fmax is known only to be 4.4 GHz or
more. The last record with the self-biased converter gave 6.800 GHz (`git show 3539a89:doc/runs/divider_ff.md`).

## 2. Results

Both ratios are right at every listed point. The following table gives the figures of each point.

| input (GHz) | N | counts | FBC high (ns) | div23_cml power (mW) | clock swing a side (V) |
|---|---|---|---|---|---|
| 3.750 | 30 | 30, 30, 30 | 2.1165 | 3.214 | 0.1874 |
| 3.750 | 31 | 31, 31, 31 | 2.1184 | 3.197 | 0.1876 |
| 3.875 | 30 | 30, 30, 30 | 2.0477 | 3.225 | 0.1829 |
| 3.875 | 31 | 31, 31, 31 | 2.0495 | 3.209 | 0.1834 |
| 4.216 | 30 | 30, 30, 30 | 1.8807 | 3.258 | 0.1716 |
| 4.216 | 31 | 31, 31, 31 | 1.8825 | 3.240 | 0.1720 |
| 4.400 | 30 | 30, 30, 30 | 1.8013 | 3.276 | 0.1659 |
| 4.400 | 31 | 31, 31, 31 | 1.8031 | 3.257 | 0.1656 |
| 4.427 | 30 | 30, 30, 30 | 1.7902 | 3.278 | 0.1652 |
| 4.427 | 31 | 31, 31, 31 | 1.7920 | 3.260 | 0.1651 |

At 3.875 GHz and N = 31 div23_cml takes 3.209 mW, against 3.019 mW with the self-biased converter.
