# Loop model against the transistor settling runs

## 1. Runs

The loop bench was run stand-alone, one mode and corner at a time with one worker, on 2026-12-22:

    CORNER=tt BENCH_WORKERS=1 python3 benches/loop.py --tail fallback --n 30 --blocks FILE
    CORNER=ss BENCH_WORKERS=1 python3 benches/loop.py --tail filter --n 31 --blocks FILE
    CORNER=ss BENCH_WORKERS=1 python3 benches/loop.py --tail fallback --n 30 --blocks FILE
    CORNER=tt BENCH_WORKERS=1 python3 benches/loop.py --tail filter --n 31 --blocks FILE

The tt run took place from 04:59 to 05:18 UTC with model/lock.py as later committed in 0f7fed8, and the ss runs
from 05:18 to 05:52 UTC with commit 0f7fed8. The tt filter run took place from 07:00 to 07:15 UTC at commit
5e59674, whose model/lock.py and benches/loop.py are those of 0f7fed8. benches/loop.py is the same in both and on main. Each settling run is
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
| tt | filter, 31   | 2 | 237 (1.89 us) | 0.6009 | +33.1 | 12  | **6.46** | 38.2 |

The largest difference falls in the first 0.4 us, while the pump answers the step and the frequency offset
together. Note that the result depends on VTUNE at release, not on VMID. At ss the 3 mV between VFORCE's
Thevenin voltage and VMID gives 7.6 % (filter) and 8.7 % (fallback) when VMID is used as vtune0, because Kvco
times 3 mV is another 1.2 MHz of frequency offset.

No figure was made at ff. The bench on main has no whole-chip operating point at ff (note loop-05). In a copy
with `op_aid=True` passed to every pll_top deck, the staircase then failed in both modes (the VCO edges did not
span the feedback edges in fallback mode, and two FB periods were counted in filter mode), so neither run reached
the settling run.

The reworked loop bench (commit e52d110), in which pll_ctrl releases the loop by d_cosim
after reset, printed step_err_pct = 23.74 at ff (filter) and 40.78 at tt (fallback) with this model. Those figures
were not made in this work tree. Its ff settling run and block figures were compared with the model offline. The
transistor run's FB comes early faster over the first 50 ns than the model's, as if the VCO had about 10 MHz more
offset at release. The model fits that run within 5.6 % when C1 is started 25 mV above VCP and VTUNE, and within
23.6 % when it is started with them. This agrees with C1 not having reached VMID by release, because VFORCE holds
it through R1 (R1 C1 = 0.45 us at ff) for only about 1 us after reset. `step_response` therefore takes C1's
voltage at release (`v_c1`), which that bench must sample at `xlf.nz` and pass. The cause was inferred from the
fit and was not confirmed on the node itself.

## 3. Bench time

The table gives each run's cost as the bench printed it, in core-seconds from its own ngspice processes.

| corner | mode | settling run | ten cycles | block figures | all runs | wall |
|---|---|---|---|---|---|---|
| tt | fallback | 2849 ns, 358 core-s | 103 ns, 371 core-s | 161 core-s | 1121 core-s | 1124 s |
| ss | filter   | 3249 ns, 419 core-s | 104 ns, 316 core-s | 175 core-s | 1108 core-s | 1111 s |
| ss | fallback | 3449 ns, 365 core-s | 104 ns, 231 core-s | 153 core-s | 911 core-s  | 914 s  |
| tt | filter   | 1949 ns, 216 core-s | 104 ns, 301 core-s | 187 core-s | 920 core-s  | 934 s  |
