* lf: third-order passive loop filter of baztailpll (rppd and cap_cmim only, IHP SG13G2)
*
*   VCP --+-- R1 -- nz -- C1 -- VSS        zero  fz = 1/(2 pi R1 C1)
*         +-- C2 -- VSS                    pole  fp2 = (C1+C2)/(2 pi R1 C1 C2) ~ fz*C1/C2
*         +-- R3 -- VTUNE -- C3 -- VSS     pole  fp3 = 1/(2 pi R3 C3)
*
* Sized by model/loop_plan.py from the measured VCO gain (the vco bench's final runs, doc/runs/vco_*.md: Kvco
* 317-431 MHz/V where the two channels land, over tt, ss, ff and both modes; design value 370 MHz/V, the
* geometric centre) for Icp = 150 uA (code 1), N = 30/31, fc = 1.41 MHz (record: doc/runs/loop_plan.md):
*   R1 = 2 pi N fc/(Icp Kvco), aimed 5 % high (1.48 MHz) since C2 and C3 pull the crossover down -> 5.19 kohm
*   C1 = 5.6/(2 pi fc R1)       (fz = fc/5.6) -> 115.9 pF
*   C2 = C1/31                  (C1/C2 >= 30) -> 3.74 pF
*   R3, C3: fp3 = 1/(2 pi R3 C3) >= 10 fc      -> 15 MHz with C3 = 0.6 pF (C3 << C2 so C1/(C2+C3) stays
*           about 25..31; C3 here includes no vco load: the vco's VTUNE pin capacitance adds to it),
*           R3 = 17.6 kohm (thermal noise of R3 above fc, integrated: about 0.1 ps rms, hand estimate).
* Resizing from the measured Kvco: R1 scales as 1/Kvco (keep Icp), C1 as 1/R1 (fz fixed at fc/5.6),
* C2 = C1/30; rppd: R = 260 ohm * l/(w + 0.006 um) + about 15 ohm at tt for w = 1 um (rsh 260/234/286 ohm/sq
* at typ/bcs/wcs; R1 = 8931 ohm measured at tt by benches/pump.py with l = 34.5 um); cap_cmim 1.5 fF/um^2
* (+-10 % at bcs/wcs).
* R1 is rppd w = 1 um, the same width and kind as the bias's V/R resistor RB (spice/bias.sp), so that Icp*R1
* does not follow the resistor corner (R2). R1 carries no DC current.
*
* Measured with the bias and cp (benches/pump.py, doc/runs/pump_<corner>.md): R1 = 8931 / 9968 / 7975 ohm and
* Icp*R1 = 1.352 / 1.273 / 1.444 V at code 1 (tt/ss/ff), i.e. fc = 1.39 / 1.31 / 1.49 MHz at Kvco = 200 MHz/V,
* N = 31. VFORCE holds VTUNE within 1.9 mV of VMID at every count start of band search from C1 = 0 and from
* C1 = vdd (benches/vforce.py, doc/runs/vforce_<corner>.md); R1*C1 = 0.63 us.
*
* Ports:
*   VCP    pump output; window 0.25 .. 0.89 V ss, 0.25 .. 1.01 V ff (VWIN flags leaving it); VMID (0.57 V ss,
*          0.63 V ff) while VFORCE = 1.
*   VTUNE  to the vco varactors: VCP low-passed (15 MHz), no DC current; same DC range as VCP.
*   VSS    ground, bottom plates.
* Power: none (passive).
*
.subckt lf VCP VTUNE VSS
XR1 VCP nz VSS rppd w=1u l=20.04u b=0 $ R1 = 5.19 kohm tt (+-10 % bcs/wcs): fc = Icp*R1*Kvco/(2 pi N), Kvco 370 MHz/V measured; width = RB's
XC1A nz VSS cap_cmim w=138.9u l=138.9u $ C1 = 4 x 29.0 pF = 115.9 pF: fz = 1/(2 pi R1 C1) = 264 kHz = fc/5.6
XC1B nz VSS cap_cmim w=138.9u l=138.9u $ C1 part 2 of 4
XC1C nz VSS cap_cmim w=138.9u l=138.9u $ C1 part 3 of 4
XC1D nz VSS cap_cmim w=138.9u l=138.9u $ C1 part 4 of 4
XC2 VCP VSS cap_cmim w=49.9u l=49.9u $ C2 = 3.74 pF = C1/31: ripple pole (R1)
XR3 VCP VTUNE VSS rppd w=1u l=67.9u b=0 $ R3 = 17.6 kohm tt: with C3, pole at 15 MHz = 10.7 fc
XC3 VTUNE VSS cap_cmim w=20u l=20u $ C3 = 0.6 pF (vco VTUNE load adds to it)
Cwnz nz VSS 40f $ wire load estimate (about 200 um across the C1 array)
Cwvcp VCP VSS 20f $ wire load estimate (about 100 um, cp to filter)
Cwvt VTUNE VSS 40f $ wire load estimate (about 200 um, filter to vco)
.ends lf
