* quadgen: CML master-slave divide-by-2 clocked by a cmlbuf (3.75 / 3.875 GHz in), and four CML-to-CMOS
* buffers giving the PHY's quadrature clocks IP, QP, IN, QN at 1.875 / 1.9375 GHz. Schematic; drawn later.
*
* The master and slave outputs are 90 deg apart (the slave lags by half an input period). Each of the four
* latch outputs drives one buffer through a cap_cmim: a self-biased inverter (rppd feedback) switches at the
* wave's mean, then two inverters drive the 20 fF load. The four buffers and the two latches are identical and
* equally loaded, so the rising edges of IP, QP, IN, QN are spaced by a quarter period by symmetry.
*
* Ports (benches/quad.py, one nominal sample, no mismatch; the figures' runs: doc/runs/quad_<corner>.md and,
* for ff, the same script at CORNER=ff on 2026-12-21):
*   CKP, CKN    clock from a cmlbuf, 3.875 GHz: common mode 0.69 V at ss, 0.87 V at ff; single-ended swing
*               0.31 V peak at ss and at ff (cmlbuf driven by a 0.4 V-peak tank stand-in).
*   VBN         CML tail gate (unit tail W = 2 um, L = 0.5 um at 100 uA): 0.82 V at ss, 0.63 V at ff.
*   IP, IN,     CMOS quadrature clocks at half the input frequency: -0.03..1.17 V at ss, -0.03..1.31 V at ff,
*   QP, QN      into 20 fF each; rising edges in the order IP, QP, IN, QN.
*   VDD, VSS    supply.
* Current at tt (3.875 GHz in, 20 fF loads): 1.80 mA from VDD, 2.17 mW (two 500 uA latch tails, four buffers).
*
.subckt quadgen CKP CKN VBN IP IN QP QN VDD VSS
* latch lm: master, transparent while CKP is low; takes the slave's inverted output (divide by 2)
XMlmt tlm VBN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=12.12u pd=1.52u  $ tail: 5 unit tails (W = 2 um, L = 0.5 um each), 500 uA
XMlmcs slm CKN tlm VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u  $ clock, sample side: wide, so the tail keeps headroom under a clock common mode of about 0.7 V at ss
XMlmch hlm CKP tlm VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u  $ clock, hold side: as the sample side
XMlmd1 mn sn slm VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ data pair: 8 um (low current density) for gain at ss
XMlmd2 mp sp slm VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ data pair
XMlmx1 mp mn hlm VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ hold pair: regenerates within half an input period
XMlmx2 mn mp hlm VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ hold pair
XRlmp VDD mp VSS rppd w=1u l=4u b=0 $ load: about 1.1 kohm tt; I*R about 0.55 V
XRlmn VDD mn VSS rppd w=1u l=4u b=0 $ load
Cwtlm tlm VSS 1f $ wire load estimate
Cwslm slm VSS 1f $ wire load estimate
Cwhlm hlm VSS 1f $ wire load estimate
Cwmp mp VSS 4f $ wire load estimate (20 um: other latch and a buffer)
Cwmn mn VSS 4f $ wire load estimate (20 um: other latch and a buffer)

* latch ls: slave, transparent while CKP is high
XMlst tls VBN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=4 as=2.65p ad=1.9p ps=12.12u pd=1.52u  $ tail: 5 unit tails (W = 2 um, L = 0.5 um each), 500 uA
XMlscs sls CKP tls VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u  $ clock, sample side: wide, so the tail keeps headroom under a clock common mode of about 0.7 V at ss
XMlsch hls CKN tls VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u  $ clock, hold side: as the sample side
XMlsd1 sn mp sls VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ data pair: 8 um (low current density) for gain at ss
XMlsd2 sp mn sls VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ data pair
XMlsx1 sp sn hls VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ hold pair: regenerates within half an input period
XMlsx2 sn sp hls VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ hold pair
XRlsp VDD sp VSS rppd w=1u l=4u b=0 $ load: about 1.1 kohm tt; I*R about 0.55 V
XRlsn VDD sn VSS rppd w=1u l=4u b=0 $ load
Cwtls tls VSS 1f $ wire load estimate
Cwsls sls VSS 1f $ wire load estimate
Cwhls hls VSS 1f $ wire load estimate
Cwsp sp VSS 4f $ wire load estimate (20 um: other latch and a buffer)
Cwsn sn VSS 4f $ wire load estimate (20 um: other latch and a buffer)

* buffer i1: IP = master output, three inversions from mn
XCci1 xi1 mn cap_cmim w=10u l=10u $ 150 fF coupling, about 10 x the first stage's input; top plate on the floating node
XMi11n ai1 xi1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ self-biased first stage: switches at the mean of the CML wave, so the duty is 50 % by construction
XMi11p ai1 xi1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ PMOS 2 x NMOS: switching point near mid-supply
XRfi1 ai1 xi1 VSS rppd w=0.5u l=38u b=0 $ 20 kohm feedback: bias at the switching point; 20k x C = 3 ns >> 516 ps period
XMi12n bi1 ai1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ second inverter: restores full levels
XMi12p bi1 ai1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ second inverter
XMi13n IP bi1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ output driver: 20 fF load at 1.94 GHz
XMi13p IP bi1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ output driver: PMOS 6 um (not 8) puts the duty near 50 % at ss (doc/notes/cml-05)
Cwxi1 xi1 VSS 1f $ wire load estimate
Cwai1 ai1 VSS 1f $ wire load estimate
Cwbi1 bi1 VSS 1f $ wire load estimate
CwIP IP VSS 4f $ wire load estimate (20 um to the pin)

* buffer i2: IN: three inversions from mp
XCci2 xi2 mp cap_cmim w=10u l=10u $ 150 fF coupling, about 10 x the first stage's input; top plate on the floating node
XMi21n ai2 xi2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ self-biased first stage: switches at the mean of the CML wave, so the duty is 50 % by construction
XMi21p ai2 xi2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ PMOS 2 x NMOS: switching point near mid-supply
XRfi2 ai2 xi2 VSS rppd w=0.5u l=38u b=0 $ 20 kohm feedback: bias at the switching point; 20k x C = 3 ns >> 516 ps period
XMi22n bi2 ai2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ second inverter: restores full levels
XMi22p bi2 ai2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ second inverter
XMi23n IN bi2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ output driver: 20 fF load at 1.94 GHz
XMi23p IN bi2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ output driver: PMOS 6 um (not 8) puts the duty near 50 % at ss (doc/notes/cml-05)
Cwxi2 xi2 VSS 1f $ wire load estimate
Cwai2 ai2 VSS 1f $ wire load estimate
Cwbi2 bi2 VSS 1f $ wire load estimate
CwIN IN VSS 4f $ wire load estimate (20 um to the pin)

* buffer q1: QP = slave output, three inversions from sn
XCcq1 xq1 sn cap_cmim w=10u l=10u $ 150 fF coupling, about 10 x the first stage's input; top plate on the floating node
XMq11n aq1 xq1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ self-biased first stage: switches at the mean of the CML wave, so the duty is 50 % by construction
XMq11p aq1 xq1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ PMOS 2 x NMOS: switching point near mid-supply
XRfq1 aq1 xq1 VSS rppd w=0.5u l=38u b=0 $ 20 kohm feedback: bias at the switching point; 20k x C = 3 ns >> 516 ps period
XMq12n bq1 aq1 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ second inverter: restores full levels
XMq12p bq1 aq1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ second inverter
XMq13n QP bq1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ output driver: 20 fF load at 1.94 GHz
XMq13p QP bq1 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ output driver: PMOS 6 um (not 8) puts the duty near 50 % at ss (doc/notes/cml-05)
Cwxq1 xq1 VSS 1f $ wire load estimate
Cwaq1 aq1 VSS 1f $ wire load estimate
Cwbq1 bq1 VSS 1f $ wire load estimate
CwQP QP VSS 4f $ wire load estimate (20 um to the pin)

* buffer q2: QN: three inversions from sp
XCcq2 xq2 sp cap_cmim w=10u l=10u $ 150 fF coupling, about 10 x the first stage's input; top plate on the floating node
XMq21n aq2 xq2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ self-biased first stage: switches at the mean of the CML wave, so the duty is 50 % by construction
XMq21p aq2 xq2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ PMOS 2 x NMOS: switching point near mid-supply
XRfq2 aq2 xq2 VSS rppd w=0.5u l=38u b=0 $ 20 kohm feedback: bias at the switching point; 20k x C = 3 ns >> 516 ps period
XMq22n bq2 aq2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ second inverter: restores full levels
XMq22p bq2 aq2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ second inverter
XMq23n QN bq2 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ output driver: 20 fF load at 1.94 GHz
XMq23p QN bq2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ output driver: PMOS 6 um (not 8) puts the duty near 50 % at ss (doc/notes/cml-05)
Cwxq2 xq2 VSS 1f $ wire load estimate
Cwaq2 aq2 VSS 1f $ wire load estimate
Cwbq2 bq2 VSS 1f $ wire load estimate
CwQN QN VSS 4f $ wire load estimate (20 um to the pin)

.ends quadgen
