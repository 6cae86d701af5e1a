# pump-05: a unit CML tail carried 12 % less than its replica

**Seen** (scratch op of the bias, tt/ss/ff): with the replica NMOS 2/0.5 um diode-connected at 100 uA, a unit
tail on VBN_CML carried 89-90 uA at Vds = 0.3 V and 96-103 uA at 0.5 V.

**Cause**: the diode sits at Vds = Vgs (0.68-0.79 V) while a CML tail sits near 0.3 V; the lv device's current
depends on Vds.

**Fix**: a wide level-shift NMOS (MRC, 16/0.5 um) between VBN_CML and the replica's drain holds that drain near
0.3 V, so the replica works at a tail's Vds. Tail at Vds 0.3 V: 99.1 / 97.6 / 99.6 uA at tt / ss / ff in the
scratch op; the bench figures are in doc/runs/pump_<corner>.md.
