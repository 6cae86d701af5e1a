# Make targets on a fresh clone, 2026-12-23

The make targets that the README names were run once on a fresh clone of commit 7eccecd, each with an empty
HOME, from 07:41 UTC on the 8-core machine. isf, model and loop ran side by side with two workers each, and pnr,
logic, div2-layout and test ran one after another beside them.

    git clone /work/main /tmp/fresh && cd /tmp/fresh
    BENCH_WORKERS=2 make isf CORNER=ss
    BENCH_WORKERS=2 make model CORNER=tt
    BENCH_WORKERS=2 make loop
    make pnr && make logic && make div2-layout && make test
    signoff sim signoff/baztailpll.toml logic
    make datasheet VALUES=build/signoff/baztailpll.sim.logic/spec/values.csv RUN="fresh clone check"

Every command exited with status 0. The figures that each printed are given below.

| target | figures |
|---|---|
| `make isf CORNER=ss` | α 0.1139 (filter) and 0.9998 (fallback), filter's gain at 1 MHz -2.05 dB, 5.9 core-minutes |
| `make model CORNER=tt` | bw 1.084 to 1.748 MHz (filter), 1.053 to 1.590 MHz (fallback), pm 61.7 and 62.0 deg, lock 6.94 µs in both modes, 399 core-s; then the noise bench: rj 0.548 and 0.529 ps, pn_gain -3.527 dB, 850 core-s |
| `make loop` | locked 1, lock_err 18.25 ps, correction 0.968 mV, power 15.94 mW at tt in filter mode, 19.5 core-minutes |
| `make pnr` | the figures of `doc/runs/flow.md` section 2 to the last digit, 406 core-s |
| `make logic` | failures 0, calfail_flagged 1, reset_x_outputs 0 |
| `make div2-layout` | quadgen drawn with no DRC error in Magic and extracted |
| `make test` | 768 passed |
| `make datasheet` | the two tables of `doc/datasheet.md` rewritten from the logic bench's values file |

A stand-alone bench simulates the schematics of `spice/` (benches/spicerun.py), quadgen's included, and only a
bench under signoff takes quadgen's extraction. The loop's power here (15.94 mW) is therefore not comparable with
the CI run's 17.14 mW on the extraction (`doc/runs/ci_2026-12-23.md`). The plots that the targets rewrote in the
clone (`doc/plots/model_bode_tt.png`, `model_lock_tt.png`) were not copied back.
