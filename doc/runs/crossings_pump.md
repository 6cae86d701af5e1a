# Pump benches at the corner crossings: pump, vforce and cp_offset

This record is history. The current record of the crossings is `doc/runs/crossings.md`, written by `make crossings`.

## 1. Runs

The three benches of the charge pump were run once at each of the four crossings, outside CI, one after another,
as far as the time allowed. All three run the bias block, the cp and the filter on transistors. The pump bench
drives UP and DN from bench levels. The vforce bench holds VFORCE = 1 from both precharge states of the filter.
The cp_offset bench drives the pump from the pfd, with VCP held behind the filter. Every figure is a schematic
figure.

    CORNER=ff_hot_low BENCH_WORKERS=2 python3 benches/vforce.py      # 16:00 UTC, exit status 0 (limit not met)
    CORNER=ss_cold    BENCH_WORKERS=2 python3 benches/cp_offset.py   # 16:03 UTC, exit status 1
    CORNER=ss_cold    BENCH_WORKERS=2 python3 benches/vforce.py      # 16:10 UTC, exit status 0
    CORNER=ss_bcs     BENCH_WORKERS=2 python3 benches/vforce.py      # 16:20 UTC, exit status 0
    CORNER=ff_wcs     BENCH_WORKERS=2 python3 benches/vforce.py      # 16:23 UTC, exit status 0
    CORNER=ss_cold    BENCH_WORKERS=2 python3 benches/pump.py        # 16:38 UTC, exit status 0
    CORNER=ff_hot_low BENCH_WORKERS=2 python3 benches/pump.py        # 16:44 UTC, exit status 0
    CORNER=ss_bcs     BENCH_WORKERS=2 python3 benches/pump.py        # 16:51 UTC, exit status 0
    CORNER=ff_wcs     BENCH_WORKERS=2 python3 benches/pump.py        # 16:58 UTC, exit status 0

The runs were made on 2026-12-22 from the root of the worktree at commit 3d68c44 (the pump's down-side trim
XMDD2N at L = 0.35 um), with other benches sharing the machine. The later commits of this record change only
records, notes and the diagnostic script `benches/cross_diag.py`. Each run's full output is in
build/cross/<bench>_<crossing>.log (not committed). The corner headers are those that `benches/spicerun.py`
writes from its `CROSSINGS` table, as listed in `doc/runs/crossings_vco.md` section 1.

The cp_offset bench was not run at ff_hot_low, ss_bcs and ff_wcs in this series. It was run there later, with the
solver aid on its decks (section 3.1).

## 2. vforce

The vforce bench prints |VTUNE - VMID| at the four count starts of band search, from a filter started at 0 V and
at vdd. The limit is 10 mV. The following table gives the four values of each start, and the bench's worst.
The tt column is `doc/runs/vforce_tt.md`.

| start, count | tt | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|
| 0 V, 0 to 3 (mV) | 1.281, 0.944, 0.898, 0.889 | 1.512, 0.134, 0.546, 0.412 | 10.191, 10.143, 10.172, 10.183 | 3.501, 3.020, 2.993, 2.994 | 0.509, 0.346, 0.314, 0.304 |
| vdd, 0 to 3 (mV) | 0.487, 0.838, 0.879, 0.886 | 2.411, 0.090, 0.209, 0.326 | 10.059, 10.189, 10.190, 10.189 | 2.513, 3.007, 3.034, 3.034 | 0.045, 0.232, 0.262, 0.269 |
| worst (mV), limit 10 | 1.281 | 2.411 | **10.191** | 3.501 | 0.509 |

At ff_hot_low the bench prints `limit 10 mV: NOT MET` but exits with status 0, so a script that reads only the
status would pass it. This confirms the earlier uncommitted run's 10.19 mV with the present circuit. The error
is the same at every count start and from both starts, so it is a static offset, not slow settling. The
diagnostic below runs the bench's deck as an operating point and gives the current into the force stage's
output node o1 from each device on it.

    CORNER=<corner> python3 benches/cross_diag.py vforce_op     # 16:05 UTC, exit status 0 at all seven

The following table gives, at every corner and crossing, the net current that the dump follower's output
devices (MBO1, MBO2, MBC3, MBC4) draw out of o1 while the follower is switched off, and VCP - VMID at the
operating point.

| corner | idle follower's net current out of o1 (nA) | VCP - VMID (mV) |
|---|---|---|
| ss_cold    | 0.1   | -0.02 |
| ff_wcs     | 2.2   | 0.29  |
| ff         | 2.2   | 0.39  |
| tt         | 15.0  | 0.89  |
| ss         | 101.9 | 3.07  |
| ss_bcs     | 102.8 | 3.03  |
| ff_hot_low | 633.9 | 10.19 |

The offset follows this leakage at about 16 uV a nanoampere. At ff_hot_low the force pair's branches run apart
(MFP2 4.71 uA, MFN2 4.08 uA) to supply the 634 nA, and that takes 10.2 mV at its input. The cause and the
proposed mend are in `doc/notes/cross-07-vforce-offset-hot.md`. At ss_cold the values change sign from one count
to the next (between -2.48 and +1.72 mV on VCP) where the operating point gives -0.02 mV, so the force loop
settles more slowly at -40 C with ss devices. That settling stays well inside the limit.

## 3. cp_offset

The cp_offset bench ran at ss_cold only, and it failed there. It was not run at ff_hot_low, ss_bcs and ff_wcs
(section 1). At ss_cold it exited with status 1:

    cp_offset bench FAILED: ngspice exited 1 in .../build/bench/ss_cold/cp_offset_filter/0v35_-30ps/off.sp

All three decks at VCP = 0.35 V stopped before their transient. The log reads `Transient op failed, timestep too
small` and `trouble with node "xb.vn"` after gmin and source stepping had failed. The six decks at VMID and
0.85 V ran, but the bench prints no table when a deck fails. Each VCP point is fitted from its own three
delays, so the two points that ran are complete. The next table gives their mean currents, read from the run
folders, and the bench's own fit (`cp_offset.offset_fit`) applied to them after the run (16:31 UTC, exit
status 0) with the command below. The aim for the offset is about +-12 ps (note cpfix-05).

    python3 -c "
    import sys, re; sys.path.insert(0, 'benches'); import cp_offset as co
    base = 'build/bench/ss_cold/cp_offset_filter'
    for n in ['mid', '0v85']:
        i = [float(re.search(r'^iavg\s*=\s*(\S+)', open(f'{base}/{n}_{d:+d}ps/off.log').read(), re.M).group(1)) for d in (-30, 0, 30)]
        q, icp, d0, res = co.offset_fit([x * 1e-12 for x in (-30, 0, 30)], i)
        print(n, [round(x * 1e9, 1) for x in i], q * 1e15, icp * 1e6, d0 * 1e12, res * 1e9)
    "

| VCP (V) | I at d = -30 / 0 / +30 ps (nA) | charge per cycle at d = 0 (fC) | slope x T = Icp (uA) | offset (ps) |
|---|---|---|---|---|
| 0.350 | no operating point | | | |
| 0.570 | -783.1 / -334.0 / +133.2 | -2.624 | 122.2 | **+21.48** (aim about +-12) |
| 0.850 | -342.5 / +91.9 / +563.8  | +0.835 | 120.8 | -6.91 |

The fit residuals are 6.05 and 12.50 nA. The offset at VMID, +21.5 ps with FB late, is 2.5 times the +8.5 ps
at ss (`doc/runs/cp_offset_ss.md`) and close to the 25 ps of the lock_err rows. It is a miss of its own,
described in `doc/notes/cross-09-cp-offset-at-ss-cold.md`.

This confirms the earlier uncommitted run's exit status 1 with the present circuit. The diagnostic below runs the deck at VCP = 0.35 V and d = 0 as an operating point, without and with
`spicerun.OP_AID`, and at 0.85 V without it.

    CORNER=ss_cold python3 benches/cross_diag.py cp_offset_op 0.35       # 16:15 UTC, exit status 1, the same failure
    CORNER=ss_cold python3 benches/cross_diag.py cp_offset_op 0.35 aid   # 16:15 UTC, exit status 0
    CORNER=ss_cold python3 benches/cross_diag.py cp_offset_op 0.85       # 16:15 UTC, exit status 0

With the aid the point converges, and the bias block sits exactly where it sits at 0.85 V without the aid
(vn 0.4526 V, vp 0.5202 V, IREF_CP pin 0.8292 V, VMID 0.5700 V). The failure is therefore one of the solver at
-40 C, not of the circuit. The cause and the proposed mend are in
`doc/notes/cross-08-cp-offset-op-at-ss-cold.md`.

### 3.1 With the solver aid

The cp_offset bench was then given the solver aid on its decks (commit b898865, note cross-08) and run at tt and
at the four crossings, each with one worker, side by side, from 17:13 UTC on 2026-12-22:

    CORNER=<corner> BENCH_WORKERS=1 python3 benches/cp_offset.py

Every run exited with status 0. Its offsets in ps (FB late positive) are listed below with the bench's largest
fit residual. At tt the aid moves no offset by more than 0.08 ps against `doc/runs/cp_offset_tt.md`.

| corner | 0.35 V | VMID | 0.85 V | largest residual (nA) | core-s | wall (s) |
|---|---|---|---|---|---|---|
| tt         | -9.26      | +3.34      | -3.20 | 17.98 | 1576 | 1577 |
| ss_cold    | -5.32      | **+21.54** | -6.85 | 12.49 | 1654 | 1655 |
| ff_hot_low | **-20.13** | -3.59      | -4.63 | 18.11 | 1606 | 1607 |
| ss_bcs     | -6.03      | +7.76      | +6.80 | 11.42 | 1619 | 1619 |
| ff_wcs     | **-18.33** | -5.39      | -9.83 | 26.41 | 1577 | 1577 |

Against the aim of about +-12 ps, ss_cold misses at VMID (note cross-09) and both fast crossings at 0.35 V, as
ff does with -14.07 ps (note cross-11). The 0.35 V point lies below the landing range that the band search
leaves at every corner run so far (0.51 to 0.68 V of VTUNE in the loop benches).

## 4. pump

The following table gives the pump bench's main figures at each crossing. The architecture asks for an up/down
mismatch of 2 % at most over the window, Icp of 150 uA at code 1, VFORCE with at least 100 uA and less than
100 ohm, VWIN at 0.25 V and vdd - 0.25 V, 0.4 mW for the bias and 0.8 mW for the cp, and a bias block that starts
at every corner. The cp's power is judged at code 1, the code the loop runs at. At code 3 it is above 0.8 mW
already at tt (0.818 mW), and it is listed here but not counted as a miss of the crossings. The tt column is
`doc/runs/pump_tt.md`, made at commit a6aa424 with the trim at L = 0.4 um. Misses are in bold.

| figure | goal | tt | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|
| largest up/down mismatch over the window, codes 0-3 (%) | <= 2 | 1.362 | 0.873 | 1.497 | **2.163** | 1.037 |
| Icp at VMID, code 1 (uA) | 150 nominal | 150.55 | 118.60 | 164.92 | 152.90 | 149.20 |
| span of Icp over the window, code 1 (uA) |  | 136.7 .. 164.7 | 109.3 .. 134.9 | 150.3 .. 176.4 | 140.8 .. 166.1 | 131.5 .. 164.7 |
| R1 at the corner (ohm) |  | 4295.0 | 4678.8 | 3928.2 | 3928.2 | 4678.8 |
| Icp R1, code 1 (V) |  | 0.6466 | 0.5549 | 0.6478 | 0.6006 | 0.6981 |
| VFORCE: VCP - VMID at no load (mV) |  | 0.89 | -0.02 | 10.19 | 3.03 | 0.29 |
| VFORCE: output resistance (ohm) | < 100 | 28.99 | 28.25 | 40.01 | 43.63 | 19.64 |
| VFORCE: sink / source current for 10 mV (uA) | >= 100 | 184 / 300 | 148 / 300 | 170 / 300 | 160 / 264 | 188 / 300 |
| VWIN low / high threshold (V) | 0.25 / vdd - 0.25 | 0.2650 / 0.9350 | 0.2510 / 0.8890 | 0.2510 / 0.8870 | 0.2510 / 0.8870 | 0.2770 / 0.9830 |
| power: bias (mW) | 0.4 | 0.4100 | 0.2677 | **0.5383** | **0.5032** | 0.3423 |
| power: cp, code 1 / code 3 (mW) | 0.8 | 0.584 / 0.818 | 0.434 / 0.607 | 0.617 / 0.860 | 0.569 / 0.794 | 0.605 / 0.850 |
| IREF_CP / IREF_VCO (uA) |  | 49.98 / 100.89 | 42.41 / 64.42 | 52.72 / 154.09 | 51.63 / 144.46 | 48.40 / 74.67 |
| unit CML tail at Vds 0.3 V (uA) |  | 101.7 | 68.2 | 129.8 | 117.1 | 80.3 |
| bias start-up, 1 us / 50 us ramps | starts | started / started | started / started | started / started | started / started | started / started |
| lock-like net current (nA) |  | -100.28 | -286.99 | -10.88 | -245.43 | 44.48 |
| vbp / dmp - VCP peak-to-peak, lock-like (mV) |  | 0.19 / 5.23 | 7.05 / 6.79 | 0.14 / 6.90 | 7.44 / 8.17 | 0.15 / 7.04 |
| EN = 0 leakage into VCP (nA) |  | 0.562 | 16.774 | 1.555 | 5.527 | 0.431 |

The pump itself works at every crossing that ran. VFORCE has its current and resistance, VWIN switches within
3 mV of its targets at 1.14 V and 27 mV inside them at 1.26 V (ff_wcs, as at ff in `doc/runs/pump_ff.md`), and the bias block starts from both supply ramps. The replica loop holds the
mismatch at 1.5 % or less except at ss_bcs, where code 3 reaches **2.16 % at VCP = 0.890 V against 2 %** (Iup
334.4 uA, Idn 327.3 uA; code 1 there is at 1.40 %). The mismatch grows only in the last 50 mV of the window and
with the code, so it is the up side's headroom at the window's top, with ss devices at 105 C and the bcs
resistors' higher IREF_CP (`doc/notes/cross-12-pump-mismatch-at-ss-bcs.md`). Two figures move with the bias block's constant-gm current
(`doc/notes/cross-02-bias-current-at-crossings.md`). IREF_VCO runs from 64.4 uA at ss_cold to 154.1 uA at
ff_hot_low, and with it the bias block's own power, which is **0.538 mW at ff_hot_low and 0.503 mW at ss_bcs
against 0.4 mW**
(`doc/notes/cross-10-bias-power-at-ff-hot-low.md`). IREF_CP, the V/R branch, stays within 42.4 to 52.7 uA, but
that is still -15 % at ss_cold, so Icp at VMID is 118.6 uA and Icp R1 is 0.555 V there, 14 % under tt. The ±5 %
budget of Icp R1 in the architecture is judged by the loop plan (`doc/runs/loop_plan.md` section 4, which found
Icp R1 7 % below ss at ss_cold and held the loop's window by about 0.5 % at each edge). The offset of VFORCE at
no load, 10.19 mV at ff_hot_low, is the vforce bench's miss of section 2. The lock-like net current is
-287 nA at ss_cold (-245 nA at ss_bcs), and vbp moves 7.05 mV peak to peak there (7.44 mV at ss_bcs) against
0.19 mV at tt, which is the dynamic charge
of section 3 (note cross-09). The leakage with EN = 0 reaches 16.8 nA at ss_cold, less than a thousandth of
what a 3 ns pulse would carry if it reached VCP (56 uA).

## 5. Bench time

The following table gives the time of each run, from /usr/bin/time (user and system time of the bench and its
ngspice runs, with two ngspice processes at a time). None of the three benches prints its own cost. The
cp_offset run at ss_cold stopped when its three decks at 0.35 V failed, after the six others had run.

| bench | crossing | core-seconds | core-minutes | wall (s) | exit status |
|---|---|---|---|---|---|
| vforce | ss_cold | 387 | 6.5 | 197 | 0 |
| vforce | ff_hot_low | 381 | 6.4 | 193 | 0 |
| vforce | ss_bcs | 392 | 6.5 | 197 | 0 |
| vforce | ff_wcs | 428 | 7.1 | 214 | 0 |
| cp_offset | ss_cold | 770 | 12.8 | 391 | 1 |
| cp_offset | ff_hot_low | not run in this series (section 3.1) | | | |
| cp_offset | ss_bcs | not run in this series (section 3.1) | | | |
| cp_offset | ff_wcs | not run in this series (section 3.1) | | | |
| pump | ss_cold | 754 | 12.6 | 394 | 0 |
| pump | ff_hot_low | 770 | 12.8 | 393 | 0 |
| pump | ss_bcs | 766 | 12.8 | 406 | 0 |
| pump | ff_wcs | 793 | 13.2 | 405 | 0 |

None of these runs is in CI, and none has a budget of its own.

