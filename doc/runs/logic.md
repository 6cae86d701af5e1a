# Run: logic bench (pll_ctrl in Icarus around the loop model)

- Command (from the project root): `python3 tb/run.py`, which is what `make logic` runs.
- Run: 2026-12-23T19:46Z (UTC), on the files of commit f8abb4e (band search over W = 256 REF cycles, VWIN
  blanked for 64 cycles after the pump is enabled), exit status 0. Icarus Verilog 13.0, cocotb 2.1.0 (PyPI),
  ngspice-45 for the d_cosim deck, Python 3.11.
- Model figures: the loop around the logic is `model/lock.py` with the tt block figures of
  `tests/cases/logic_blocks_tt.json`, which name their run records (schematic figures, no layout). No process
  corner applies to the logic itself.
- Cases: the 20 cocotb cases of `tb/test_pll_ctrl.py` (listed in `rtl/README.md`, section 9) and the d_cosim
  deck `tb/cosim/pll_ctrl_cosim.cir`.

## 1. Figures

The bench printed the following.

```
# lock_time_filter: 10.013 us (model, tt block figures of the case file)
# lock_time_fallback: 10.013 us (model, tt block figures of the case file)
# simulated 337.2 us of REF time in 20 cases
# wall 60.1 s, child CPU 60.5 s
failures = 0
calfail_flagged = 1
reset_x_outputs = 0
```

The first run at W = 256 failed two cases. `div_change_in_lock` ended in cal_fail after VWIN tripped on the
first pull-in at N = 30, which is note logic-07 and was mended by the VWIN blanking. `calfail_beyond_top_band`
ended in cal_fail from the search instead of from the rail, because its band 000 lay 4.3 counts of 15 MHz below
the target, beyond the tolerance of 3. The case's tuning range was cut from 40 % to 15 % of the tt curves, so
that band 000 is again within 3 counts of the target at VMID and only the rail can fail it, as the case intends.

## 2. Bench time

The cost of one run is given in the table below. It was measured with `/usr/bin/time` on this machine while
the model bench ran beside it (load average 5.5 on 8 cores).

| simulated | wall | core-seconds | budget |
|---|---|---|---|
| 337.2 us of REF time (42,150 REF cycles), plus 14 us in ngspice | 60.6 s | 60.9 (58.9 user, 2.0 sys) | 2 core-minutes |

## 3. d_cosim deck

`python3 tb/cosim/cosim.py` printed the following.

```
# pass: search takes four counts (1154.001 cycles)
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

## 4. Lock time command

`python3 model/lock.py tests/cases/logic_blocks_tt.json` printed `lock_filter_us = 10.013` and
`lock_fallback_us = 10.013` (5.1 s wall). These are model figures from the tt case file. Both modes choose their
band in three counts, so both take 1 us of BIAS, 6.91 us of search and 2.06 us of lock qualification. At
W = 128 the same command gave 6.941 us, so the longer count costs 3.07 us.

## 5. Planted fault

`tests/faults/logic-vwin-counter-short.patch`, applied with `patch -p1` to an export of commit e0406df, makes the
VWIN run counter one bit short. The bench then printed `failures = 15`, `calfail_flagged = 0` and
`reset_x_outputs = 0`. The failed checks were lock reported at a rail in `vco_stuck_at_rail`,
`calfail_beyond_top_band` and `drift_in_lock`, cal_fail never set, no loss of lock after 16 cycles of VWIN in
`vwin_debounce`, and loss of lock only after slips in `drift_in_lock`.

## 6. Tests

`python3 -m pytest -q tests` passed 772 tests in 39.8 s, among them `tests/test_lock.py` (the model's known
answers), `tests/test_logic.py` (the bench's figures, the d_cosim checks, and the RTL built in Icarus and
synthesised by Yosys with no latch) and `tests/test_model_blocks.py`, which checks that the model's count length
is the RTL's COUNT_CYCLES.
