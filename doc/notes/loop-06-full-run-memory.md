# loop-06: the whole-transistor settling run ran the machine out of memory

**Seen.** `make loop FULL=1` at tt (20:20 UTC): after the landing measurement and the open-loop pass, the 4 us
whole-transistor run was killed by the kernel at 21:16 UTC, 52 minutes in, with 24 GB resident.

**Cause.** ngspice keeps every node's waveform of a transient in memory; the whole chip has about a thousand
nodes and 50 steps a VCO cycle give about 800,000 time points in 4 us.

**Fix.** The whole-transistor run saves only the vectors it measures (`.save v(fb) v(ref_p) v(vtune)`); the
short runs of the loop bench keep all vectors (a 136 ns run holds about 200 MB). Its time is recorded in
doc/runs/loop_full_tt.md. In the interactive run the `.save` lines were undone by the session's `delete all`, so the
memory still grew. Note loop-12 gives that cause and the batch run that replaced the session.
