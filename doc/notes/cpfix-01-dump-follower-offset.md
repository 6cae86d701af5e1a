# cpfix-01: the dump follower sat 4-13 mV above VCP, and each edge moved that as charge onto VCP

**Seen** (benches/cp_offset.py, new, tt, pfd driving the first-cut cp, VCP held at 0.6 V): net charge into VCP
+2.8 fC per reference cycle at zero FB-REF delay, i.e. a static offset of -16.6 ps (FB early); the closed loop
(benches/loop.py settling run, tt) locked with lock_err 29 ps. A scratch dc sweep (bias + cp, UP = DN = 0) gave
dmp - VCP = +1.5 .. +16.7 mV over VCP 0.25 .. 0.95 V at tt (+4.8 mV at 0.55 V), the same at ss and ff.
With dmp forced to VCP by an ideal source (scratch test only) the charge fell to +1.5 fC.

**Cause**: while dumping, the source node ps sits at dmp + the gate's drop and the sink node ns at dmp - the drop;
while pumping they sit at VCP +- the drop. At every UP/DN rising edge ps and ns therefore step by dmp - VCP, and
their capacitance (about 350 fF together) hands that charge to VCP; at the falling edge the step is paid back by
the dump node instead. Net: (Cps + Cns)(dmp - VCP) into VCP per cycle, about 1.3 fC at 4.8 mV.
The offset itself was systematic: amplifier B's rail-to-rail first stage sums its pairs' currents through mirrors
whose NMOS outputs (at o1, about 0.64 V, and the flip into bpd3, about 0.83 V) work far from their diodes' drain
voltage (about 0.2 V); in weak inversion an lv NMOS still changes its current by about 10 % over that even at
L = 2 um, and offset = error x n Ut is then 4-5 mV whatever the currents. Lengthening the mirrors to L = 2 um
alone took only 0.5-1 mV off.

**Fix**: NMOS cascodes (MBC3, MBC4, MBC5) on those three mirror outputs, biased by a two-device stack (a copy of
the mirror diode at its current under a copy of the cascode) so the mirror drains sit at the diodes' voltage; the
stage's diodes and mirrors at L = 2 um. Scratch dc: dmp - VCP = +0.3 .. +0.8 mV over 0.35 .. 0.85 V at tt, ss
and ff (a dc sweep that was not kept). PMOS cascodes on the PMOS mirrors were tried with an ideal bias and gained
nothing further, so they were left out.
