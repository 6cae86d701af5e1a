# CI run on a clean clone, 2026-12-23 22:18 UTC

## 1. Run

    git clone /work/main /tmp/ci && cd /tmp/ci && HOME=/tmp/ci-home bash .ci/run     # HOME empty

The run used 8 cores at commit e2ce5aa, the first with the replica-loop bias block, div23_cml's differential
FO stage, pll_ctrl with W = 256 and its amplitude search, and the pump's DNB trim of note cpfix-06. Four loop
bench runs at the crossings, two divider bench runs and later the checks of section 4 ran beside it, so its wall
time is longer than the machine alone would give. The lock check was N/A, because the clone had no ../shared
beside it.

| started | commit | verdict | exit | wall | core-minutes |
|---|---|---|---|---|---|
| 22:18 | e2ce5aa | baztailpll SIGNOFF FAIL (spec), quadgen SIGNOFF PASS | 1 | 83 min | 424.5 |

make test passed (797 tests), and `make div2-layout` drew and extracted quadgen. The spec check of baztailpll
passed 29 of 41 items in 3682 s and reported ERROR for the other 12, so the run did not pass. Its three faults
were caught in 1097 s, and quadgen's configuration passed drc, lvs, pex, its spec items and its layout fault.
The 424.5 core-minutes are the user and system time of every child of `.ci/run` (bash's `times`), and do not
include the runs beside it.

## 2. What failed

Twelve items gave no value at one or two corners, for two causes.

| items | corner | cause |
|---|---|---|
| locked, lock_err, step_err, count_err, correction (filter and fallback) | ff | pll_top's operating point with the extracted quadgen failed in the loop bench's first deck, on node xtop.xbias.vn (note bias-05) |
| rj_filter, rj_fallback (and the stretch row pn_gain) | ff | the noise bench's divider deck for cmlbuf d failed its operating point, on node fo1 |
| rj_filter, rj_fallback (and the stretch row pn_gain) | ss | the noise bench's segment fo_f1 held 10.1 % of its noise in the top decade below 1e12 Hz, over the bench's 10 % |

## 3. Figures that were measured

The rows that gave values were met. The table gives the figures that moved or that the changes aimed at, each
the worst at its corner.

| row | limit | tt | ss | ff |
|---|---|---|---|---|
| bw_filter (MHz, model) | 1.0 to 2.0 | 1.147 to 1.712 | 1.083 to 1.544 | 1.214 to 1.876 |
| bw_fallback (MHz, model) | 1.0 to 2.0 | 1.123 to 1.584 | 1.071 to 1.439 | 1.161 to 1.749 |
| pm_filter / _fallback (deg, model) | at least 55 | 61.67 / 62.28 | 62.11 / 62.80 | 60.95 / 60.82 |
| lock_err_filter / _fallback (ps) | at most 25 | 19.18 / 17.01 | 17.77 / 19.72 | no value |
| correction_filter / _fallback (mV) | at least 0.5 | 1.169 / 3.650 | 4.712 / 5.998 | no value |
| step_err_filter / _fallback (%) | at most 20 | 7.04 / 5.73 | 5.48 / 10.68 | no value |
| quad_err (deg) | at most 2 at ss | | 1.4789 | |
| duty_min / duty_max (%) | 48 to 52 at ss | | 48.7476 / 49.1245 | |
| power_filter / _fallback (mW) | at most 50 at tt | 22.32 / 22.44 | | |
| ref_spur (dBc) | at most -40 | -81.20 | -87.56 | -82.64 |
| rj_filter / _fallback (ps rms, model estimate) | 1.5 / 2.0 | 0.5418 / 0.5227 | no value | no value |

bw_filter at ff and bw_fallback at ss now hold 6.2 % and 7.1 % of margin (model, W = 256), and
lock_err_fallback at ss 21.1 %. The quad bench took VBN from the bench's unit tail, as the signoff configuration
says, and drew the same samples as the run of 14:06 UTC.

## 4. Checks after the run

Copies of the two failing operating-point decks were run alone with ngspice on 2026-12-23 after the run. The
loop bench's deck at ff converged in 66 s with 0.6 pF on the bias block's node vn, and failed as in CI without
it (note bias-05). The noise bench's cmlbuf d deck at ff failed as in CI, and converged with the same capacitor,
with the solver aid's 10 Gohm in place of the bench's 1 Gohm, or with a .nodeset of fo1. The capacitor is in
spice/bias.sp since commit 39994a8.

Both loop benches at ff were then run under signoff on a clean clone of 39994a8, with quadgen's extraction,
from 23:13 UTC beside the rest of this run:

    git clone /work/main /tmp/cifix && cd /tmp/cifix && make div2-layout
    BENCH_WORKERS=2 signoff sim signoff/baztailpll.toml loop_filter --corner ff --out build/signoff/loop_filter_ff
    BENCH_WORKERS=2 signoff sim signoff/baztailpll.toml loop_fallback --corner ff --out build/signoff/loop_fallback_ff

Both exited 0 with every row met.

| row | limit | filter, ff | fallback, ff |
|---|---|---|---|
| locked | 1 | 1 | 1 |
| lock_err (ps) | at most 25 | 17.89 | 15.39 |
| count_err | 0 | 0 | 0 |
| correction (mV) | at least 0.5 | 5.590 | 6.547 |
| step_err (%) | at most 20 | 5.39 | 5.83 |

The noise bench at ss was run once with the sweep's stop raised from 1e12 to 1e13 Hz (`SWEEP` in
`benches/noise.py`, not committed), with `SIGNOFF_DIR=/tmp/runs/noise13/ss CORNER=ss BENCH_WORKERS=4 python3
benches/noise.py` from 23:22 UTC. It then stopped on segment cmlbuf_d, whose top decade below 1e13 Hz held
16.4 % of its noise, so the wider sweep does not mend fo_f1 and was not kept. The whole CI was not run again.

## 5. Bench costs

| bench | tt core-min | ss core-min | ff core-min |
|---|---|---|---|
| vco | 12.3 | 12.1 | 12.9 |
| model | 10.8 | 10.7 | 10.8 |
| noise | 25.5 | failed | failed |
| spur | 5.5 | 4.9 | 5.8 |
| loop_filter | 29.3 | 31.4 | failed |
| loop_fallback | 31.8 | 34.5 | failed |
| flow (once) | 3.8 | | |
