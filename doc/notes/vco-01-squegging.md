# vco-01: the tail capacitor alone made the VCO squeg

**Seen.** First cut of `spice/vco.sp` with CT = 66 pF straight from the tail node to Msw (Ron 1.7 ohm), Itail 3.2
mA: started from rest (band 3, VMID, filter mode, tt) the differential envelope never settled; it swung between
0.22 and 0.60 V with a period of about 6.5 ns for the whole 60 ns run, the tail node moving 0.72-0.78 V with it.
Scratch runs at band 3 or 7 in filter mode (not kept) gave:

| variant | corner | envelope over the last 10 ns |
|---|---|---|
| CT 66 pF, 3.2 mA | tt, ff | squegs (72-80 % modulation) |
| CT 150 pF | tt | squegs harder (172 %) |
| CT 30 pF | tt | settles, but alpha = 0.42 at ff |
| CT 66 pF, 2.0-2.5 mA | tt, ff | rings for > 50 ns or squegs |
| CT 66 pF, 4.3 mA | tt | settles, 2A = 0.59 V > Vth (triode limits it) |
| CT 75 pF + 6 ohm in series | ff band 7 | rings, 5.8 % after 50 ns |
| CT 75 pF + 10 ohm in series, 3.0 mA | tt, ff, ss bands 0 and 7 | settles |

**Cause.** With 2A <= Vth the pair neither enters triode nor limits its own amplitude at a fixed tail voltage (its
fundamental current grows at least linearly with the swing). The amplitude is then held only by the tail node: a
larger swing rectifies more current into the pair, CT charges, the tail rises and the drive falls. That loop has
two poles of the same size, the tank envelope (omega0/2Q, about 190 MHz) and the tail node (G/CT, about 120 MHz for
alpha = 0.2), so it rings or, at large excess gain, runs into a limit cycle (squegging). A larger CT makes it worse
(the damping goes as 1/sqrt(CT)), a smaller one breaks alpha <= 0.2.

**Fix.** A damping resistor in series with most of CT, and a small undamped part kept for 2 f0: CT1a = 9.4 pF
straight onto Msw (Msw stays at Ron <= 2 ohm), and the other 66 pF through Rd = 30 ohm (rppd). Rd puts a zero at
1/(Rd x 66 pF), about 80 MHz, into the tail-node loop, which damps the envelope mode; CT1a keeps the tail stiff at
2 f0 (2.2 ohm against 1/G of about 20 ohm). Tried on the way (ff, band 0, the least damped case): Rd = 10 ohm on
all of CT rang for > 50 ns and left the tail ripple at 0.5 of fallback; Rd = 20 ohm with the 9.4 pF bypass still
showed 4.8 % envelope modulation at 40-50 ns; Rd = 30 ohm settles within about 30 ns (0.3 %). CT in all = 75 pF
(typ), so alpha from the cycle-averaged conductances (the architecture's CT-only definition) is 0.14 tt, 0.12 ss,
0.17 ff, and the tail's 2 f0 ripple is 0.06 of the fallback mode's (`tail_ripple_ratio`; 0.10-0.12 with an ideal
source on VTUNE). The tail current was
also made band dependent (2.2 mA + 75 uA x BAND) so that band 0 keeps 2A <= Vth at ff. The vco bench starts band 0
at the top of the window and band 7 at the bottom from rest in both modes at every corner, and fails on more than 5
% envelope modulation or an envelope still drifting, so a return of the effect is caught. Its runs show at most
0.37 % (ff, filter mode; doc/runs/vco_tt.md, vco_ss.md, vco_ff.md).
