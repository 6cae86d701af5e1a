# logic-06: VWIN reached the lock detector's run counter without a synchroniser

**Seen.** The flow's timing exceptions for `vwin` matched the five flops of the VWIN run counter in
`rtl/lockdet.sv` directly. The pump's window comparator changes with no relation to REF, so any of those flops
could capture it near a REF edge, and the counter's bits could take different values of the same change.

**Cause.** `pll_ctrl` passed the `vwin` port straight to `lockdet`. The bound of half a REF period in the SDC
kept the bits together in time but could not remove a metastable capture.

**Fix.** Two flops on REF, reset by the REF release, now take VWIN before the lock detector
(`rtl/pll_ctrl.sv`). The 16-cycle run counter sees the change two cycles later, which is well inside the logic's
windows. The SDC gives `vwin` an input delay of 0 against REF, so the first flop's data input is timed, and
keeps the bound of half a REF period. Without that input delay the flow stopped with `vwin_sync[0]` listed as
an unconstrained endpoint. `python3 tb/run.py` passed afterwards (failures 0, calfail 1, reset_x 0) and the
flow met every row (`doc/runs/flow.md`).
