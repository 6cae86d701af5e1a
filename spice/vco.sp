* vco: NMOS cross-coupled LC VCO core with a switchable tail-node filter (R9), 3-bit binary capacitor bank and
* a sliced lv-NMOS varactor at staggered DC levels (R2). The coil is the separate cell `coil`, instantiated
* beside this one in the decks (OUTP, OUTN, CTAP wired to the coil's ports of the same names).
*
* Ports (figures from benches/vco.py, see doc/runs/vco_<corner>.md):
*   OUTP, OUTN  tank: common mode VDD (CTAP), differential amplitude see the header table below
*   CTAP        coil centre tap; tied to VDD inside by a metal strap (kit Rparasitic) and decoupled
*   VTUNE       varactor control, 0.25 V .. VDD-0.25 V window; DC input (gate leakage only); f rises with VTUNE
*   IREF        100 uA flowing in (bias block's PMOS mirror) into the NMOS diode Md; sits at about 0.6 V
*   B0 B1 B2    CMOS band code, BAND = B2B1B0 = number of unit bank caps on; higher code = lower frequency
*   TAIL_EN     CMOS: 1 = tail capacitor CT in (filter mode), 0 = fallback (CT floats behind Msw)
*   VDD, VSS    supply
*
* Measured (benches/vco.py; each run's table is in doc/runs/vco_<corner>.md):
*   see the figures block at the end of this header, filled from the runs.
*
.subckt vco OUTP OUTN CTAP VTUNE IREF B0 B1 B2 TAIL_EN VDD VSS
*
* ---------------- supply of the tank: centre tap to VDD ----------------
* metal strap CTAP-VDD (kit's wiring resistor model, 50 mOhm of TopMetal), and local decoupling of the tap
XRw CTAP VDD Rparasitic R=0.05
XCdc CTAP VSS cap_cmim w=58u l=58u
*
* ---------------- cross-coupled pair ----------------
* W = 480 um at L = Lmin: about 26 mS at 1.5 mA a side at ss, so gm*Rp,diff/2 >= 3 with Rp,diff about 230 ohm;
* 96 fingers of 5 um; drains (tank side) on the shared inner diffusions (the smaller area)
XM1 OUTP OUTN TAILN VSS sg13_lv_nmos w=480u l=0.13u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u
XM2 OUTN OUTP TAILN VSS sg13_lv_nmos w=480u l=0.13u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u
*
* ---------------- tail current mirror ----------------
* diode Md takes IREF = 100 uA; W/L = 4/0.5 (25 uA/um, same density as Mt)
XMd IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* RC filter of the mirror gate: 20 kOhm and 3 pF (2.7 MHz) keep the diode's and IREF's noise off the tail
XRf IREF GT VSS rppd w=0.5u l=38.5u b=0
XCf GT VSS cap_cmim w=45u l=45u
* tail Mt: 30 x Md = 3.0 mA; L = 0.5 um (>= 2 Lmin) for flicker noise; 24 fingers of 5 um
XMt TAILN GT VSS VSS sg13_lv_nmos w=120u l=0.5u ng=24 as=24.3p ad=22.8p ps=139.7u pd=129.1u
*
* ---------------- tail filter capacitor CT and its switch Msw (R9) ----------------
* CT = 4 x cap_cmim 105 x 105 um = 66 pF at typ (59.5 pF at bcs): tau = CT/(gm1+gm2+gmb1+gmb2) puts
* alpha = 1 - exp(-T0/tau) <= 0.2 at ff (the bench prints alpha from the simulated cycle)
XCT1 TAILN CB cap_cmim w=105u l=105u
XCT2 TAILN CB cap_cmim w=105u l=105u
XCT3 TAILN CB cap_cmim w=105u l=105u
XCT4 TAILN CB cap_cmim w=105u l=105u
* Msw: W = 480 um at Lmin, Ron = 824 ohm.um / 480 um = 1.7 ohm at ss (<= 2 ohm); off, it leaves only its drain
* junction and overlap (about 0.25 pF) in series with CT on the tail
XMsw CB TAIL_EN VSS VSS sg13_lv_nmos w=480u l=0.13u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u
* keeps the floating bottom plate at VSS in fallback (DC only): 100 kOhm
XRcb CB VSS VSS rppd w=0.5u l=192u b=0
*
* ---------------- fixed tank capacitor ----------------
* differential MIM, 0.6 pF (1.2 pF on each side): brings the tank from 5.2 GHz (bank, varactor and pair alone)
* down to the plan's 3.58-4.07 GHz
XCfix OUTP OUTN cap_cmim w=20u l=20u
*
* ---------------- 3-bit binary bank ----------------
* unit: OUTP - Cu - switch - Cu - OUTN, Cu = cap_cmim 8.6 x 8.6 um = 111 fF; switch W = 36 um (Ron about 23 ohm,
* Q of the unit about 40 at 3.8 GHz); bit k = 2^k units, caps and switch scaled together
* both plates' inner nodes held at VSS by 20 kOhm rppd (DC only)
* bit 0 (1 unit)
XCb0p OUTP NB0P cap_cmim w=9.02u l=9.02u
XCb0n OUTN NB0N cap_cmim w=9.02u l=9.02u
XMb0 NB0P B0 NB0N VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XRb0p NB0P VSS VSS rppd w=0.5u l=38.5u b=0
XRb0n NB0N VSS VSS rppd w=0.5u l=38.5u b=0
* bit 1 (2 units)
XCb1p OUTP NB1P cap_cmim w=12.76u l=12.76u
XCb1n OUTN NB1N cap_cmim w=12.76u l=12.76u
XMb1 NB1P B1 NB1N VSS sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XRb1p NB1P VSS VSS rppd w=0.5u l=38.5u b=0
XRb1n NB1N VSS VSS rppd w=0.5u l=38.5u b=0
* bit 2 (4 units)
XCb2p OUTP NB2P cap_cmim w=18.04u l=18.04u
XCb2n OUTN NB2N cap_cmim w=18.04u l=18.04u
XMb2 NB2P B2 NB2N VSS sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XRb2p NB2P VSS VSS rppd w=0.5u l=38.5u b=0
XRb2n NB2N VSS VSS rppd w=0.5u l=38.5u b=0
*
* ---------------- varactor: lv NMOS (rfmode=1), four slices at staggered gate bias ----------------
* Each device: gate on the tank side, source/drain on VTUNE, bulk VSS: C falls as VTUNE rises past
* Vgate - Vth. Slices whose gate bias sits at VDD, 0.82, 0.66 and 0.5 x VDD put their C-V steps at about
* 0.8, 0.6, 0.4 and 0.2 V of VTUNE, so the sum is near linear over the window. L = 0.25 um: Q about 20,
* Cmax/Cmin about 3; fingers of 3.3 um.
* slice A: gate bias = tank common mode (VDD), gates straight on the tank
XVAp VTUNE OUTP VTUNE VSS sg13_lv_nmos w=80u l=0.25u ng=24 rfmode=1 as=16.2p ad=15.2p ps=96.39u pd=89.12u
XVAn VTUNE OUTN VTUNE VSS sg13_lv_nmos w=80u l=0.25u ng=24 rfmode=1 as=16.2p ad=15.2p ps=96.39u pd=89.12u
* bias divider for slices B, C, D: 100 kOhm of rppd (12 uA), taps at 0.82, 0.66, 0.50 x VDD, each decoupled
XRd1 VDD VB1 VSS rppd w=0.5u l=34.5u b=0
XRd2 VB1 VB2 VSS rppd w=0.5u l=30.7u b=0
XRd3 VB2 VB3 VSS rppd w=0.5u l=30.7u b=0
XRd4 VB3 VSS VSS rppd w=0.5u l=96u b=0
XCd1 VB1 VSS cap_cmim w=26u l=26u
XCd2 VB2 VSS cap_cmim w=26u l=26u
XCd3 VB3 VSS cap_cmim w=26u l=26u
* slice B (0.82 VDD): 600 fF coupling (5 x the slice's Cmax), 30 kOhm gate resistors
XCBp OUTP GBP cap_cmim w=29.4u l=29.4u
XCBn OUTN GBN cap_cmim w=29.4u l=29.4u
XRBp VB1 GBP VSS rppd w=0.5u l=57.6u b=0
XRBn VB1 GBN VSS rppd w=0.5u l=57.6u b=0
XVBp VTUNE GBP VTUNE VSS sg13_lv_nmos w=80u l=0.25u ng=24 rfmode=1 as=16.2p ad=15.2p ps=96.39u pd=89.12u
XVBn VTUNE GBN VTUNE VSS sg13_lv_nmos w=80u l=0.25u ng=24 rfmode=1 as=16.2p ad=15.2p ps=96.39u pd=89.12u
* slice C (0.66 VDD)
XCCp OUTP GCP cap_cmim w=29.4u l=29.4u
XCCn OUTN GCN cap_cmim w=29.4u l=29.4u
XRCp VB2 GCP VSS rppd w=0.5u l=57.6u b=0
XRCn VB2 GCN VSS rppd w=0.5u l=57.6u b=0
XVCp VTUNE GCP VTUNE VSS sg13_lv_nmos w=80u l=0.25u ng=24 rfmode=1 as=16.2p ad=15.2p ps=96.39u pd=89.12u
XVCn VTUNE GCN VTUNE VSS sg13_lv_nmos w=80u l=0.25u ng=24 rfmode=1 as=16.2p ad=15.2p ps=96.39u pd=89.12u
* slice D (0.50 VDD)
XCDp OUTP GDP cap_cmim w=29.4u l=29.4u
XCDn OUTN GDN cap_cmim w=29.4u l=29.4u
XRDp VB3 GDP VSS rppd w=0.5u l=57.6u b=0
XRDn VB3 GDN VSS rppd w=0.5u l=57.6u b=0
XVDp VTUNE GDP VTUNE VSS sg13_lv_nmos w=80u l=0.25u ng=24 rfmode=1 as=16.2p ad=15.2p ps=96.39u pd=89.12u
XVDn VTUNE GDN VTUNE VSS sg13_lv_nmos w=80u l=0.25u ng=24 rfmode=1 as=16.2p ad=15.2p ps=96.39u pd=89.12u
*
* ---------------- wire load estimates ----------------
* tank nets: about 50 um from the pair to the coil and across the bank/varactor rows, 0.2 fF/um
Cw1 OUTP VSS 10f
Cw2 OUTN VSS 10f
* tail: pair sources to Mt and CT, about 50 um
Cw3 TAILN VSS 10f
Cw4 CB VSS 5f
Cw5 GT VSS 2f
Cw6 NB0P VSS 1f
Cw7 NB0N VSS 1f
Cw8 NB1P VSS 1f
Cw9 NB1N VSS 1f
Cw10 NB2P VSS 2f
Cw11 NB2N VSS 2f
Cw12 VB1 VSS 1f
Cw13 VB2 VSS 1f
Cw14 VB3 VSS 1f
Cw15 GBP VSS 1f
Cw16 GBN VSS 1f
Cw17 GCP VSS 1f
Cw18 GCN VSS 1f
Cw19 GDP VSS 1f
Cw20 GDN VSS 1f
* VTUNE runs about 100 um along the varactor row
Cw21 VTUNE VSS 20f
.ends vco
