# Loop model against the transistor settling runs

## 1. Runs

The loop bench was run stand-alone, one mode and corner at a time with one worker, on 2026-12-22:

    CORNER=tt BENCH_WORKERS=1 python3 benches/loop.py --tail fallback --n 30 --blocks FILE
    CORNER=ss BENCH_WORKERS=1 python3 benches/loop.py --tail filter --n 31 --blocks FILE
    CORNER=ss BENCH_WORKERS=1 python3 benches/loop.py --tail fallback --n 30 --blocks FILE

The tt run took place from 04:59 to 05:18 UTC with model/lock.py as later committed in 0f7fed8, and the ss runs
from 05:18 to 05:52 UTC with commit 0f7fed8. benches/loop.py is the same in both and on main. Each settling run is
a schematic simulation of pll_top with its transistor bias, PFD, pump and loop filter, released from VFORCE with
FB 1 ns late. The bench then calls `step_response` of model/lock.py with the block figures measured in the same
run and VTUNE at release, and prints step_err_pct as the largest difference of the FB-minus-REF edge error over
every compared reference edge, in percent of the 1 ns step. The model's column in the bench's
settle_errors_MODE.txt was computed again from the written block figures with the committed model/lock.py and
agrees within 0.03 ps.

## 2. Results

The table gives step_err_pct against the specification's 20 %, with the conditions of each run. The last column
is the model started in lock at vtune0, as `step_response` was before note model-03, computed from the same block
figures for comparison.

| corner | mode, N | band | edges compared | VTUNE at release (V) | FB drift at release (ps a cycle) | largest FB early (ps) | step_err_pct | started in lock (%) |
|---|---|---|---|---|---|---|---|---|
| tt | fallback, 30 | 4 | 350 (2.79 us) | 0.6009 | -23.1 | 448 | **4.40** | 30.8 |
| ss | filter, 31   | 1 | 400 (3.19 us) | 0.5731 | -24.2 | 446 | **3.96** | 33.7 |
| ss | fallback, 30 | 3 | 425 (3.39 us) | 0.5731 | -47.1 | 806 | **5.32** | 69.7 |

The largest difference falls in the first 0.4 us, while the pump answers the step and the frequency offset
together. Note that the result depends on VTUNE at release, not on VMID. At ss the 3 mV between VFORCE's
Thevenin voltage and VMID gives 7.6 % (filter) and 8.7 % (fallback) when VMID is used as vtune0, because Kvco
times 3 mV is another 1.2 MHz of frequency offset.

The tt filter run stopped in the bench's VTUNE-load step on a printed figure split by an ngspice note, which
main has since fixed in benches/spicerun.py. The ff runs stopped in the whole-chip operating point (ngspice
exited 1 in op.sp). Neither reached the settling run.

## 3. Bench time

The table gives each run's cost as the bench printed it, in core-seconds from its own ngspice processes.

| corner | mode | settling run | ten cycles | block figures | all runs | wall |
|---|---|---|---|---|---|---|
| tt | fallback | 2849 ns, 358 core-s | 103 ns, 371 core-s | 161 core-s | 1121 core-s | 1124 s |
| ss | filter   | 3249 ns, 419 core-s | 104 ns, 316 core-s | 175 core-s | 1108 core-s | 1111 s |
| ss | fallback | 3449 ns, 365 core-s | 104 ns, 231 core-s | 153 core-s | 911 core-s  | 914 s  |
