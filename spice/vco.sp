* ======================================================================================================================
* vco.sp  NMOS cross-coupled LC VCO with switchable tail filter
* ======================================================================================================================
.subckt vco OUTP OUTN CTAP VTUNE IREF B0 B1 B2 TAIL_EN VDD VSS

* ------------------------------------------------------------------------------------------------------------------
* Centre tap
* ------------------------------------------------------------------------------------------------------------------
* The strap is a wire, so its 50 mOhm estimate stands in as the wire-load capacitors do.
Rw_ctap  CTAP    VDD     0.05                                                                                         $ TopMetal strap, 20 um wide, 50 um long
XCdc     CTAP    VSS     cap_cmim w=58u l=58u                                                                         $ local decoupling of the tap

* ------------------------------------------------------------------------------------------------------------------
* Cross-coupled pair
* ------------------------------------------------------------------------------------------------------------------
* A longer L costs more gm than it saves in gds. gm x Rp,diff/2 is 2.6 against the coil and 1.9 against the
* whole tank at ss, short of 3 (doc/notes/vco-03-start-up-margin.md).
XM1      OUTP    OUTN    TAILN   VSS     sg13_lv_nmos w=480u l=0.13u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u      $ 21.7 mS at ss in band 3; drains on the inner diffusions
XM2      OUTN    OUTP    TAILN   VSS     sg13_lv_nmos w=480u l=0.13u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u      $ as XM1

* ------------------------------------------------------------------------------------------------------------------
* Tail mirror
* ------------------------------------------------------------------------------------------------------------------
XMd      IREF    IREF    VSS     VSS     sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u            $ IREF = 100 uA at 25 uA/um, as Mt
XRf      IREF    GT      VSS     rppd w=0.5u l=38.5u b=0                                                              $ 20 kOhm gate filter
XCf      GT      VSS     cap_cmim w=45u l=45u                                                                         $ 3 pF, 2.7 MHz corner keeps IREF noise off the tail

* Itail = 2.2 mA + 75 uA x BAND. The tank's Rp rises as f^2 towards band 0, so the code trims the current to
* hold the amplitude near Vth in band 0 at ff and keep start-up margin in band 7 at ss.
XMt      TAILN   GT      VSS     VSS     sg13_lv_nmos w=88u l=0.5u ng=22 as=17.92p ad=16.72p ps=105u pd=96.36u        $ 22 x Md = 2.2 mA; L = 0.5 um for flicker noise
XMt0     TAILN   GT      ST0     VSS     sg13_lv_nmos w=3u l=0.5u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u            $ 75 uA leg
XMt1     TAILN   GT      ST1     VSS     sg13_lv_nmos w=6u l=0.5u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u           $ 150 uA leg
XMt2     TAILN   GT      ST2     VSS     sg13_lv_nmos w=12u l=0.5u ng=4 as=3.18p ad=2.28p ps=20.12u pd=13.52u         $ 300 uA leg

* leg switches
XSt0     ST0     B0      VSS     VSS     sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u          $ Ron 80 ohm, 6 mV at the leg current
XSt1     ST1     B1      VSS     VSS     sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u          $ Ron 80 ohm, 12 mV
XSt2     ST2     B2      VSS     VSS     sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u          $ Ron 40 ohm, 12 mV

* ------------------------------------------------------------------------------------------------------------------
* Tail filter CT, damping Rd and switch Msw
* ------------------------------------------------------------------------------------------------------------------
* CT alone made the envelope squeg (doc/notes/vco-01-squegging.md). The 66 pF reach Msw through Rd, whose zero
* at 80 MHz damps the envelope and tail loop, and CT1a holds the tail stiff at 2 f0 (2.2 ohm there).
* CT in all is 75 pF at typ, 68 pF at bcs, for alpha <= 0.2 with the cycle's conductances at ff.
XCT1a    TAILN   CS      cap_cmim w=79.2u l=79.2u                                                                     $ 9.4 pF straight onto Msw
XCT1b    TAILN   CB      cap_cmim w=79.2u l=79.2u                                                                     $ 66 pF in all behind Rd
XCT2     TAILN   CB      cap_cmim w=112u l=112u
XCT3     TAILN   CB      cap_cmim w=112u l=112u
XCT4     TAILN   CB      cap_cmim w=112u l=112u
XRd      CB      CS      VSS     rppd w=100u l=11.4u b=0                                                              $ 30 ohm; 20 ohm still rang for 50 ns at ff in band 0
XMsw     CS      TAIL_EN VSS     VSS     sg13_lv_nmos w=480u l=0.13u ng=96 as=92.7p ad=91.2p ps=527.1u pd=516.5u      $ Ron 1.7 ohm at ss; off, only its junction stays on the tail
XRcb     CS      VSS     VSS     rppd w=0.5u l=192u b=0                                                               $ 100 kOhm holds the floating plate in fallback

* ------------------------------------------------------------------------------------------------------------------
* Fixed tank capacitor
* ------------------------------------------------------------------------------------------------------------------
XCfix    OUTP    OUTN    cap_cmim w=19.83u l=19.83u                                                                   $ 0.59 pF puts band 0 and band 7 near 4.0 and 3.65 GHz at VMID, tt

* ------------------------------------------------------------------------------------------------------------------
* Binary bank
* ------------------------------------------------------------------------------------------------------------------
* Unit: OUTP, Cu, switch, Cu, OUTN with Cu = 106 fF, one step of about 50 MHz (the off switch leaves about a
* third of Cu on the tank). Bit k is 2^k units, caps and switch scaled together, inner plates at VSS through
* 20 kOhm.
XCb0p    OUTP    NB0P    cap_cmim w=8.42u l=8.42u                                                                     $ Cu
XCb0n    OUTN    NB0N    cap_cmim w=8.42u l=8.42u                                                                     $ Cu
XMb0     NB0P    B0      NB0N    VSS     sg13_lv_nmos w=40u l=0.13u ng=8 as=9.1p ad=7.6p ps=53.64u pd=43.04u          $ Ron 20 ohm, unit Q about 40
XRb0p    NB0P    VSS     VSS     rppd w=0.5u l=38.5u b=0
XRb0n    NB0N    VSS     VSS     rppd w=0.5u l=38.5u b=0

XCb1p    OUTP    NB1P    cap_cmim w=11.91u l=11.91u                                                                   $ 2 Cu
XCb1n    OUTN    NB1N    cap_cmim w=11.91u l=11.91u                                                                   $ 2 Cu
XMb1     NB1P    B1      NB1N    VSS     sg13_lv_nmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u       $ 2 x bit 0
XRb1p    NB1P    VSS     VSS     rppd w=0.5u l=38.5u b=0
XRb1n    NB1N    VSS     VSS     rppd w=0.5u l=38.5u b=0

XCb2p    OUTP    NB2P    cap_cmim w=16.84u l=16.84u                                                                   $ 4 Cu
XCb2n    OUTN    NB2N    cap_cmim w=16.84u l=16.84u                                                                   $ 4 Cu
XMb2     NB2P    B2      NB2N    VSS     sg13_lv_nmos w=160u l=0.13u ng=32 as=31.9p ad=30.4p ps=182.8u pd=172.2u      $ 4 x bit 0
XRb2p    NB2P    VSS     VSS     rppd w=0.5u l=38.5u b=0
XRb2n    NB2N    VSS     VSS     rppd w=0.5u l=38.5u b=0

* ------------------------------------------------------------------------------------------------------------------
* Varactor slices
* ------------------------------------------------------------------------------------------------------------------
* Gates on the tank side, source and drain on VTUNE, so C falls as VTUNE rises. Slice gates biased at VDD,
* 0.82, 0.66 and 0.50 VDD put the C-V steps near 0.80, 0.58, 0.39 and 0.20 V of VTUNE at tt, which keeps the
* sum near linear over the landing range. Each device is its own 10 um cell with its own gate strap, because
* the kit's rf model puts a fixed 40 ohm gate resistance on every instance (doc/notes/vco-02).
* rfmode=1 stays (doc/notes/vco-04-varactor-model.md).

* slice A: gates on the tank, 13 a side (weighted to the top, where the last step tails off)
XVAp0    VTUNE   OUTP    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u $ Cmax 34 fF, Cmax/Cmin about 3, Q about 23
XVAp1    VTUNE   OUTP    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp2    VTUNE   OUTP    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp3    VTUNE   OUTP    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp4    VTUNE   OUTP    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp5    VTUNE   OUTP    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp6    VTUNE   OUTP    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp7    VTUNE   OUTP    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp8    VTUNE   OUTP    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp9    VTUNE   OUTP    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp10   VTUNE   OUTP    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp11   VTUNE   OUTP    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAp12   VTUNE   OUTP    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn0    VTUNE   OUTN    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn1    VTUNE   OUTN    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn2    VTUNE   OUTN    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn3    VTUNE   OUTN    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn4    VTUNE   OUTN    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn5    VTUNE   OUTN    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn6    VTUNE   OUTN    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn7    VTUNE   OUTN    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn8    VTUNE   OUTN    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn9    VTUNE   OUTN    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn10   VTUNE   OUTN    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn11   VTUNE   OUTN    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVAn12   VTUNE   OUTN    VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u

* slice bias: 100 kOhm divider, taps at 0.82, 0.66 and 0.50 VDD
XRd1     VDD     VB1     VSS     rppd w=0.5u l=34.5u b=0
XRd2     VB1     VB2     VSS     rppd w=0.5u l=30.7u b=0
XRd3     VB2     VB3     VSS     rppd w=0.5u l=30.7u b=0
XRd4     VB3     VSS     VSS     rppd w=0.5u l=96.1u b=0
XCd1     VB1     VSS     cap_cmim w=26u l=26u                                                                         $ tap decoupling, 1 pF
XCd2     VB2     VSS     cap_cmim w=26u l=26u
XCd3     VB3     VSS     cap_cmim w=26u l=26u

* The slices' gates recover from a VTUNE step through the 30 kOhm and the divider's taps, which takes over
* 100 ns (doc/runs/vco_staircase_tt.md).

* slice B at 0.82 VDD, 6 a side
XCBp     OUTP    GBP     cap_cmim w=26.1u l=26.1u                                                                     $ 5 x the slice's Cmax
XCBn     OUTN    GBN     cap_cmim w=26.1u l=26.1u
XRBp     VB1     GBP     VSS     rppd w=0.5u l=57.6u b=0                                                              $ 30 kOhm gate bias
XRBn     VB1     GBN     VSS     rppd w=0.5u l=57.6u b=0
XVBp0    VTUNE   GBP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBp1    VTUNE   GBP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBp2    VTUNE   GBP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBp3    VTUNE   GBP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBp4    VTUNE   GBP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBp5    VTUNE   GBP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBn0    VTUNE   GBN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBn1    VTUNE   GBN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBn2    VTUNE   GBN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBn3    VTUNE   GBN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBn4    VTUNE   GBN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVBn5    VTUNE   GBN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u

* slice C at 0.66 VDD
XCCp     OUTP    GCP     cap_cmim w=26.1u l=26.1u
XCCn     OUTN    GCN     cap_cmim w=26.1u l=26.1u
XRCp     VB2     GCP     VSS     rppd w=0.5u l=57.6u b=0
XRCn     VB2     GCN     VSS     rppd w=0.5u l=57.6u b=0
XVCp0    VTUNE   GCP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCp1    VTUNE   GCP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCp2    VTUNE   GCP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCp3    VTUNE   GCP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCp4    VTUNE   GCP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCp5    VTUNE   GCP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCn0    VTUNE   GCN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCn1    VTUNE   GCN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCn2    VTUNE   GCN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCn3    VTUNE   GCN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCn4    VTUNE   GCN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVCn5    VTUNE   GCN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u

* slice D at 0.50 VDD
XCDp     OUTP    GDP     cap_cmim w=26.1u l=26.1u
XCDn     OUTN    GDN     cap_cmim w=26.1u l=26.1u
XRDp     VB3     GDP     VSS     rppd w=0.5u l=57.6u b=0
XRDn     VB3     GDN     VSS     rppd w=0.5u l=57.6u b=0
XVDp0    VTUNE   GDP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDp1    VTUNE   GDP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDp2    VTUNE   GDP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDp3    VTUNE   GDP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDp4    VTUNE   GDP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDp5    VTUNE   GDP     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDn0    VTUNE   GDN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDn1    VTUNE   GDN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDn2    VTUNE   GDN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDn3    VTUNE   GDN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDn4    VTUNE   GDN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u
XVDn5    VTUNE   GDN     VTUNE   VSS     sg13_lv_nmos w=10u l=0.25u ng=3 rfmode=1 as=2.4p ad=2.4p ps=14.77u pd=14.77u

* ------------------------------------------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------------------------------------------
Cw1      OUTP    VSS     10f                                                                                          $ 50 um, pair to coil and across the rows
Cw2      OUTN    VSS     10f
Cw3      TAILN   VSS     10f                                                                                          $ 50 um, pair to Mt and CT
Cw4      CB      VSS     5f
Cw4b     CS      VSS     2f
Cw5      GT      VSS     2f
Cw5a     ST0     VSS     1f
Cw5b     ST1     VSS     1f
Cw5c     ST2     VSS     1f
Cw6      NB0P    VSS     1f
Cw7      NB0N    VSS     1f
Cw8      NB1P    VSS     1f
Cw9      NB1N    VSS     1f
Cw10     NB2P    VSS     2f
Cw11     NB2N    VSS     2f
Cw12     VB1     VSS     1f
Cw13     VB2     VSS     1f
Cw14     VB3     VSS     1f
Cw15     GBP     VSS     1f
Cw16     GBN     VSS     1f
Cw17     GCP     VSS     1f
Cw18     GCN     VSS     1f
Cw19     GDP     VSS     1f
Cw20     GDN     VSS     1f
Cw21     VTUNE   VSS     20f                                                                                          $ 100 um along the varactor row
.ends vco
