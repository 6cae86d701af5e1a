# cross-08: at ss_cold the cp_offset bench finds no operating point with VCP at 0.35 V

**Seen.** `CORNER=ss_cold BENCH_WORKERS=2 python3 benches/cp_offset.py` exits with status 1:
`ngspice exited 1 in .../cp_offset_filter/0v35_-30ps/off.sp`. All three decks at VCP = 0.35 V stop before the
transient (`Transient op failed, timestep too small ... trouble with node "xb.vn"`, after gmin and source
stepping have failed), and the six decks at VMID and 0.85 V run. The offset at 0.35 V is therefore not
measured at ss_cold, and the bench prints no table (`doc/runs/crossings_pump.md`).

**Cause.** A failure of the solver, not of the circuit. The same deck as an operating point alone
(`CORNER=ss_cold python3 benches/cross_diag.py cp_offset_op 0.35`) fails the same way, but with the solver aid
that pll_top's decks already use (`spicerun.OP_AID`, a 10 Gohm shunt on every node) it converges at once
(`... cp_offset_op 0.35 aid`), and the bias block sits where it sits with VCP at 0.57 V or 0.85 V without the
aid: vn 0.4526 V, vp 0.5202 V, IREF_CP pin 0.8292 V, VMID 0.5700 V. With VCP at 0.35 V at -40 C, some
amplifier nodes of the cp rail and are then held by leakage alone, as the TSPC nodes are at ff (the comment at
`OP_AID` in `benches/spicerun.py`), and Newton's steps through the bias block's start-up do not settle. Which
node of the cp rails was not traced. The bias block itself starts at ss_cold: the pump bench's start-up check
is its test (section 4 of the record).

**Fix.** The cp_offset bench adds `spicerun.OP_AID` to its decks (commit b898865). At tt the offsets moved by
0.08 ps at most, and the bench then ran at ss_cold and at the three other crossings with exit status 0
(`doc/runs/crossings_pump.md` section 3.1).
