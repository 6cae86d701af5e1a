* ----------------------------------------------------------------------------------------------------
* quadgen.sp: CML divide-by-two with four CML-to-CMOS quadrature outputs
* ----------------------------------------------------------------------------------------------------
.subckt quadgen CKP CKN VBN IP IN QP QN VDD VSS

* ---- clock coupling and bias: the latches see CKP and CKN through MIMs, re-biased at ckb ----
XCckp gckp CKP cap_cmim w=20u l=20u
XCckn gckn CKN cap_cmim w=20u l=20u
XRckp ckb gckp VSS rppd w=0.5u l=38u b=0
XRckn ckb gckn VSS rppd w=0.5u l=38u b=0
XRcb1 VDD ckb VSS rppd w=0.5u l=40u b=0
XRcb2 ckb VSS VSS rppd w=0.5u l=70u b=0
XCcb ckb VSS cap_cmim w=25u l=25u

* ---- latch lm: master, transparent while CKP is low, fed by the inverted slave ----
XMlmt tlm VBN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=12.12u pd=1.52u $ 500 uA, five unit tails of 2/0.5 um
XMlmcs slm gckn tlm VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u $ wide, so the tail keeps headroom under a 0.7 V clock common mode at ss
XMlmch hlm gckp tlm VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u $ as XMlmcs
XMlmd1 mn sn slm VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ 8 um at low current density for gain at ss
XMlmd2 mp sp slm VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ as XMlmd1
XMlmx1 mp mn hlm VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ regenerates within half an input period
XMlmx2 mn mp hlm VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ as XMlmx1
XRlmp VDD mp VSS rppd w=1u l=4u b=0 $ about 1.1 kohm at tt, 0.55 V of swing
XRlmn VDD mn VSS rppd w=1u l=4u b=0 $ as XRlmp

* ---- latch ls: slave, transparent while CKP is high, sized as latch lm ----
XMlst tls VBN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=12.12u pd=1.52u
XMlscs sls gckp tls VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u
XMlsch hls gckn tls VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u
XMlsd1 sn mp sls VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u
XMlsd2 sp mn sls VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u
XMlsx1 sp sn hls VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u
XMlsx2 sn sp hls VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u
XRlsp VDD sp VSS rppd w=1u l=4u b=0
XRlsn VDD sn VSS rppd w=1u l=4u b=0

* ---- buffer i1: IP, three inversions from the master output mn ----
XCci1 xi1 mn cap_cmim w=10u l=10u $ 150 fF, ten times the first gate; top plate on the floating node
XMi11n ai1 xi1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ self-biased at its own threshold, so it switches at the wave's mean
XMi11p ai1 xi1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u $ PMOS twice the NMOS for a mid-supply threshold
XRfi1 ai1 xi1 VSS rppd w=0.5u l=38u b=0 $ 20 kohm: 3 ns with the coupling, far above the 516 ps period
XMi12n bi1 ai1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u $ restores full levels
XMi12p bi1 ai1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u $ as XMi12n
XMi13n IP bi1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ drives 20 fF at 1.94 GHz
XMi13p IP bi1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u $ 6 um, not 8, puts the duty near 50 % at ss (doc/notes/cml-05)
XMi1k2n bi1 bi2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi1k2p bi1 bi2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi1k3n IP IN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi1k3p IP IN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- buffer i2: IN, three inversions from the master output mp, sized as buffer i1 ----
XCci2 xi2 mp cap_cmim w=10u l=10u
XMi21n ai2 xi2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMi21p ai2 xi2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u
XRfi2 ai2 xi2 VSS rppd w=0.5u l=38u b=0
XMi22n bi2 ai2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMi22p bi2 ai2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u
XMi23n IN bi2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XMi23p IN bi2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u
XMi2k2n bi2 bi1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2k2p bi2 bi1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMi2k3n IN IP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMi2k3p IN IP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- buffer q1: QP, three inversions from the slave output sn, sized as buffer i1 ----
XCcq1 xq1 sn cap_cmim w=10u l=10u
XMq11n aq1 xq1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMq11p aq1 xq1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u
XRfq1 aq1 xq1 VSS rppd w=0.5u l=38u b=0
XMq12n bq1 aq1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMq12p bq1 aq1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u
XMq13n QP bq1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XMq13p QP bq1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u
XMq1k2n bq1 bq2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq1k2p bq1 bq2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq1k3n QP QN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq1k3p QP QN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---- buffer q2: QN, three inversions from the slave output sp, sized as buffer i1 ----
XCcq2 xq2 sp cap_cmim w=10u l=10u
XMq21n aq2 xq2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMq21p aq2 xq2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u
XRfq2 aq2 xq2 VSS rppd w=0.5u l=38u b=0
XMq22n bq2 aq2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMq22p bq2 aq2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u
XMq23n QN bq2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XMq23p QN bq2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u
XMq2k2n bq2 bq1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq2k2p bq2 bq1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMq2k3n QN QP VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMq2k3p QN QP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends quadgen
