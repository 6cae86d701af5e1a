* ======================================================================================================================
* coil.sp  Centre-tapped tank inductor, pi model
* ======================================================================================================================
* The kit has no inductor model for simulation, so the coil alone is built of plain L, R and C elements and
* stays outside any drawn block. The substrate shunts return to node 0, which is VSS in every deck, because the
* cell has no substrate port.
.subckt coil OUTP OUTN CTAP

* half windings
L1   OUTP n1   0.5n                $ Ldiff = 1.0 nH
R1   n1   CTAP 1.17                $ winding Q = 10.2 at 3.8 GHz
L2   OUTN n2   0.5n
R2   n2   CTAP 1.17

* oxide and substrate under each half
Cox1  OUTP s1 25f                  $ 1 nH octagon of about 150 um on TopMetal2
Rsub1 s1   0  300                  $ substrate spreading resistance
Cox2  OUTN s2 25f
Rsub2 s2   0  300

* interwinding
Cww  OUTP OUTN 5f                  $ small for a spaced octagon
.ends coil
