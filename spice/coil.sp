* coil: centre-tapped differential tank inductor of the VCO, as a pi model.
*
* The kit has no inductor model for simulation, so this block alone is made of plain L, R and C elements
* (the netlist conventions allow it for the coil only). It stays a model outside any drawn block.
*
* Ports:
*   OUTP, OUTN  tank ends, to the vco's drains. Common mode = the centre tap (VDD) less the DC drop of
*               R/2 (1.5 mA x 1.17 ohm = 2 mV); differential swing from the vco bench (see spice/vco.sp header).
*   CTAP        centre tap; the vco ties it to VDD through its own wiring and decoupling.
* Substrate: the Cox-Rsub shunts return to the global node 0, which is VSS in every project deck (the cell has
* no substrate port).
*
* Targets (architecture, row coil): Ldiff = 1.0 nH, Q = 10 at 3.8 GHz, Rp,diff about 240 ohm.
* Computed at 3.8 GHz with CTAP at AC ground: per side Y = 1/(R/2 + jwL/2) + 1/(Rsub + 1/(jwCox)),
* Rp,diff = 2/Re(Y) = 242 ohm, Q = Rp,diff/(w Ldiff) = 10.1 (the substrate branch takes about 3 % of it).
.subckt coil OUTP OUTN CTAP
* half winding, OUTP side: L/2 = 0.5 nH with its series loss R/2 (Q of the winding alone = 10.2 at 3.8 GHz)
L1 OUTP n1 0.5n
R1 n1 CTAP 1.17
* half winding, OUTN side: the same
L2 OUTN n2 0.5n
R2 n2 CTAP 1.17
* oxide capacitance of each half to the substrate, lumped at the outer end, with the substrate's spreading
* resistance in series (about 25 fF and 300 ohm for a 1 nH octagon of about 150 um on TopMetal2)
Cox1 OUTP s1 25f
Rsub1 s1 0 300
Cox2 OUTN s2 25f
Rsub2 s2 0 300
* interwinding capacitance between the two ends, small for a spaced octagon
Cww OUTP OUTN 5f
.ends coil
