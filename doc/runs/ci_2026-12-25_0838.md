# CI run on a clean clone, 2026-12-25 08:38 UTC

## 1. Run

    git clone /work/main /tmp/ci28 && cd /tmp/ci28 && HOME=/tmp/ci28-home bash .ci/run     # HOME empty

The run used 8 cores at commit f05d3ac, whose netlists, benches and configuration are those of 6f2520a: the
commit changes the datasheet, the READMEs, the design review, the pending list and the datasheet generator with
its tests. Nothing else ran on the machine beside it. The clone had no `../shared` beside it, so the lock check
was N/A; `signoff lock` in the work tree passed 2 of 2 files at f05d3ac.

| started | commit | verdict | exit | wall | core-minutes |
|---|---|---|---|---|---|
| 08:38 | f05d3ac | baztailpll SIGNOFF PASS, quadgen SIGNOFF PASS | 0 | 110 min | 727.9 |

make test passed (890 tests), `make div2-layout` drew and extracted quadgen, the spec check of baztailpll passed
44 of 44 items in 5513 s, and its three faults were caught in 1075 s. quadgen's configuration passed pex, lvs,
drc, its two spec items and its layout fault. The 727.9 core-minutes are the user and system time of every child
of `.ci/run` (bash's `times`), and with the 110 minutes of wall time they stay over the 400 core-minutes and 70
minutes of the ceiling (`ci-budget` on the pending list). The wall time is under the landing's 120 minutes.

It is the first CI run since the time-outs of the run of 2026-12-24 20:29 UTC were mended (commits b51200b and
f99bbe8, note ci-02): the quad bench gave a value at all eight points of the pvt rows, and the pump fault was
caught.

## 2. Results

Every row is met. The tables of the README's section 3 and of `doc/datasheet.md` section 7 are written from this
run's values files by `doc/datasheet.py`. Against the run of 2026-12-24 02:24 UTC (`doc/runs/ci_2026-12-24_0224.md`)
only the figures below moved, and the pvt rows, which that run did not have, gave the figures below.

| row | 02:24 UTC | this run | limit |
|---|---|---|---|
| rj_filter (ps rms), tt / ss / ff | 0.5362 / 0.7479 / 0.3924 | 0.5372 / 0.7492 / 0.3931 | at most 1.5 |
| rj_fallback (ps rms), tt / ss / ff | 0.5172 / 0.7333 / 0.3807 | 0.5182 / 0.7345 / 0.3821 | at most 2.0 |
| pn_gain (dB), tt / ss / ff | -3.527 / -2.774 / -2.666 | -3.536 / -2.774 / -2.468 | at least 3, stretch |
| ref_spur (dBc), tt | -82.64 | -82.65 | at most -40 |
| quad_err (deg), ss | 1.479 | 1.47 | at most 2.0 |
| duty_min (%), ss | 48.75 | 48.74 | at least 48 |
| step_err_filter (%), tt / ff | 7.02 / 5.41 | 7.03 / 5.42 | at most 20 |
| step_err_fallback (%), tt / ss / ff | 5.72 / 10.65 / 5.82 | 5.71 / 10.64 / 5.83 | at most 20 |
| quad_err_pvt (deg), ss / ff | | 0.055 / 0.0377 | at most 2.0 |
| duty_min_pvt (%), ss / ff | | 48.89 / 49.14 | at least 48 |
| duty_max_pvt (%), ss / ff | | 49.37 / 49.43 | at most 52 |

duty_min_pvt (+1.9 % at ss) and duty_max_pvt (+4.9 % at ff) are within 5 % of their limits. As for duty_min, a
duty of exactly 50 % would give 4.2 % against 48 % and 3.8 % against 52 %, so 5 % cannot be reached inside the
row's window. The quad rows and quad_err_pvt take VBN from the bench's unit tail at 100 µA, as the signoff
configuration does; the lock rows of the loop benches come from the settling run, whose VCO and dividers are a
phase accumulator. quad-err-bias-vbn and full-run-static-offset on the pending list keep the misses of the decks
that hold more of the chip.

The faults were caught as follows.

| fault | configuration | caught by |
|---|---|---|
| logic-vwin-counter-short | baztailpll | logic_failures: 15 at tt |
| lf_r3_decimal | baztailpll | pm_filter: 35.209 deg at ff |
| cp_sink_leg_decimal | baztailpll | ref_spur: -31.77 dBc at tt |
| quadgen_load_spacing | quadgen | drc |
