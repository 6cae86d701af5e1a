# lock_err_fallback at ss: attempts

## 1. Aim

lock_err_fallback read 24.43 ps at ss in the CI run of 2026-12-23 14:06 UTC (`doc/runs/ci_2026-12-23_1406.md`)
against the specification's 25 ps. With 5 % of margin it must be 23.75 ps or less, without changing the bench's
tolerance, hold or judged window. Every figure below is a schematic figure. The loop runs were made stand-alone
with one worker on the shared machine, each from the commit named.

## 2. Attempts

The loop runs are listed below.

    SIGNOFF_DIR=/tmp/runs/loop/ss_fallback_aid  CORNER=ss BENCH_WORKERS=1 python3 benches/loop.py --tail fallback --n 30   # attempt 1, commit 791d537, 19:30 UTC
    SIGNOFF_DIR=/tmp/runs/loop/ss_fallback_L017 CORNER=ss BENCH_WORKERS=1 python3 benches/loop.py --tail fallback --n 30   # attempt 2, commit cef84de, 20:49 UTC

Attempt 1 adds the solver aid to every deck of the bench and leaves the pump as in CI (XMDD4P at
L = 0.16 um). Attempt 2 adds KLU in the transient decks and XMDD4P at L = 0.17 um (note cpfix-06). The
figures are compared below.

| figure | CI 14:06 | attempt 1 | attempt 2 | limit |
|---|---|---|---|---|
| XMDD4P length (um) | 0.16 | 0.16 | 0.17 | |
| vtune_lock_v | | 0.5106 | 0.5106 | |
| settling run stopped after the pump was enabled (us) | | 4.00 (cap) | 3.97 (held) | |
| edge error 3.0 us after the pump was enabled (ps) | | -23.9 | -19.1 | |
| edge error at the end of the settling run (ps) | | -19.0 | -14.4 | |
| model's edge error at the end (ps) | | +3.5 | +7.1 | |
| lock_err_ps | 24.43 | 23.71 | 19.02 | 25 |
| settle_us | | 2.848 | 2.576 | |
| locked | 1 | 1 | 1 | 1 min |
| count_err | 0 | 0 | 0 | 0 |
| correction_mv | 6.368 | 6.372 | 6.090 | 0.5 min |
| step_err_pct | 10.46 | 10.12 | 10.01 | 20 |

The edge errors are the mean over the 0.1 us before the time named, from `settle_errors_fallback.txt` of each
run folder. Attempt 1 met 23.75 ps by 0.04 ps only, because the same circuit gave 24.43 ps in CI, and it reached
the 4 us cap. Its error was still creeping towards about -17.5 ps, while the model settled to +3.5 ps. Attempt 2 held within 20 ps for the judged microsecond 3.97 us after the pump was enabled, just before the cap, and reads 19.02 ps, 24 % under the limit. Its error still creeps towards a static offset of about -13 ps, and the model's towards about +8 ps.

## 3. The pump's offset

cp_offset was run at ss at the lock point with the fit through d = -20 and +20 ps (`CPOFF_FAST=1`), once for
each trim length. The L = 0.18 um point used a copy of spice/cp.sp with that one length changed.

    SIGNOFF_DIR=/tmp/runs/loop/cpoff_c8_20  CORNER=ss BENCH_WORKERS=1 CPOFF_POINTS=none CPOFF_VCP=0.511 CPOFF_FAST=1 CPOFF_CYCLES=8,20 python3 benches/cp_offset.py    # commit 65f4cd1
    SIGNOFF_DIR=/tmp/runs/loop/cpoff_c40_60 CORNER=ss BENCH_WORKERS=1 CPOFF_POINTS=none CPOFF_VCP=0.511 CPOFF_FAST=1 CPOFF_CYCLES=40,60 python3 benches/cp_offset.py   # commit 65f4cd1
    SIGNOFF_DIR=/tmp/runs/loop/cpoff_L017_ss CORNER=ss BENCH_WORKERS=1 CPOFF_FAST=1 CPOFF_VCP=0.511 python3 benches/cp_offset.py   # commit cef84de
    SIGNOFF_DIR=/tmp/runs/loop/cpoff_L017_ff CORNER=ff BENCH_WORKERS=1 CPOFF_FAST=1 python3 benches/cp_offset.py                   # commit cef84de

The offsets in ps (FB late positive) are listed below. The L = 0.16 um column other than 0.511 V is the full
bench (d = -30, 0 and +30 ps) of `doc/runs/cp_offset_ss.md` and `cp_offset_ff.md`.

| corner, VCP | L = 0.16 um | L = 0.17 um | L = 0.18 um |
|---|---|---|---|
| ss, 0.35 V | -9.21 | -5.15 | |
| ss, 0.511 V (lock point) | -9.58 (cycles 40 to 60: -9.62) | -4.86 | -0.65 |
| ss, VMID | +8.55 | +12.85 | |
| ss, 0.85 V | +3.38 | +1.99 | |
| ff, 0.35 V | -14.07 | -12.66 | |
| ff, VMID | -4.03 | -2.47 | |
| ff, 0.85 V | -7.40 | -8.00 | |

At ff the new trim leaves 0.35 V at -12.7 ps, 0.7 ps beyond the aim of about 12 ps as before (note cross-11), and
ss at VMID at +12.9 ps. One hundredth of a micrometre moves the offset at the ss lock point by +4.7 ps, and the cp_offset bench's
window is settled (cycles 40 to 60 differ by 0.04 ps). The cp_offset bench and the settling run still differ by
about 8 ps at ss, which was not traced. cp_offset at tt was not run with L = 0.17 um, and the pump bench was not
rerun at any corner. The trim device is in the DNB copy's drive inverter, which carries no current outside the
edges, so the pump's DC rows are not expected to move, but this was not shown by a run.
