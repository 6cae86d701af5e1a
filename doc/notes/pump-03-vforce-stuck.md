# pump-03: VFORCE could not pull VCP down from vdd for 2.5 us

**Seen** (benches/vforce.py, tt, filter started at vdd): |VTUNE - VMID| = 498 mV at the first count start and
462 mV at the second; fine from 0 V.

**Cause**: with VCP at vdd the replica leg cannot follow it, so amplifier A railed its output vbp to about 0 V;
the pump's PMOS sources then delivered milliamps into the dump node, which VFORCE ties to VCP, against the force
stage's 200 uA sink. Amplifier A's output slews at 2.5 uA into about 8 pF (0.3 V/us), so vbp took microseconds
to come back.

**Fix**: while VFORCE = 1 a transmission gate ties vbp to a PMOS reference diode (one pump unit at 25 uA), so
the sources are nominal at once whatever amplifier A did before. From vdd the worst |VTUNE - VMID| is now
0.3 mV at tt (doc/runs/vforce_tt.md).
