# cross-03: at ff_wcs the TSPC chain needs four output periods to start

**Seen.** The tspc bench at ff_wcs (ff devices, wcs passives, 1.26 V, -40 C) exits with status 1. With P[3:1] =
000 and 100 at 2.3 GHz, the first of its eight counted output periods holds 4 input edges instead of 8 or 12,
and the other seven are right. Every other run at ff_wcs, and every run at the other three crossings, passes
(schematic figures, `doc/runs/crossings_tspc.md`).

**Cause.** The bench starts the three cells from 0 V with vdd on (uic), because their dynamic nodes have no DC
point, and it ignores three output periods before it counts. Counted from the first MODOUT2 edge, the two runs
at ff_wcs go through periods of 1, 1, 4 and 4 input edges before the right ratio, which then holds to the end of
the run. At the other crossings the start takes at most two periods. Which start-up state of the dynamic nodes
lasts longer at ff_wcs was not traced. The ratio is right once started, and the logic counts nothing in the first
microsecond after reset, so the block works.

**Mend, proposed.** The bench should ignore five output periods instead of three (`SETTLE_OUT` in
`benches/tspc.py`), which adds about 15 % to each run. The cells need no change. The bench passed every check
at ff_wcs with that setting (05:45 UTC, exit status 0, the other figures unchanged).

    CORNER=ff_wcs BENCH_WORKERS=2 SIGNOFF_DIR=build/cross/tspc_settle5_ff_wcs python3 -c "import sys; sys.path.insert(0, 'benches'); import tspc; tspc.SETTLE_OUT = 5; tspc.main()"

**Mend, made.** `SETTLE_OUT` is 5 in `benches/tspc.py` (commit d38b892). In the crossings run of commit f0aea22
(`doc/runs/crossings.md`, section 4.3) the bench passed every check at all four crossings, ff_wcs included, and
its figures at ss_cold, ff_hot_low and ff_wcs equal those of `doc/runs/crossings_tspc.md` to the printed digit.
