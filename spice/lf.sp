* lf: third-order passive loop filter of baztailpll (rppd and cap_cmim only, IHP SG13G2)
*
*   VCP --+-- R1 -- nz -- C1 -- VSS        zero  fz = 1/(2 pi R1 C1)
*         +-- C2 -- VSS                    pole  fp2 = (C1+C2)/(2 pi R1 C1 C2) ~ fz*C1/C2
*         +-- R3 -- VTUNE -- C3 -- VSS     pole  fp3 = 1/(2 pi R3 C3)
*
* First cut for Icp = 150 uA (code 1), Kvco = 200 MHz/V, N = 31 (architecture: loop plan R1, R2):
*   fc = Icp*R1*Kvco/(2 pi N) = 150u*9k*200M/(2 pi 31) = 1.39 MHz (target 1.41 MHz)
*   R1 = 2 pi N fc/(Icp Kvco)                 -> 9.0 kohm
*   C1 = 5.6/(2 pi fc R1)       (fz = fc/5.6) -> 70 pF
*   C2 = C1/30                  (C1/C2 >= 30) -> 2.3 pF
*   R3, C3: fp3 = 1/(2 pi R3 C3) >= 10 fc      -> 15 MHz with C3 = 0.6 pF (C3 << C2 so C1/(C2+C3) stays
*           about 24..30; C3 here includes no vco load: subtract the vco's VTUNE pin capacitance from C3 once
*           it is measured), R3 = 17.7 kohm (thermal noise of R3 above fc, integrated: about 0.1 ps rms).
* Resizing from the measured Kvco: R1 scales as 1/Kvco (keep Icp), C1 as 1/R1 (fz fixed at fc/5.6),
* C2 = C1/30; rppd length l = (R - 38 ohm)*w/260 ohm at tt (rsh 260 ohm/sq, heads about 38 ohm at w = 1 um);
* cap_cmim 1.5 fF/um^2.
* R1 is rppd w = 1 um, the same width and kind as the bias's V/R resistor RB (spice/bias.sp), so that Icp*R1
* does not follow the resistor corner (R2). R1 carries no DC current.
*
* Ports (from benches/pump.py and benches/vforce.py, doc/runs/):
*   VCP    pump output, 0.25 V .. vdd-0.25 V in lock (window; VWIN flags leaving it), VMID while VFORCE = 1.
*   VTUNE  to the vco varactors: VCP low-passed (15 MHz), no DC current.
*   VSS    ground, bottom plates.
* Power: none (passive).
*
.subckt lf VCP VTUNE VSS
XR1 VCP nz VSS rppd w=1u l=34.5u b=0 $ R1 = 9.0 kohm tt (+-10 % bcs/wcs): sets fc with Icp*Kvco/N; width = RB's
XC1A nz VSS cap_cmim w=108u l=108u $ C1 = 4 x 17.5 pF = 70 pF: fz = 1/(2 pi R1 C1) = 253 kHz = fc/5.5
XC1B nz VSS cap_cmim w=108u l=108u $ C1 part 2 of 4
XC1C nz VSS cap_cmim w=108u l=108u $ C1 part 3 of 4
XC1D nz VSS cap_cmim w=108u l=108u $ C1 part 4 of 4
XC2 VCP VSS cap_cmim w=39.2u l=39.2u $ C2 = 2.3 pF = C1/30: ripple pole (R1)
XR3 VCP VTUNE VSS rppd w=1u l=67.9u b=0 $ R3 = 17.7 kohm: with C3, pole at 15 MHz = 10.6 fc
XC3 VTUNE VSS cap_cmim w=20u l=20u $ C3 = 0.6 pF (vco VTUNE load adds to it)
Cwnz nz VSS 40f $ wire load estimate (about 200 um across the C1 array)
Cwvcp VCP VSS 20f $ wire load estimate (about 100 um, cp to filter)
Cwvt VTUNE VSS 40f $ wire load estimate (about 200 um, filter to vco)
.ends lf
