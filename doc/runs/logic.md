# Run: logic bench (pll_ctrl in Icarus around the loop model)

- Command (from the project root): `python3 tb/run.py`, the same as `make logic` once the Makefile carries it.
- Run: 2026-12-22T01:26Z (UTC), on commit a90c46b, exit status 0. Icarus Verilog 13.0, cocotb 2.1.0 (PyPI),
  ngspice-45 for the d_cosim deck, Python 3.11.
- Model figures: the loop around the logic is `model/lock.py` with the tt block figures of
  `tests/cases/logic_blocks_tt.json`, which name their run records (schematic figures, no layout). No process
  corner applies to the logic itself.
- Cases: the 20 cocotb cases of `tb/test_pll_ctrl.py` (listed in `rtl/README.md`, section 9) and the d_cosim
  deck `tb/cosim/pll_ctrl_cosim.cir`.

## 1. Figures

The bench printed the following.

```
# lock_time_filter: 6.941 us (model, tt block figures of the case file)
# lock_time_fallback: 6.941 us (model, tt block figures of the case file)
# simulated 253.7 us of REF time in 20 cases
# wall 33.2 s, child CPU 33.4 s
failures = 0
calfail_flagged = 1
reset_x_outputs = 0
```

## 2. Bench time

The cost of one run is given in the table below. It was measured with `/usr/bin/time` on this machine while
other benches ran beside it (load average 6.4 on 8 cores).

| simulated | wall | core-seconds | budget |
|---|---|---|---|
| 253.7 us of REF time (31,700 REF cycles), plus 10 us in ngspice | 33.6 s | 33.8 (32.4 user, 1.4 sys) | 2 core-minutes |

## 3. d_cosim deck

`python3 tb/cosim/cosim.py` printed the following.

```
# pass: search takes four counts (642.000 cycles)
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

`python3 model/lock.py tests/cases/logic_blocks_tt.json` printed `lock_filter_us = 6.941` and
`lock_fallback_us = 6.941` (3.5 s wall). These are model figures from the tt case file. Both modes choose their
band in three counts (band 2 at N = 31 filter, band 5 at N = 30 fallback), so both take 1 us of BIAS, 3.84 us of
search and 2.06 us of lock qualification, and the edge error is within 25 ps when the flag rises.

## 5. Planted fault

`tests/faults/logic-vwin-counter-short.patch`, applied with `patch -p1` to a clone of commit a90c46b, makes the
VWIN run counter one bit short. The bench then printed `failures = 17`, `calfail_flagged = 0` and
`reset_x_outputs = 0`. The failed checks were lock reported at a rail in `vco_stuck_at_rail`,
`calfail_beyond_top_band` and `drift_in_lock`, cal_fail never set, no loss of lock after 16 cycles of VWIN in
`vwin_debounce`, and loss of lock only after slips in `drift_in_lock`.

## 6. Tests

`python3 -m pytest -q tests` passed 310 tests in 3.8 s, among them `tests/test_lock.py` (the model's known
answers) and `tests/test_logic.py` (the bench's figures, the d_cosim checks, and the RTL built in Icarus and
synthesised by Yosys with no latch).
