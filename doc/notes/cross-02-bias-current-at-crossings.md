# cross-02: the bias block's constant-gm current spreads -36 % to +54 % at the corner crossings

**Seen.** At the three sign-off corners the bias block gives 97 to 110 uA on IREF_VCO, and a unit CML tail at
VBN_CML carries 100 to 103 uA. At the crossings the same outputs move much further, as the table shows
(operating point with the pump bench's loads, schematic, `doc/runs/crossings_vco.md` section 5).

| output | tt | ss | ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| IREF_VCO (uA)      | 100.9 | 110.4 | 97.2  | 64.4  | 154.1 | 144.5 | 74.7 |
| unit CML tail (uA) | 101.7 | 99.6  | 102.6 | 68.2  | 129.8 | 117.1 | 80.3 |

The vco, divider and quad benches set IREF and VBN from fixed 100 uA bench sources, so they do not see this.
Rerun with the bias block's IREF_VCO, the vco bench still meets its six rows at every crossing, but the largest
differential amplitude reaches 0.595 V (filter) and 0.633 V (fallback) at ff_hot_low against a pair Vth of
0.414 V, and 0.590 and 0.629 V at ss_bcs against 0.507 V. At ss_cold it falls to 0.24 and 0.27 V, about 0.1 V a
side into the buffers.

**Cause.** A constant-gm core sets its current to about 1/(mu Cox (W/L) R^2). The mobility falls by nearly a
factor of two from -40 to 105 C, and the current goes as the inverse square of the rppd sheet resistance. The ss
corner puts 105 C with wcs resistors and the ff corner puts -40 C with bcs resistors, so the two effects cancel
there. The crossings add them. Between ss_cold and ss (same process, supply and resistors) the current rises by
a factor of 1.71 with temperature alone, and between ss and ss_bcs (resistors alone) by 1.31. The block file's
statement that the current moves little over corners holds at the three sign-off corners only.

**Mend, proposed.** The margin of 2A <= Vth at a fixed 100 uA runs from -7 % (ff, ff_hot_low) to +25 % (ss_cold)
over the seven corners and crossings. The tail current must therefore not rise at hot and fast corners as the
constant-gm current does. IREF_VCO should come from a source that is flat in temperature, such as the V/R branch
that already sets IREF_CP, scaled to about 84 uA so that the fastest case keeps 2A <= Vth with the rppd's +-10 %.
A V/R on vdd/2 adds vdd's +-5 %, so a reference voltage that does not follow vdd is preferable. The price is a
lower amplitude and start-up ratio at slow corners (about 0.3 V differential at ss), which the noise bench and a
start from rest at ss_cold must judge. The alternative is an amplitude loop that sets the tail from a peak
detector against a replica of the pair's Vth. Its bandwidth must stay far below the 80 to 190 MHz envelope and
tail poles of `doc/notes/vco-01-squegging.md`, and it changes the architecture, so it needs its own review.
VBN_CML needs the same decision for the CML blocks, whose swing and speed follow the unit tail current. Until
then the vco, divider and quad benches should take IREF and VBN from the bias block at the corner, so that a
crossing run shows the product's current.

**Fix.** The constant-gm core is gone. IREF_VCO is four times the V/R branch that sets IREF_CP (VMID over an rppd
of R1's width), and VBN_CML comes from a replica loop that holds a unit tail's drop across a 4 kohm rppd at
vdd/3, so the CML swing follows vdd and not the resistor corner. The following table gives the outputs with the
pump bench's loads, as above (schematic, `python3 benches/pump.py --bias-only` at each corner, recorded in
`doc/runs/crossings_bias.md`).

| output | tt | ss | ff | ss_cold | ff_hot_low | ss_bcs | ff_wcs |
|---|---|---|---|---|---|---|---|
| IREF_VCO (uA)             | 101.7 | 86.1  | 120.1 | 88.3  | 105.7 | 104.8 | 98.5  |
| unit CML tail (uA)        | 102.5 | 82.5  | 124.8 | 91.2  | 99.9  | 96.4  | 104.5 |
| replica I x R_L (mV)      | 399.9 | 373.9 | 425.5 | 374.8 | 381.5 | 370.2 | 427.9 |
| IREF_CP (uA)              | 50.1  | 42.5  | 59.2  | 42.6  | 52.6  | 51.5  | 48.6  |

IREF_VCO stays within -12 % and +6 % of 100 uA over the crossings, and temperature alone moves it by 2.5 %. It
still follows vdd / R, so ff gives 120 uA, 18 % above tt, which the tail trim from the tank amplitude must take
out. The unit tail now moves as vdd / R, and the held I x R_L stays within -2.6 % and +1.9 % of vdd/3. With the
block's VBN_CML the quad bench at ss_cold misses its quadrature-error limit (note bias-03). The vco and divider
benches still take IREF and VBN from bench sources and have not been rerun with the new block at the crossings.
