* vco: NMOS cross-coupled LC VCO core with a switchable tail-node filter (R9), 3-bit binary capacitor bank and
* a sliced lv-NMOS varactor at staggered DC levels (R2). The coil is the separate cell `coil`, instantiated
* beside this one in the decks (OUTP, OUTN, CTAP wired to the coil's ports of the same names).
*
* Ports: common mode and swing at ss / ff, from benches/vco.py (doc/runs/vco_ss.md, vco_ff.md; vco + coil +
* two cmlbuf loads; all 8 bands x 7 VTUNE points, both modes):
*   OUTP, OUTN  tank. Common mode 1.139 V (ss) / 1.258 V (ff) (= VDD at the centre tap). Differential amplitude
*               (peak of v(OUTP)-v(OUTN), = 2A of R9): ss 0.33-0.39 V, ff 0.40-0.47 V; pair Vth at its rest
*               point 0.508 V (ss) / 0.474 V (ff), so 2A <= Vth (ff fallback band 0 sits at Vth: 0.474 V).
*   CTAP        coil centre tap; tied to VDD inside by a metal strap (50 mOhm wire estimate) and decoupled.
*   VTUNE       DC control input (MOS gate leakage only), window 0.25 V .. VDD-0.25 V; f rises with VTUNE;
*               Kvco 230-540 MHz/V over bands and corners, see the run tables (the 2 f0 ripple the varactors put
*               on VTUNE is for the loop filter's C2 to absorb).
*   IREF        100 uA flowing in (bias block's PMOS mirror) into the NMOS diode Md: 0.608 V (ss) / 0.504 V (ff).
*   B0 B1 B2    CMOS band code, BAND = B2B1B0 = number of unit bank caps on; higher code = lower frequency;
*               the code also trims the tail current (2.2 mA + 75 uA x BAND).
*   TAIL_EN     CMOS: 1 = tail capacitor CT in (filter mode), 0 = fallback (CT floats behind Msw).
*   VDD, VSS    supply.
* At tt (doc/runs/vco_tt.md): Itail 2.50 mA in band 3 (2.2 mA band 0 .. 2.7 mA band 7), vco power 3.17 mW in
* band 3 with IREF (budget 3.6 mW); f(VMID) 4.01 GHz (band 0) .. 3.66 GHz (band 7), step about 50 MHz;
* alpha (CT only) 0.14 tt, 0.16 ff; tail ripple at 2 f0, filter/fallback, 0.11.
*
.subckt vco OUTP OUTN CTAP VTUNE IREF B0 B1 B2 TAIL_EN VDD VSS
*
* ---------------- supply of the tank: centre tap to VDD ----------------
* metal strap CTAP-VDD: a wire, not a designed resistor; its resistance estimate (50 mOhm of TopMetal, 20 um
* wide and 50 um long) stands in its place, as the wire-load capacitors do; and local decoupling of the tap
Rw_ctap CTAP VDD 0.05 $ wire resistance estimate: TopMetal strap from the centre tap to the VDD rail
XCdc CTAP VSS cap_cmim w=58u l=58u
*
* ---------------- cross-coupled pair ----------------
* W = 480 um at L = Lmin: 21.7 mS a device at the rest point at ss (band 3, 2.4 mA), so gm x Rp,diff/2 = 2.6
* with the coil's Rp,diff of 243 ohm, 1.9 with every tank loss (target 3 not met: doc/notes/vco-03); Lmin
* because a longer L lowers gm more than it saves in gds; 96 fingers of 5 um; drains (tank side) on the shared
* inner diffusions (the smaller area)
XM1 OUTP OUTN TAILN VSS sg13_lv_nmos w=480u l=0.13u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u
XM2 OUTN OUTP TAILN VSS sg13_lv_nmos w=480u l=0.13u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u
*
* ---------------- tail current mirror ----------------
* diode Md takes IREF = 100 uA; W/L = 4/0.5 (25 uA/um, same density as Mt)
XMd IREF IREF VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
* RC filter of the mirror gate: 20 kOhm and 3 pF (2.7 MHz) keep the diode's and IREF's noise off the tail
XRf IREF GT VSS rppd w=0.5u l=38.5u b=0
XCf GT VSS cap_cmim w=45u l=45u
* tail Mt: a base of 22 x Md = 2.2 mA (band 0) and three legs of 75, 150 and 300 uA switched in by B0, B1,
* B2, so Itail = 2.2 mA + 75 uA x BAND (2.7 mA in band 7): the tank's Rp grows as f^2 from band 7 to band 0, and
* this keeps the amplitude about equal over the bands (2A <= Vth up to ff in band 0, start-up margin at ss in
* band 7).
* L = 0.5 um (>= 2 Lmin) for flicker noise; fingers of 4 um (base, as the diode's) and 3 um (legs)
XMt TAILN GT VSS VSS sg13_lv_nmos w=88u l=0.5u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u
XMt0 TAILN GT ST0 VSS sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMt1 TAILN GT ST1 VSS sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
XMt2 TAILN GT ST2 VSS sg13_lv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u
* leg switches at the legs' sources: W = 10/10/20 um at Lmin, Ron 40-80 ohm, 6-12 mV at the leg's current
XSt0 ST0 B0 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XSt1 ST1 B1 VSS VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XSt2 ST2 B2 VSS VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
*
* ---------------- tail filter capacitor CT, damping resistor Rd and switch Msw (R9) ----------------
* CT = 75 pF at typ (68 pF at bcs) in all: tau = CT/(gm1+gm2+gmb1+gmb2) with the cycle's average conductances
* (about 50 mS at ff) gives alpha = 1 - exp(-T0/tau) <= 0.2 at ff (the bench prints alpha).
* CT alone makes the envelope squeg (doc/notes/vco-01-squegging.md). So CT is split: 9.4 pF (CT1a) straight
* onto Msw keeps the tail stiff at 2 f0 (2.2 ohm there, against 1/G of about 20 ohm), and the other 66 pF
* (CT1b..CT4) reach Msw through Rd = 30 ohm, whose zero at 1/(Rd x 66 pF) = 80 MHz damps the envelope/tail
* loop (about 125 MHz). The bench's tail_ripple_ratio shows the tail's 2 f0 ripple against fallback mode.
XCT1a TAILN CS cap_cmim w=79.2u l=79.2u
XCT1b TAILN CB cap_cmim w=79.2u l=79.2u
XCT2 TAILN CB cap_cmim w=112u l=112u
XCT3 TAILN CB cap_cmim w=112u l=112u
XCT4 TAILN CB cap_cmim w=112u l=112u
* Rd: rppd 100 um wide, 11.4 um long, 30 ohm (20 ohm still rang for 50 ns at ff in band 0)
XRd CB CS VSS rppd w=100u l=11.4u b=0
* Msw: W = 480 um at Lmin, Ron = 824 ohm.um / 480 um = 1.7 ohm at ss (<= 2 ohm); off, it leaves only its drain
* junction and overlap in series with CT on the tail
XMsw CS TAIL_EN VSS VSS sg13_lv_nmos w=480u l=0.13u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u
* keeps the floating plate side at VSS in fallback (DC only): 100 kOhm
XRcb CS VSS VSS rppd w=0.5u l=192u b=0
*
* ---------------- fixed tank capacitor ----------------
* differential MIM, 0.59 pF (1.18 pF on each side): sets the band centre; without it the tank sits near 4.6 GHz.
* Tuned with the band step so that band 0 and band 7 at VMID sit near 4.0 and 3.65 GHz at tt.
XCfix OUTP OUTN cap_cmim w=19.83u l=19.83u
*
* ---------------- 3-bit binary bank ----------------
* unit: OUTP - Cu - switch - Cu - OUTN, Cu = cap_cmim 8.42 x 8.42 um = 106 fF; switch W = 40 um (Ron about
* 20 ohm, Q of the unit about 40 at 3.8 GHz); bit k = 2^k units, caps and switch scaled together; one unit is a
* step of about 50 MHz (the off switch leaves about a third of Cu on the tank)
* both plates' inner nodes held at VSS by 20 kOhm rppd (DC only)
* bit 0 (1 unit)
XCb0p OUTP NB0P cap_cmim w=8.42u l=8.42u
XCb0n OUTN NB0N cap_cmim w=8.42u l=8.42u
XMb0 NB0P B0 NB0N VSS sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u
XRb0p NB0P VSS VSS rppd w=0.5u l=38.5u b=0
XRb0n NB0N VSS VSS rppd w=0.5u l=38.5u b=0
* bit 1 (2 units)
XCb1p OUTP NB1P cap_cmim w=11.91u l=11.91u
XCb1n OUTN NB1N cap_cmim w=11.91u l=11.91u
XMb1 NB1P B1 NB1N VSS sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u
XRb1p NB1P VSS VSS rppd w=0.5u l=38.5u b=0
XRb1n NB1N VSS VSS rppd w=0.5u l=38.5u b=0
* bit 2 (4 units)
XCb2p OUTP NB2P cap_cmim w=16.84u l=16.84u
XCb2n OUTN NB2N cap_cmim w=16.84u l=16.84u
XMb2 NB2P B2 NB2N VSS sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u
XRb2p NB2P VSS VSS rppd w=0.5u l=38.5u b=0
XRb2n NB2N VSS VSS rppd w=0.5u l=38.5u b=0
*
* ---------------- varactor: lv NMOS (rfmode=1), four slices at staggered gate bias ----------------
* Each device: gate on the tank side, source/drain on VTUNE, bulk VSS: C falls as VTUNE rises past
* Vgate - Vth (about 0.4 V with body effect). Slice gate biases VDD, 0.82, 0.66 and 0.50 x VDD put the C-V steps near
* 0.80, 0.58, 0.39 and 0.20 V of VTUNE (at tt), so the sum is near linear over the landing range (R2);
* slice sizes 13/6/6/6 devices a side, weighted to the top where the last step tails off.
* Each device W = 10 um (3 fingers of 3.3 um), L = 0.25 um (Cmax/Cmin about 3, Cmax about 34 fF). The kit's rf
* model gives every instance a fixed gate access resistance (rgo = 40 ohm), so one wide device would have a Q of
* about 14; as separate 10 um cells, each with its own gate strap, Q is about 25 at 3.8 GHz.
* slice A: gate bias = tank common mode (VDD), gates straight on the tank
XVAp0 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp1 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp2 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp3 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp4 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp5 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp6 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp7 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp8 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp9 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp10 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp11 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp12 VTUNE OUTP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn0 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn1 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn2 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn3 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn4 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn5 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn6 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn7 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn8 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn9 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn10 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn11 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn12 VTUNE OUTN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
* bias divider for slices B, C, D: 100 kOhm of rppd (12 uA), taps at 0.82, 0.66, 0.50 x VDD, each decoupled
XRd1 VDD VB1 VSS rppd w=0.5u l=34.5u b=0
XRd2 VB1 VB2 VSS rppd w=0.5u l=30.7u b=0
XRd3 VB2 VB3 VSS rppd w=0.5u l=30.7u b=0
XRd4 VB3 VSS VSS rppd w=0.5u l=96.1u b=0
XCd1 VB1 VSS cap_cmim w=26u l=26u
XCd2 VB2 VSS cap_cmim w=26u l=26u
XCd3 VB3 VSS cap_cmim w=26u l=26u
* slice B (0.82 VDD): coupling cap 5 x the slice's Cmax, 30 kOhm gate resistors
XCBp OUTP GBP cap_cmim w=26.1u l=26.1u
XCBn OUTN GBN cap_cmim w=26.1u l=26.1u
XRBp VB1 GBP VSS rppd w=0.5u l=57.6u b=0
XRBn VB1 GBN VSS rppd w=0.5u l=57.6u b=0
XVBp0 VTUNE GBP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBp1 VTUNE GBP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBp2 VTUNE GBP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBp3 VTUNE GBP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBp4 VTUNE GBP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBp5 VTUNE GBP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBn0 VTUNE GBN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBn1 VTUNE GBN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBn2 VTUNE GBN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBn3 VTUNE GBN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBn4 VTUNE GBN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBn5 VTUNE GBN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
* slice C (0.66 VDD)
XCCp OUTP GCP cap_cmim w=26.1u l=26.1u
XCCn OUTN GCN cap_cmim w=26.1u l=26.1u
XRCp VB2 GCP VSS rppd w=0.5u l=57.6u b=0
XRCn VB2 GCN VSS rppd w=0.5u l=57.6u b=0
XVCp0 VTUNE GCP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCp1 VTUNE GCP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCp2 VTUNE GCP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCp3 VTUNE GCP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCp4 VTUNE GCP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCp5 VTUNE GCP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCn0 VTUNE GCN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCn1 VTUNE GCN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCn2 VTUNE GCN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCn3 VTUNE GCN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCn4 VTUNE GCN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCn5 VTUNE GCN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
* slice D (0.50 VDD)
XCDp OUTP GDP cap_cmim w=26.1u l=26.1u
XCDn OUTN GDN cap_cmim w=26.1u l=26.1u
XRDp VB3 GDP VSS rppd w=0.5u l=57.6u b=0
XRDn VB3 GDN VSS rppd w=0.5u l=57.6u b=0
XVDp0 VTUNE GDP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDp1 VTUNE GDP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDp2 VTUNE GDP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDp3 VTUNE GDP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDp4 VTUNE GDP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDp5 VTUNE GDP VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDn0 VTUNE GDN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDn1 VTUNE GDN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDn2 VTUNE GDN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDn3 VTUNE GDN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDn4 VTUNE GDN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDn5 VTUNE GDN VTUNE VSS sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
*
* ---------------- wire load estimates ----------------
* tank nets: about 50 um from the pair to the coil and across the bank/varactor rows, 0.2 fF/um
Cw1 OUTP VSS 10f
Cw2 OUTN VSS 10f
* tail: pair sources to Mt and CT, about 50 um
Cw3 TAILN VSS 10f
Cw4 CB VSS 5f
Cw4b CS VSS 2f
Cw5 GT VSS 2f
Cw5a ST0 VSS 1f
Cw5b ST1 VSS 1f
Cw5c ST2 VSS 1f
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
