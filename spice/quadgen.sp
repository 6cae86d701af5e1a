* ======================================================================================================================
* quadgen.sp  CML divide-by-two with four quadrature CMOS outputs
* ======================================================================================================================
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
* Preamplifier pm (master outputs mn, mp to pmp, pmn)
* ------------------------------------------------------------------------------------------------------------
XMpmt tpm VBN VSS VSS sg13_lv_nmos w=30u l=0.5u ng=10                                $ 1.5 mA, fifteen unit tails: the edge into the converter is set by I and R
XMpm1 pmp mn tpm VSS sg13_lv_nmos w=16u l=0.13u ng=4                                 $ 16 um: a quarter of the converters' spread at ss; reads the latch's differential crossing
XMpm2 pmn mp tpm VSS sg13_lv_nmos w=16u l=0.13u ng=4                                 $ as XMpm1
XRpmp VDD pmp VSS rppd w=3u l=3.9u b=0                                               $ about 370 ohm: 0.55 V swing at 1.5 mA; 3 um wide for it
XRpmn VDD pmn VSS rppd w=3u l=3.9u b=0                                               $ as XRpmp

* ------------------------------------------------------------------------------------------------------------
* Preamplifier ps (slave outputs sn, sp to psp, psn)
* ------------------------------------------------------------------------------------------------------------
XMpst tps VBN VSS VSS sg13_lv_nmos w=30u l=0.5u ng=10                                $ as XMpmt
XMps1 psp sn tps VSS sg13_lv_nmos w=16u l=0.13u ng=4                                 $ as XMpm1
XMps2 psn sp tps VSS sg13_lv_nmos w=16u l=0.13u ng=4                                 $ as XMpm1
XRpsp VDD psp VSS rppd w=3u l=3.9u b=0                                               $ as XRpmp
XRpsn VDD psn VSS rppd w=3u l=3.9u b=0                                               $ as XRpmp

* ------------------------------------------------------------------------------------------------------------
* Converter i1: IP from pmn, one self-biased inverter
* ------------------------------------------------------------------------------------------------------------
XCci11 xi1 pmn cap_cmim w=20u l=20u                                                  $ 600 fF: 72 % of the preamplifier's swing reaches the gate at ss; top plate on the floating node
XMi11n IP xi1 VSS VSS sg13_lv_nmos w=32u l=0.2u ng=16                                $ 32/0.2 um: the converter's delay spread falls with the inverter's area (doc/runs/quad_converter_ss.md)
XMi11p IP xi1 VDD VDD sg13_lv_pmos w=80u l=0.2u ng=40                                $ 2.5 times the NMOS puts the trip point where the duty is 49.5 % at ss
XRfi11 IP xi1 VSS rppd w=0.5u l=38u b=0                                              $ 20 kohm feedback biases the gate at the trip point, far above the stage's output impedance
XMi1k3n IP IN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2                                 $ an eighth of the inverter: holds the complementary outputs together, each fires at the mean of both
XMi1k3p IP IN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4                                 $ a tenth of the inverter's PMOS, twice the keeper NMOS for the lower hole mobility

* ------------------------------------------------------------------------------------------------------------
* Converter i2: IN from pmp, one self-biased inverter
* ------------------------------------------------------------------------------------------------------------
XCci21 xi2 pmp cap_cmim w=20u l=20u                                                  $ as XCci11
XMi21n IN xi2 VSS VSS sg13_lv_nmos w=32u l=0.2u ng=16                                $ as XMi11n
XMi21p IN xi2 VDD VDD sg13_lv_pmos w=80u l=0.2u ng=40                                $ as XMi11p
XRfi21 IN xi2 VSS rppd w=0.5u l=38u b=0                                              $ as XRfi11
XMi2k3n IN IP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2                                 $ as XMi1k3n
XMi2k3p IN IP VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4                                 $ as XMi1k3p

* ------------------------------------------------------------------------------------------------------------
* Converter q1: QP from psn, one self-biased inverter
* ------------------------------------------------------------------------------------------------------------
XCcq11 xq1 psn cap_cmim w=20u l=20u                                                  $ as XCci11
XMq11n QP xq1 VSS VSS sg13_lv_nmos w=32u l=0.2u ng=16                                $ as XMi11n
XMq11p QP xq1 VDD VDD sg13_lv_pmos w=80u l=0.2u ng=40                                $ as XMi11p
XRfq11 QP xq1 VSS rppd w=0.5u l=38u b=0                                              $ as XRfi11
XMq1k3n QP QN VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2                                 $ as XMi1k3n
XMq1k3p QP QN VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4                                 $ as XMi1k3p

* ------------------------------------------------------------------------------------------------------------
* Converter q2: QN from psp, one self-biased inverter
* ------------------------------------------------------------------------------------------------------------
XCcq21 xq2 psp cap_cmim w=20u l=20u                                                  $ as XCci11
XMq21n QN xq2 VSS VSS sg13_lv_nmos w=32u l=0.2u ng=16                                $ as XMi11n
XMq21p QN xq2 VDD VDD sg13_lv_pmos w=80u l=0.2u ng=40                                $ as XMi11p
XRfq21 QN xq2 VSS rppd w=0.5u l=38u b=0                                              $ as XRfi11
XMq2k3n QN QP VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2                                 $ as XMi1k3n
XMq2k3p QN QP VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4                                 $ as XMi1k3p

.ends quadgen
