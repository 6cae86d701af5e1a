# Block figures of the loop filter sizing

## 1. Files

The loop filter of spice/lf.sp was sized on nine dumps of block figures, each the blocks.json of one model bench
run on the schematics with the filter of commit 0f7c679 (R1 4.27 kohm). They were made on 2026-12-22 between
02:39 and 04:09 UTC and are kept unchanged beside this record. Each run ended with exit status 1 after its block
figures were written, because model/lock.py was not yet in the work tree (doc/runs/loop_plan.md, section 2).

The following table gives the run that wrote each file and what reads it. The sweep writes each crossing's
figures to build/bench/sweep/<crossing>/run/model/blocks.json, from where they were copied.

| file | written by | read by |
|---|---|---|
| loop_plan_blocks_tt.json | `CORNER=tt BENCH_WORKERS=1 python3 benches/model_bench.py --json doc/runs/loop_plan_blocks_tt.json` | loop_plan.md, sections 5 and 6 |
| loop_plan_blocks_ss.json | the same command with CORNER=ss | loop_plan.md, sections 5 and 6 |
| loop_plan_blocks_ff.json | the same command with CORNER=ff | loop_plan.md, sections 5 and 6 |
| loop_plan_blocks_ff_hot_low.json | `BENCH_WORKERS=1 python3 benches/model_bench.py --sweep` | loop_plan.md, sections 5 and 6 |
| loop_plan_blocks_ss_bcs.json | `BENCH_WORKERS=1 python3 benches/model_bench.py --sweep` | loop_plan.md, sections 5 and 6 |
| loop_plan_blocks_ff_wcs.json | `BENCH_WORKERS=1 python3 benches/model_bench.py --sweep` | loop_plan.md, sections 5 and 6 |
| loop_plan_blocks_tt_rwcs_cbcs.json | `BENCH_WORKERS=1 python3 benches/model_bench.py --sweep` | loop_plan.md, sections 5 and 6 |
| loop_plan_blocks_tt_rbcs_cwcs.json | `BENCH_WORKERS=1 python3 benches/model_bench.py --sweep` | loop_plan.md, sections 5 and 6 |
| loop_plan_blocks_ss_cold.json | `BENCH_WORKERS=1 python3 benches/model_bench.py --sweep --only ss_cold`, run again at 04:00 UTC after the divider deck was changed (doc/runs/model_sweep.md, section 3) | loop_plan.md, sections 5 and 6 |

No two of the files are identical. The model bench records at tt, ss and ff (doc/runs/model_<corner>.md) do not
keep their own dumps, and summarise their block figures in section 4.
