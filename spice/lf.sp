* ======================================================================================================================
* lf.sp  Third-order passive loop filter, rppd and cap_cmim
* ======================================================================================================================
.subckt lf VCP VTUNE VSS

* ---------------- zero: R1 and C1 ----------------
XR1 VCP nz VSS rppd w=1u l=16.45u b=0 $ R1 4.29 kohm: centres fc on 1.41 MHz; 1 um wide as the bias's RB, so the resistor corner cancels in Icp*R1
XC1A nz VSS cap_cmim w=147.7u l=147.7u $ C1 = 4 x 32.7 pF: zero at fc/5
XC1B nz VSS cap_cmim w=147.7u l=147.7u $ C1, second quarter
XC1C nz VSS cap_cmim w=147.7u l=147.7u $ C1, third quarter
XC1D nz VSS cap_cmim w=147.7u l=147.7u $ C1, fourth quarter

* ---------------- ripple pole: C2 ----------------
XC2 VCP VSS cap_cmim w=43.85u l=43.85u $ C2 2.91 pF = C1/45: with C3 and the varactors' load, ripple pole near 7.7 MHz

* ---------------- third pole: R3 and C3 ----------------
* The varactors load VTUNE with 1.2 to 1.9 pF over the landing range, more than C3 itself, so R3 is sized for
* C3 with that load: the pole sits near 15 fc.
XR3 VCP VTUNE VSS rppd w=1u l=13.4u b=0 $ R3 3.51 kohm: with C3 and the VCO's 1.5 pF, pole at 21 MHz
XC3 VTUNE VSS cap_cmim w=19.3u l=19.3u $ C3 0.56 pF: steadies the pole against the varactors' 1.2 to 1.9 pF

* ---------------- wire load estimates ----------------
Cwnz nz VSS 60f $ about 300 um across the C1 array
Cwvcp VCP VSS 20f $ about 100 um from the pump to C2
Cwvt VTUNE VSS 40f $ about 200 um from C3 to the varactors
.ends lf
