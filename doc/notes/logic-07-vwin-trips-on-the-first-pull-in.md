# logic-07: VWIN tripped on the first pull-in after release

**Seen.** With the band search counting over 256 REF cycles, `python3 tb/run.py` failed `div_change_in_lock`.
After the DIV write from 31 to 30 the search chose band 5 correctly (count 255.7 against 256 at VMID), but 0.16 us
after the pump was enabled VCP stood above vdd - 0.25 V for 18 samples. The sequencer took that as a band that
cannot reach, stepped to band 6, railed again and parked with cal_fail. The same case had passed with W = 128
only because the release fell at another phase.

**Cause.** While the pump is off the VCO runs at its own frequency, here 0.1 % below N fref, so the tri-state PFD
ends the search holding UP and FB may stand anywhere against REF. A release with FB 0.6 to 1.7 ns early reads
as FB 6.3 to 7.4 ns late, and the first pull-in holds VCP beyond the window for 16 to 23 cycles. That was shown
with `model/lock.py`'s `Loop` at the tt block figures of `tests/cases/logic_blocks_tt.json`, releasing band 5 at
N = 30 at 48 phases spaced 0.17 ns. About one release in seven below the target tripped the 16-cycle VWIN rule,
and no release held VCP beyond the window after cycle 23.

**Fix.** The lock detector does not count VWIN for the first 64 REF cycles after the pump is enabled
(`VWIN_BLANK` in `rtl/pll_ctrl_pkg.sv`, `rtl/lockdet.sv`), which is about three times the longest pull-in seen.
A loop that stays at a rail is still caught 16 cycles after the blanking, so a wrong band costs 0.5 us more
before the retry. `python3 tb/run.py` then passed every case (failures 0, calfail 1, reset_x 0).
