* ======================================================================================================================
* div23_cml.sp  First 2/3 cell of the divider chain, in CML
* ======================================================================================================================
.subckt div23_cml INP INN MODIN P FO MODOUT VBN VDD VSS

* ---- program bit, inverted for the FF2 override ----
XMpn_n pn P VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ static, minimum
XMpn_p pn P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
Cwpn pn VSS 1f

* ---- NOR reference: common mode of the Qo slave, VDD - I*R/2 ----
XRrf1 qop vref VSS rppd w=0.5u l=19u b=0 $ 10 kohm, nine times the slave's load
XRrf2 qon vref VSS rppd w=0.5u l=19u b=0 $ as XRrf1
XCrf vref VSS cap_cmim w=10u l=10u $ 150 fF filters the switching ripple
Cwvref vref VSS 4f $ route to two masters

* ---- latch l1a: FF1 master, transparent with INP low, D1 = NOR(Q1, Q2) ----
XMl1at tl1a VBN VSS VSS sg13_lv_nmos w=9u l=0.5u ng=3 as=2.16p ad=2.16p ps=7.44u pd=7.44u $ 450 uA, 4.5 unit tails of 2/0.5 um
XMl1acs sl1a INN tl1a VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u $ wide for low Vgs: about 0.2 V of tail headroom at ss
XMl1ach hl1a INP tl1a VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u $ as XMl1acs
XMl1ai0 m1p q1p sl1a VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ NOR input Q1
XMl1ai1 m1p q2p sl1a VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ NOR input Q2
XMl1ar m1n vref sl1a VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ reference side, gate at mid-swing
XMl1ax1 m1p m1n hl1a VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ 8 um regenerates within half an input period at ss
XMl1ax2 m1n m1p hl1a VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ as XMl1ax1
XRl1ap VDD m1p VSS rppd w=1u l=4.8u b=0 $ about 1.3 kohm at tt, 0.55 V of swing for gain and the NOR margin
XRl1an VDD m1n VSS rppd w=1u l=4.8u b=0 $ as XRl1ap
Cwtl1a tl1a VSS 1f
Cwsl1a sl1a VSS 1f
Cwhl1a hl1a VSS 1f
Cwm1p m1p VSS 4f $ 20 um to the next latch
Cwm1n m1n VSS 4f $ 20 um to the next latch

* ---- latch l1b: FF1 slave, Q1 (the divided clock), sized as l1a ----
XMl1bt tl1b VBN VSS VSS sg13_lv_nmos w=9u l=0.5u ng=3 as=2.16p ad=2.16p ps=7.44u pd=7.44u
XMl1bcs sl1b INP tl1b VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u
XMl1bch hl1b INN tl1b VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u
XMl1bi0 q1n m1p sl1b VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u
XMl1br q1p m1n sl1b VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u
XMl1bx1 q1n q1p hl1b VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u
XMl1bx2 q1p q1n hl1b VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u
XRl1bp VDD q1n VSS rppd w=1u l=4.8u b=0
XRl1bn VDD q1p VSS rppd w=1u l=4.8u b=0
Cwtl1b tl1b VSS 1f
Cwsl1b sl1b VSS 1f
Cwhl1b hl1b VSS 1f
Cwq1n q1n VSS 4f $ 20 um to the next latch
Cwq1p q1p VSS 4f $ 20 um to the next latch

* ---- latch l2a: FF2 master, D2 = Qo AND P (the swallow) ----
XMl2at tl2a VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 250 uA, 2.5 unit tails
XMl2acs sl2a INN tl2a VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u $ wide for tail headroom, as in FF1
XMl2ach hl2a INP tl2a VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u $ as XMl2acs
XMl2ai0 m2p qon sl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ not Qo
XMl2ai1 m2p pn sl2a VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=10.88u pd=2.28u $ not P at CMOS level; three times wide so it wins over qop
XMl2ar m2n qop sl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ Qo
XMl2ax1 m2p m2n hl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ 4 um is enough at 250 uA
XMl2ax2 m2n m2p hl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ as XMl2ax1
XRl2ap VDD m2p VSS rppd w=1u l=8.8u b=0 $ about 2.35 kohm at tt, 0.55 V of swing
XRl2an VDD m2n VSS rppd w=1u l=8.8u b=0 $ as XRl2ap
Cwtl2a tl2a VSS 1f
Cwsl2a sl2a VSS 1f
Cwhl2a hl2a VSS 1f
Cwm2p m2p VSS 4f $ 20 um to the next latch
Cwm2n m2n VSS 4f $ 20 um to the next latch

* ---- latch l2b: FF2 slave, Q2, sized as l2a ----
XMl2bt tl2b VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMl2bcs sl2b INP tl2b VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XMl2bch hl2b INN tl2b VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XMl2bi0 q2n m2p sl2b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XMl2br q2p m2n sl2b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XMl2bx1 q2n q2p hl2b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XMl2bx2 q2p q2n hl2b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XRl2bp VDD q2n VSS rppd w=1u l=8.8u b=0
XRl2bn VDD q2p VSS rppd w=1u l=8.8u b=0
Cwtl2b tl2b VSS 1f
Cwsl2b sl2b VSS 1f
Cwhl2b hl2b VSS 1f
Cwq2n q2n VSS 4f $ 20 um to the next latch
Cwq2p q2p VSS 4f $ 20 um to the next latch

* ---- latch l3a: FF3 master, D3 = not Q1 AND MS ----
* Q2 is left out of D3 because MS falls before a divide-by-three period ends.
XMl3at tl3a VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u $ 250 uA, 2.5 unit tails
XMl3acs sl3a INN tl3a VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u $ wide for tail headroom, as in FF1
XMl3ach hl3a INP tl3a VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u $ as XMl3acs
XMl3ai0 m3p q1p sl3a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ Q1
XMl3ai1 m3p msn sl3a VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=10.88u pd=2.28u $ not MS at CMOS level; three times wide so it wins over q1n
XMl3ar m3n q1n sl3a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ not Q1
XMl3ax1 m3p m3n hl3a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ 4 um is enough at 250 uA
XMl3ax2 m3n m3p hl3a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ as XMl3ax1
XRl3ap VDD m3p VSS rppd w=1u l=8.8u b=0 $ about 2.35 kohm at tt, 0.55 V of swing
XRl3an VDD m3n VSS rppd w=1u l=8.8u b=0 $ as XRl3ap
Cwtl3a tl3a VSS 1f
Cwsl3a sl3a VSS 1f
Cwhl3a hl3a VSS 1f
Cwm3p m3p VSS 4f $ 20 um to the next latch
Cwm3n m3n VSS 4f $ 20 um to the next latch

* ---- latch l3b: FF3 slave, Qo, sized as l3a ----
XMl3bt tl3b VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMl3bcs sl3b INP tl3b VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XMl3bch hl3b INN tl3b VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u
XMl3bi0 qon m3p sl3b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XMl3br qop m3n sl3b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XMl3bx1 qon qop hl3b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XMl3bx2 qop qon hl3b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u
XRl3bp VDD qon VSS rppd w=1u l=8.8u b=0
XRl3bn VDD qop VSS rppd w=1u l=8.8u b=0
Cwtl3b tl3b VSS 1f
Cwsl3b sl3b VSS 1f
Cwhl3b hl3b VSS 1f
Cwqon qon VSS 4f $ 20 um to the next latch
Cwqop qop VSS 4f $ 20 um to the next latch

* ---- FO: CML to CMOS, differential stage on a VBN tail, AC-coupled into four inverters ----
* Both mirrors swing xo rail to rail, so the stage's speed follows the CML tail current at every corner and the
* self-biased inverter behind it is overdriven (doc/notes/cml-10).
XMct ct VBN VSS VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ one unit tail, 100 uA
XMcp dp q1p ct VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ fully steered by Q1's 0.55 V swing
XMcn dn q1n ct VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ as XMcp
XMdp dp dp VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ mirror diode, small so that XMup loads xo little
XMdn dn dn VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMdp
XMup xo dp VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ twice the diode, 200 uA into xo
XMrn rn dn VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ half copy of the q1n branch, for power
XMrd rn rn VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u $ NMOS mirror diode at 50 uA
XMdw xo rn VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2 as=0.68p ad=0.38p ps=5.36u pd=0.76u $ four times the diode, 200 uA out of xo
* The capacitor breaks the cell's DC loop through FO, the MS flop and the three latches. DC-coupled, that loop
* has so much gain at a balanced clock that pll_top's operating point fails.
XCfc xf xo cap_cmim w=10u l=10u $ 150 fF, fifty times the inverter input; top plate on the floating node
XMf1n f1 xf VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ small, a light load on xo
XMf1p f1 xf VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMf1n
XRff f1 xf VSS rhigh w=0.5u l=7.4u b=0 $ 20 kohm: 3 ns with XCfc settles the start, and a divide-by-three period moves xf under 0.1 V
XMf2n f2 f1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ trips below f1, so FO rests low while Q1 stands still
XMf2p f2 f1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as wide as XMf2n for the low trip point
XMf3n f3 f2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ taper of about two
XMf3p f3 f2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ as XMf3n
XMf4n FO f3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ cell 2 FIN (about 15 fF), the MS flop and 20 um of route
XMf4p FO f3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u $ as XMf4n
Cwct ct VSS 1f
Cwdp dp VSS 1f
Cwdn dn VSS 1f
Cwrn rn VSS 1f
Cwxo xo VSS 1f
Cwxf xf VSS 1f
Cwf1 f1 VSS 1f
Cwf2 f2 VSS 1f
Cwf3 f3 VSS 1f
CwFO FO VSS 2f $ inside the cell

* ---- MS = MODOUT: MODIN registered on FO rising, then drivers ----
* MODIN is registered in cell 2's own clock, so cell 2's delay is the hold margin and a whole FO period the
* setup margin (doc/notes/cml-02). The swallow then comes one FO period later than in a textbook cell, still
* once a chain cycle, so N = 16 + P[3:0] holds.
XMt1 ta MODIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stage 1 of a TSPC flop, small
XMt2 tx FO ta VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMt3 tx MODIN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u
XMt4 ty FO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ stage 2 precharge
XMt5 ty tx tb VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ stage 2 evaluate
XMt6 tb FO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMt7 tq ty VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ stage 3
XMt8 tq FO tc VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMt9 tc ty VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
* With MS high, Q1 low and Q2 and Qo high the cell holds itself (Q1 never rises, so FO never clocks MS low). A
* weak pull-up on tq lets MS fall while FO rests low, at power-up and in the operating point (doc/notes/cml-10).
XMtk tq VSS VDD VDD sg13_lv_pmos w=0.3u l=10u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ about 0.5 uA, 25 mV/ns on tq
XMt10n MODOUT tq VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ PFD FB input and 150 um of route
XMt10p MODOUT tq VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ as XMt10n
XMms1n ms tq VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ taps the flop node, not the loaded MODOUT
XMms1p ms tq VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMms1n
XMms2n msn ms VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ FF3 override gate, about 15 fF
XMms2p msn ms VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u $ as XMms2n
Cwms ms VSS 1f
Cwmsn msn VSS 2f
Cwta ta VSS 1f
Cwtx tx VSS 1f
Cwty ty VSS 1f
Cwtb tb VSS 1f
Cwtq tq VSS 1f
Cwtc tc VSS 1f
.ends div23_cml
