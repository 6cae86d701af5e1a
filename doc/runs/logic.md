# Run: logic bench (pll_ctrl in Icarus around the loop model)

- Command (from the project root): `python3 tb/run.py`, which is what `make logic` runs.
- Run: 2026-12-23T20:45Z (UTC), on the files of commit d735772 (band search over W = 256 REF cycles, VWIN
  blanked for 64 cycles after the pump is enabled, amplitude calibration in SEARCH), exit status 0. Icarus
  Verilog 13.0, cocotb 2.1.0 (PyPI), ngspice-45 for the d_cosim deck, Python 3.11.
- Model figures: the loop around the logic is `model/lock.py` with the tt block figures of
  `tests/cases/logic_blocks_tt.json`, which name their run records (schematic figures, no layout). The
  amplitude cell is the testbench's own model (0.380 V plus 15 mV a code, AMP_HI 47.5 cycles after the code),
  not a circuit. No process corner applies to the logic itself.
- Cases: the 24 cocotb cases of `tb/test_pll_ctrl.py` (listed in `rtl/README.md`, section 11) and the d_cosim
  deck `tb/cosim/pll_ctrl_cosim.cir`.

## 1. Figures

The bench printed the following.

```
# lock_time_filter: 11.325 us (model, tt block figures of the case file)
# lock_time_fallback: 11.301 us (model, tt block figures of the case file)
# simulated 434.6 us of REF time in 24 cases
# wall 70.9 s, child CPU 67.5 s
failures = 0
calfail_flagged = 1
reset_x_outputs = 0
```

The four amplitude cases passed. With the replica between codes 5 and 6 the trials read 4, 6, 5 and ended on
code 5, with the replica above every code they ended on 7, and with it below every code on 0, each trial 50
cycles after the one before. A manual code reached `amp` on the write's own REF edge, a manual write in lock
left the loop in LOCKED, and setting auto_amp again re-entered SEARCH, held the manual code through the band
search and then calibrated code 3.

Two checks of the earlier cases were changed for the new sequence. In `registers` the manual band now reaches
ACQUIRE after the three amplitude trials instead of straight from SEARCH. In `acquire_timeout` the first
release at the new phase held VCP below the window for 16 cycles within the VWIN blanking (note logic-07), so
the check that VCP stayed in the window now starts after the 64 blanked cycles. The address-7 check of
`registers` is now the AMP reset value.

## 2. Bench time

The cost of one run is given in the table below. It was measured with `/usr/bin/time` on this machine while
the model bench ran beside it (load average 8.5 on 8 cores).

| simulated | wall | core-seconds | budget |
|---|---|---|---|
| 434.6 us of REF time (54,300 REF cycles), plus 15 us in ngspice | 71.8 s | 67.8 (65.8 user, 2.0 sys) | 2 core-minutes |

## 3. d_cosim deck

`python3 tb/cosim/cosim.py` printed the following. The wrapper holds `amp_hi` low, so the three trials end on
code 7 and SEARCH takes 150 cycles more than the four counts.

```
# pass: search takes four counts and three amplitude trials (1304.001 cycles)
# pass: lock after eight windows (257.000 cycles)
# pass: vforce_end = 0 (0.000 V)
# pass: b2_end = 1 (1.200 V)
# pass: b1_end = 0 (0.000 V)
# pass: b0_end = 0 (0.000 V)
# pass: p3_end = 1 (1.200 V)
# pass: p0_end = 1 (1.200 V)
# pass: icp0_end = 1 (1.200 V)
# pass: cal_fail_end = 0 (0.000 V)
cosim_failures = 0
```

## 4. Lock time

`python3 model/lock.py tests/cases/logic_blocks_tt.json` printed `lock_filter_us = 11.325` and
`lock_fallback_us = 11.301` (8.4 s wall). These are model figures from the tt case file. The lock times of the
three runs of this command are given in the table below.

| logic | lock_filter_us | lock_fallback_us |
|---|---|---|
| W = 128 (commit a90c46b) | 6.941 | 6.941 |
| W = 256 (commit f8abb4e) | 10.013 | 10.013 |
| W = 256 and the amplitude calibration (commit d735772) | 11.325 | 11.301 |

Both modes choose their band in three counts. The schedule is 1 us of BIAS, 6.91 us of search, 1.20 us of
amplitude trials and 2.06 us of lock qualification, 11.21 us in all. In this run a slip in the first pull-in
restarted the lock windows, so the flag rose 14 cycles (filter) and 11 cycles (fallback) after the schedule,
with the edge error already within 25 ps. The calibration therefore adds 1.31 and 1.29 us here and 1.20 us to
the schedule. The model bench's lock times at every corner are in `doc/runs/model_tt.md`, `model_ss.md` and
`model_ff.md`, where the longest is 13.589 us at ss in filter mode with four band counts.

## 5. Planted fault

`tests/faults/logic-vwin-counter-short.patch`, applied with `patch -p1` to an export of commit d735772, makes the
VWIN run counter one bit short. The bench then printed `failures = 15`, `calfail_flagged = 0` and
`reset_x_outputs = 0`. The failed checks were lock reported at a rail in `vco_stuck_at_rail`,
`calfail_beyond_top_band` and `drift_in_lock`, cal_fail never set, no loss of lock after 16 cycles of VWIN in
`vwin_debounce`, and loss of lock only after slips in `drift_in_lock`.

## 6. Tests

`python3 -m pytest -q tests` passed 772 tests in 36.5 s, among them `tests/test_lock.py` (the model's known
answers), `tests/test_logic.py` (the bench's figures, the d_cosim checks, and the RTL built in Icarus and
synthesised by Yosys with no latch) and `tests/test_model_blocks.py`, which checks that the model's count length
is the RTL's COUNT_CYCLES.
