# cpfix-02: the sink node swung 2.6 times as far as the source node at each edge

**Seen** (benches/cp_offset.py with waveforms, tt, VCP = 0.6 V, after cpfix-01): +1.5 fC per cycle left. At each
UP/DN edge ps rose by 75 mV and ns fell by 194 mV for about 100-300 ps.

**Cause**: a transmission gate around mid-rail with gates swinging 0 .. vdd conducts only near the ends of its gate
edge (NMOS needs the gate above V + Vtn, PMOS below V - |Vtp|), so the VCP gate and the dump gate of a side are both
off for part of every edge and the source or sink current charges its own node meanwhile. ps carries the wide
PMOS sources (about 250 fF), ns only about 100 fF, so ns swung much further and the sink (L = 2 um, weak
inversion, drain-voltage dependent) lost more charge in those gaps than the source did: the up side won each
cycle.

**Fix**: 150 fF cap_cmim on ns (XCNS) so both nodes swing about equally: +0.7 fC at tt, VMID (and +0.3 fC at ff
with ideal UP/DN drive, from +1.3 fC). 300 fF and 600 fF overshoot (ff, ideal drive: +0.6 and +3.3 fC at VMID), so
the value is a balance, not a limit. Tried and left out: stronger NOR/NAND gate drivers (2x, and the NOR's edges
re-balanced against the NAND's: no change beyond 0.1 fC), half-size and full-size dummy switches on the VCP and
dmp sides (within +-0.3 fC either way), equal-width NMOS/PMOS halves in the gates.
