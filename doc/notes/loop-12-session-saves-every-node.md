# loop-12: the whole-transistor settling run kept every node in memory

**Seen.** `make loop FULL=1` at tt grew by about 200 MB a minute and was stopped at 14 GB before 3 us, although
its deck saved only the measured vectors (note loop-06). An `alter` in the run's pause was suspected, because a
long resume after one grew while a short check without one did not.

**Cause.** The interactive runs of `benches/spicerun.py` (`Session.tran_until`) send `delete all` ahead of each
`stop when`, to clear the previous stop. In ngspice, `delete all` also removes the `save` entries that the deck's
`.save` lines made, so the session keeps all 5197 vectors of the whole chip at every time point (about 42 kB a
point, 8 MB a nanosecond at 50 steps a VCO cycle). A small RC deck shows it: with `.save v(out)`, `display` lists
only `out` after a plain `tran`, and every node after `delete all` and `tran`. The alter plays no part. The memory
probe of 2026-12-23 (`doc/runs/loop_full_tt.md`, section 2) shows the same growth in a session with and without
the two alters, and none in a batch run writing its vectors to disk, with or without `.save`.

**Fix.** The whole-transistor run is a short placement run (the pre-roll of 12 ns in a session, which places REF
and the pump enable as before) and then one batch run (`ngspice -b -r`) whose deck defines REF's delay and the
pump-enable PWL from the start and saves only `v(ref_p)`, `v(fb)` and `v(vtune)`. Its first FB edge is checked
against the placement run's (within 2 ps, else the bench fails), because both start from the same DC point and
deck. The run stays at 69 MB. The shorter interactive runs (staircase, settling run and ten cycles) are left as
they are. They still hold every node, which costs memory but moves no figure.
