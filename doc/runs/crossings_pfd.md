# PFD bench at the corner crossings

This record is history. The current record of the crossings is `doc/runs/crossings.md`, written by `make crossings`.

## 1. Runs

The pfd bench was run once at each of the four crossings, outside CI. It runs the pfd alone (two kit
sg13g2_dfrbp_1 flops, the AND and the RC reset delay, the UP/UPB and DN/DNB drivers), with REF and FB from
bench pulse sources (20 ps edges, 125 MHz) and 30 fF on each output, one transient of six reference cycles at
each phase error of 0, +-5, +-20 and +-100 ps. Every figure is a schematic figure.

    CORNER=ss_cold    BENCH_WORKERS=2 python3 benches/pfd.py     # 15:53 UTC, exit status 1
    CORNER=ff_hot_low BENCH_WORKERS=2 python3 benches/pfd.py     # 15:56 UTC, exit status 1
    CORNER=ss_bcs     BENCH_WORKERS=2 python3 benches/pfd.py     # 16:13 UTC, exit status 0
    CORNER=ff_wcs     BENCH_WORKERS=2 python3 benches/pfd.py     # 16:16 UTC, exit status 0

The runs were made on 2026-12-22 from the root of the worktree at commit 3d68c44, one after another, with other
benches sharing the machine. The later commits of this record change only records, notes and the diagnostic
script `benches/cross_diag.py`. Each run's full output is in build/cross/pfd_<crossing>.log (not committed).
The corner headers are those that `benches/spicerun.py` writes from its `CROSSINGS` table, as listed in
`doc/runs/crossings_vco.md` section 1. The pfd holds one rhigh resistor and one cap_cmim capacitor, so the
passive corner acts here through the reset delay only.

## 2. Results

The following table gives the bench's figures. The architecture asks for a reset delay of 150-250 ps at every
corner, UP/UPB and DN/DNB skew of 10 ps at most, no dead zone (the bench fails an error above 2.5 ps at
+-5 ps) and 0.2 mW. The bench fails any of these. Misses are in bold. The tt column is `doc/runs/pfd_tt.md`
(same circuit and loads).

| figure | goal | tt | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| reset delay, N1 to RESET_B (ps)       | 150-250 | 200.4 | **330.8** | **131.2** | 173.8 | 238.7 |
| AND delay, later Q to N1 (ps)         |         | 57.9  | 76.1  | 55.9  | 79.9  | 42.9  |
| RESET_B to Q, the kit flop (ps)       |         | 270.2 | 378.2 | 239.4 | 366.5 | 206.0 |
| reset pulse, UP and DN both high (ps) |         | 519.2 | 769.4 | 414.2 | 603.8 | 479.4 |
| skew UP/UPB, DN/DNB (ps)              | <= 10   | 1.82 / 1.85 | 5.02 / 3.75 | 2.48 / 2.48 | 0.76 / 0.75 | 0.96 / 1.00 |
| gain over +-20 ps                     |         | 1.068 | 1.064 | 1.069 | 1.067 | 1.068 |
| error at +-5 ps (ps)                  | <= 2.5  | 0.69  | 1.68  | 1.02  | 1.06  | 0.61  |
| dt at pe = 0 (ps)                     |         | -0.38 | -1.39 | 0.64  | -0.74 | 0.24  |
| power (uW)                            | <= 200  | 81.1  | 72.0  | 76.1  | 72.1  | 91.2  |
| UP levels (V)                         |         | -0.014 / 1.224 | -0.024 / 1.176 | -0.013 / 1.158 | -0.013 / 1.163 | -0.015 / 1.285 |
| UP rise / fall, 10-90 % (ps)          |         | 84.0 / 75.8 | 100.9 / 93.9 | 85.2 / 75.3 | 115.9 / 105.7 | 62.8 / 55.7 |
| UPB rise / fall, 10-90 % (ps)         |         | 63.2 / 56.3 | 77.6 / 70.4 | 59.8 / 57.5 | 88.0 / 79.4 | 45.3 / 42.0 |

The two runs that exit with status 1 print `FAIL: reset delay outside 150-250 ps` and nothing else. This
confirms the figures of the earlier uncommitted runs (330.8 ps at ss_cold, 131.2 ps at ff_hot_low) with the
present circuit. The pfd works at every crossing: its transfer is linear through zero with no dead zone, and
the delay is out of its window at two crossings only.

## 3. The reset delay at ss_cold and ff_hot_low

The delay is the RC of XR1 (rhigh) and XC1 (cap_cmim), read by a skewed inverter. The diagnostic deck below
simulates the two devices alone at each corner and crossing and gives their R, C and R C.

    CORNER=<corner> python3 benches/cross_diag.py pfd_rc     # 16:05 UTC, exit status 0 at all seven

The following table sets the delay against R C. The ss and ff delays are those of `doc/runs/pfd_ss.md` and
`pfd_ff.md` (20 fF loads, which lie after RESET_B and do not enter this delay).

| corner | rhigh (kohm) | cap_cmim (fF) | R C (ps) | reset delay (ps) |
|---|---|---|---|---|
| ff_hot_low | 5.73  | 8.84  | 50.7  | **131.2** |
| ss_bcs     | 5.73  | 8.84  | 50.7  | 173.8 |
| ff         | 8.00  | 8.84  | 70.7  | 156.7 |
| tt         | 9.11  | 9.77  | 89.0  | 200.4 |
| ss         | 9.38  | 10.72 | 100.5 | 242.1 |
| ff_wcs     | 13.09 | 10.71 | 140.2 | 238.7 |
| ss_cold    | 13.09 | 10.71 | 140.2 | **330.8** |

R C spans a ratio of 2.77 against the window's 1.67, because rhigh's temperature coefficient (about
-2300 ppm/K) moves R by a factor of 2.28 between 105 C with bcs and -40 C with wcs. The sign-off corners pair
hot with slow gates and cold with fast gates, so there rhigh offsets the gates (note cmos-03). At the crossings
where passives go against transistors it still does, and the delay holds (173.8 and 238.7 ps). Slow and cold
adds the high R to the slow gates, and fast and hot adds the low R to the fast gates, so the delay leaves the
window at both ends. The cause, the figures and the proposed mend are in
`doc/notes/cross-06-pfd-reset-delay-at-crossings.md`.

## 4. Bench time

The following table gives the time of each run, from /usr/bin/time (user and system time of the bench and its
ngspice runs, with two ngspice processes at a time). The bench prints no cost of its own. Each run simulates
seven transients of 48 ns.

| crossing | core-seconds | core-minutes | wall (s) |
|---|---|---|---|
| ss_cold    | 354 | 5.9 | 200 |
| ff_hot_low | 356 | 5.9 | 202 |
| ss_bcs     | 344 | 5.7 | 202 |
| ff_wcs     | 360 | 6.0 | 203 |

The pfd bench is not in CI and has no budget of its own.
