* ------------------------------------------------------------------------------------------------------------
* quadgen.sp: CML divide-by-two with four CML-to-CMOS quadrature outputs
* ------------------------------------------------------------------------------------------------------------
.subckt quadgen CKP CKN VBN IP IN QP QN VDD VSS

* ------------------------------------------------------------------------------------------------------------
* Clock coupling
* ------------------------------------------------------------------------------------------------------------
XCckp gckp CKP cap_cmim w=20u l=20u                                                  $ 600 fF against about 50 fF of clock gates; cmlbuf's offset stays out
XCckn gckn CKN cap_cmim w=20u l=20u                                                  $ as XCckp
XRckp ckb gckp VSS rppd w=0.5u l=38u b=0                                             $ 20 kohm, 12 ns with the coupling against the 258 ps clock period
XRckn ckb gckn VSS rppd w=0.5u l=38u b=0                                             $ as XRckp, matched so both gates rest at ckb
XRcb1 VDD ckb VSS rppd w=0.5u l=30u b=0                                              $ ckb = 0.73 VDD (0.83 V at ss) at 20 uA, tail kept out of triode
XRcb2 ckb VSS VSS rppd w=0.5u l=80u b=0                                              $ lower leg of the ckb divider
XCcb ckb VSS cap_cmim w=25u l=25u                                                    $ 940 fF holds ckb still under both clock resistors

* ------------------------------------------------------------------------------------------------------------
* Latch lm (master, transparent while CKP is low)
* ------------------------------------------------------------------------------------------------------------
XMlmt tlm VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=8                                 $ 1.2 mA, twelve unit tails: the drawn output wiring needs the faster RC at ss
XMlmcs slm gckn tlm VSS sg13_lv_nmos w=24u l=0.13u ng=8                              $ 24 um sets the clock pair's share of the quadrature error; wider loads cmlbuf
XMlmch hlm gckp tlm VSS sg13_lv_nmos w=24u l=0.13u ng=8                              $ as XMlmcs
XMlmd1 mn sn slm VSS sg13_lv_nmos w=16u l=0.13u ng=4                                 $ 16 um for matching at twice the unit current density of the former 8 um
XMlmd2 mp sp slm VSS sg13_lv_nmos w=16u l=0.13u ng=4                                 $ as XMlmd1
XMlmx1 mp mn hlm VSS sg13_lv_nmos w=16u l=0.13u ng=4                                 $ as XMlmd1, regenerates within half an input period
XMlmx2 mn mp hlm VSS sg13_lv_nmos w=16u l=0.13u ng=4                                 $ as XMlmx1
XRlmp VDD mp VSS rppd w=2.4u l=4u b=0                                                $ about 470 ohm at tt, same swing at 1.2 mA; 2.4 um wide for it
XRlmn VDD mn VSS rppd w=2.4u l=4u b=0                                                $ as XRlmp

* ------------------------------------------------------------------------------------------------------------
* Latch ls (slave, transparent while CKP is high)
* ------------------------------------------------------------------------------------------------------------
XMlst tls VBN VSS VSS sg13_lv_nmos w=24u l=0.5u ng=8                                 $ as XMlmt
XMlscs sls gckp tls VSS sg13_lv_nmos w=24u l=0.13u ng=8                              $ as XMlmcs
XMlsch hls gckn tls VSS sg13_lv_nmos w=24u l=0.13u ng=8                              $ as XMlmcs
XMlsd1 sn mp sls VSS sg13_lv_nmos w=16u l=0.13u ng=4                                 $ as XMlmd1
XMlsd2 sp mn sls VSS sg13_lv_nmos w=16u l=0.13u ng=4                                 $ as XMlmd1
XMlsx1 sp sn hls VSS sg13_lv_nmos w=16u l=0.13u ng=4                                 $ as XMlmx1
XMlsx2 sn sp hls VSS sg13_lv_nmos w=16u l=0.13u ng=4                                 $ as XMlmx1
XRlsp VDD sp VSS rppd w=2.4u l=4u b=0                                                $ as XRlmp
XRlsn VDD sn VSS rppd w=2.4u l=4u b=0                                                $ as XRlmp

* ------------------------------------------------------------------------------------------------------------
* Converter i1: IP, three inversions from the master output mn
* ------------------------------------------------------------------------------------------------------------
XCci11 xi1 mn cap_cmim w=20u l=20u                                                   $ 600 fF, about twelve times the first gates; top plate on the floating node
XMi11n ai1 xi1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4                               $ self-biased, so it fires at the wave's mean; 12 um for delay matching
XMi11p ai1 xi1 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8                               $ PMOS twice the NMOS for a mid-supply threshold
XRfi11 ai1 xi1 VSS rppd w=0.5u l=38u b=0                                             $ 20 kohm feedback, far above the stage's output impedance
XCci12 yi1 ai1 cap_cmim w=16u l=16u                                                  $ 385 fF: the second stage biases itself too, so its threshold never meets the first's
XMi12n bi1 yi1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4                               $ as XMi11n
XMi12p bi1 yi1 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8                               $ as XMi11p
XRfi12 bi1 yi1 VSS rppd w=0.5u l=38u b=0                                             $ as XRfi11
XMi13n IP bi1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8                                $ drives 20 fF and the other output's keeper
XMi13p IP bi1 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8                                $ rise and fall balanced at tt
XMi1k3n IP IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2                                 $ a quarter of the driver; holds the complementary outputs together, so each fires at the mean of both edges
XMi1k3p IP IN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4                                 $ as XMi1k3n

* ------------------------------------------------------------------------------------------------------------
* Converter i2: IN, three inversions from mp
* ------------------------------------------------------------------------------------------------------------
XCci21 xi2 mp cap_cmim w=20u l=20u                                                   $ as XCci11
XMi21n ai2 xi2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4                               $ as XMi11n
XMi21p ai2 xi2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8                               $ as XMi11p
XRfi21 ai2 xi2 VSS rppd w=0.5u l=38u b=0                                             $ as XRfi11
XCci22 yi2 ai2 cap_cmim w=16u l=16u                                                  $ as XCci12
XMi22n bi2 yi2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4                               $ as XMi12n
XMi22p bi2 yi2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8                               $ as XMi12p
XRfi22 bi2 yi2 VSS rppd w=0.5u l=38u b=0                                             $ as XRfi12
XMi23n IN bi2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8                                $ as XMi13n
XMi23p IN bi2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8                                $ as XMi13p
XMi2k3n IN IP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2                                 $ as XMi1k3n
XMi2k3p IN IP VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4                                 $ as XMi1k3p

* ------------------------------------------------------------------------------------------------------------
* Converter q1: QP, three inversions from the slave output sn
* ------------------------------------------------------------------------------------------------------------
XCcq11 xq1 sn cap_cmim w=20u l=20u                                                   $ as XCci11
XMq11n aq1 xq1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4                               $ as XMi11n
XMq11p aq1 xq1 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8                               $ as XMi11p
XRfq11 aq1 xq1 VSS rppd w=0.5u l=38u b=0                                             $ as XRfi11
XCcq12 yq1 aq1 cap_cmim w=16u l=16u                                                  $ as XCci12
XMq12n bq1 yq1 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4                               $ as XMi12n
XMq12p bq1 yq1 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8                               $ as XMi12p
XRfq12 bq1 yq1 VSS rppd w=0.5u l=38u b=0                                             $ as XRfi12
XMq13n QP bq1 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8                                $ as XMi13n
XMq13p QP bq1 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8                                $ as XMi13p
XMq1k3n QP QN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2                                 $ as XMi1k3n
XMq1k3p QP QN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4                                 $ as XMi1k3p

* ------------------------------------------------------------------------------------------------------------
* Converter q2: QN, three inversions from sp
* ------------------------------------------------------------------------------------------------------------
XCcq21 xq2 sp cap_cmim w=20u l=20u                                                   $ as XCci11
XMq21n aq2 xq2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4                               $ as XMi11n
XMq21p aq2 xq2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8                               $ as XMi11p
XRfq21 aq2 xq2 VSS rppd w=0.5u l=38u b=0                                             $ as XRfi11
XCcq22 yq2 aq2 cap_cmim w=16u l=16u                                                  $ as XCci12
XMq22n bq2 yq2 VSS VSS sg13_lv_nmos w=12u l=0.13u ng=4                               $ as XMi12n
XMq22p bq2 yq2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8                               $ as XMi12p
XRfq22 bq2 yq2 VSS rppd w=0.5u l=38u b=0                                             $ as XRfi12
XMq23n QN bq2 VSS VSS sg13_lv_nmos w=16u l=0.13u ng=8                                $ as XMi13n
XMq23p QN bq2 VDD VDD sg13_lv_pmos w=24u l=0.13u ng=8                                $ as XMi13p
XMq2k3n QN QP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2                                 $ as XMi1k3n
XMq2k3p QN QP VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4                                 $ as XMi1k3p

.ends quadgen
