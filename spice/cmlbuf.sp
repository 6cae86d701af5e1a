* cmlbuf: CML buffer between the VCO tank and a CML clock input (two instances: one drives div23_cml, one
* drives quadgen). AC-coupled from the tank (R8), its own gate bias, NMOS pair, rppd loads, 1 mA tail from VBN.
*
* Ports (benches/vco.py: two instances on the vco tank, each output loaded by a 15 fF stand-in of the next stage's
* clock pair a side; band 3, VMID, filter mode; doc/runs/vco_<corner>.md):
*   INP, INN    from the tank (OUTP/OUTN of vco): DC blocked here; common mode VDD, single-ended swing half the
*               tank's differential amplitude: ss 0.17-0.20 V, ff 0.20-0.24 V peak.
*   OUTP, OUTN  differential CML clock out: common mode 0.765 V (ss) / 0.911 V (ff) (0.830 V tt);
*               single-ended swing 0.24 V (ss) / 0.28 V (ff) peak (0.27 V tt).
*   VBN         gate voltage of CML tails (bias block's replica: W = 2 um, L = 0.5 um carries 100 uA); in the
*               bench a unit-tail diode fed 100 uA.
*   VDD, VSS    supply
* Power at tt: 1.22 mW a buffer (1.0 mA tail + 9 uA gate-bias divider at 1.2 V).
.subckt cmlbuf INP INN OUTP OUTN VBN VDD VSS
* --- AC coupling from the tank: 100 fF against about 20 fF of gate load keeps 83 % of the tank swing
XCcp INP GP cap_cmim w=8.2u l=8.2u
XCcn INN GN cap_cmim w=8.2u l=8.2u
* --- own gate bias VG = 0.85 VDD from an rppd divider (130 kOhm, about 9 uA): leaves the tail 0.3-0.4 V of
* headroom over all corners (VBN is 0.77 V at ss)
XRb1 VDD VG VSS rppd w=0.5u l=37.5u b=0
XRb2 VG VSS VSS rppd w=0.5u l=212.5u b=0
* decoupling of the bias tap, so the two gate resistors see a quiet node
XCvg VG VSS cap_cmim w=20u l=20u
* gate resistors: 25 kOhm each; with 100 fF the coupling high-pass sits at 64 MHz, far below 3.8 GHz, and the
* pair loads the tank with only about 25 kOhm per side
XRgp VG GP VSS rppd w=0.5u l=48u b=0
XRgn VG GN VSS rppd w=0.5u l=48u b=0
* --- switching pair: W = 20 um at L = Lmin switches 1 mA with about 0.3 V differential and adds only
* about 25 fF of gate load to the tank through the coupling cap
XM1 OUTN GP TL VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XM2 OUTP GN TL VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* --- loads: rppd w = 2 um, l = 5.4 um, 730 ohm at tt, 810 ohm at ss (wcs): the tail gives 0.92 mA at ss (it sits
* at 0.32 V), so the output common mode is 1.14 - 0.46 x 0.81 = 0.77 V at ss (R8); 2 um wide for 0.5 mA
XRL1 VDD OUTP VSS rppd w=2u l=5.4u b=0
XRL2 VDD OUTN VSS rppd w=2u l=5.4u b=0
* --- tail: 1 mA from VBN, W = 20 um, L = 0.5 um (the project's 1 mA tail, 10 x the unit tail)
XMt TL VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* --- wire load estimates
Cw1 GP VSS 2f
Cw2 GN VSS 2f
Cw3 TL VSS 2f
Cw4 VG VSS 1f
* outputs run about 50 um to the next stage: 0.2 fF/um
Cw5 OUTP VSS 10f
Cw6 OUTN VSS 10f
.ends cmlbuf
