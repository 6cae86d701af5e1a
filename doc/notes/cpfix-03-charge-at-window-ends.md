# cpfix-03: at VCP = 0.35 V and 0.85 V the net charge was 3-7 fC per cycle

**Seen** (benches/cp_offset.py, ff, pfd driving, after cpfix-01 and 02 with 16/16 um gates): +5.9 fC at 0.35 V
(offset -35 ps) and +3.2 fC at 0.85 V, against +0.9 fC at VMID; the first cut gave +6.9 / +2.5 / +6.2 fC
(0.35 V / VMID / 0.85 V, ff). With ideal UP/DN sources instead of the pfd (a run that was not kept)
the cp alone gave +3.6 / +0.3 / +2.2 fC: most of it is the pump's own.

**Cause**: near the ends of the window only one half of each transmission gate conducts (NMOS near 0.35 V, PMOS
near 0.85 V), and its channel charge no longer cancels against the other half's; the part of it that the gates
leave on VCP grows with the conducting half's width. Forcing dmp to VCP (scratch, ideal source) did not change it,
so the dump node is not involved.

**Fix (partial)**: steering gates NMOS 8 um (was 12) and PMOS 20 um (was 24): ff, ideal drive, 8/8 um gave
+1.6 / +0.1 / +1.8 fC. The PMOS half cannot go below 20 um: at 16 um the up/down mismatch at code 3, ss,
VCP = vdd - 0.25 V reached 2.15 % (limit 2 %); 20 um gives 1.70 %. The replica's gates follow at 1/3.
What remains at the window ends (doc/runs/cp_offset_<corner>.md) is not met against the 5 ps aim there; the
loop locks near VMID. A real cure needs a gap-free (make-before-break) steering drive or a smaller swing on the
switch gates, not tried for lack of time.

**Checked afterwards**: 8/8 um gates with the replica's gates rescaled to 1/3 gave 3.86 % up/down mismatch at ss,
code 3, VCP = 0.89 V (benches/pump.py, scratch), so the PMOS half stays at 20 um. The same 8/8 um gates with the
replica not rescaled had locked the loop at tt with lock_err 0.57 ps (settling run, scratch), against 14.2 ps with
8/20 um: the PMOS half's width moves the loop's offset by about 13 ps, which makes it the lever for a follow-up
(e.g. a PMOS half sized for the window top only at code 3, or a cascode that gives the sources headroom back).
Final figures: doc/runs/cp_offset_<corner>.md, doc/runs/pump_<corner>.md.
