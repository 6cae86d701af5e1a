# vco-01: the tail capacitor alone made the VCO squeg

**Seen.** First cut of `spice/vco.sp` with CT = 66 pF straight from the tail node to Msw (Ron 1.7 ohm), Itail
3.2 mA: started from rest (band 3, VMID, filter mode, tt) the differential envelope never settled; it swung
between 0.22 and 0.60 V with a period of about 6.5 ns for the whole 60 ns run, the tail node moving 0.72-0.78 V
with it. Scratch runs (build/vco-helper/sq.py, all at band 3 or 7, filter mode):

| variant | corner | envelope over the last 10 ns |
|---|---|---|
| CT 66 pF, 3.2 mA | tt, ff | squegs (72-80 % modulation) |
| CT 150 pF | tt | squegs harder (172 %) |
| CT 30 pF | tt | settles, but alpha = 0.42 at ff |
| CT 66 pF, 2.0-2.5 mA | tt, ff | rings for > 50 ns or squegs |
| CT 66 pF, 4.3 mA | tt | settles, 2A = 0.59 V > Vth (triode limits it) |
| CT 75 pF + 6 ohm in series | ff band 7 | rings, 5.8 % after 50 ns |
| CT 75 pF + 10 ohm in series, 3.0 mA | tt, ff, ss bands 0 and 7 | settles |

**Cause.** With 2A <= Vth the pair neither enters triode nor limits its own amplitude at a fixed tail voltage
(its fundamental current grows at least linearly with the swing). The amplitude is then held only by the tail
node: a larger swing rectifies more current into the pair, CT charges, the tail rises and the drive falls. That
loop has two poles of the same size, the tank envelope (omega0/2Q, about 190 MHz) and the tail node
(G/CT, about 120 MHz for alpha = 0.2), so it rings or, at large excess gain, runs into a limit cycle
(squegging). A larger CT makes it worse (the damping goes as 1/sqrt(CT)), a smaller one breaks alpha <= 0.2.

**Fix.** A damping resistor Rd = 10 ohm (rppd) in series with CT, between CT's bottom plate and Msw
(Msw stays at Ron <= 2 ohm). It puts a zero at 1/(Rd CT), about 210 MHz, into the tail-node loop, which
damps the envelope mode. CT was raised to 75 pF (typ) so that alpha, from the cycle-averaged conductances,
stays <= 0.2 at ff. Price: Rd x (gm1 + gm2 + gmb1 + gmb2) is about 0.5, so at 2 f0 the tail node is less stiff
than CT alone would make it; `benches/vco.py` prints `tail_ripple_ratio` (tail ripple, filter over fallback) so
the ISF work sees the real effect, and alpha as printed is the CT-only figure of the architecture's definition.
The bench starts every point from rest in both modes and fails on > 5 % envelope modulation or an envelope that
is still drifting, so a return of the effect is caught.
