* div23_cml: first cell of the Vaucher divider chain (N = 16 + P[3:0]), a 2/3 cell in CML at the VCO rate.
* (header figures: filled from benches/divider.py runs, see below)
*
* Logic (three flip-flops on INP rising; each a CML master-slave pair, logic merged into the master):
*   Q1+ = NOR(Q1, Q2)              divide by 2; by 3 when Q2 holds Q1 low one more input period
*   Q2+ = Qo AND P                 the swallow, once per chain cycle, only when P = 1
*   Qo+ = NOR(Q1, Q2) AND MODIN    MODIN sampled at the input edge that raises FO; Qo is high for the one
*                                  input period in which FO is high in that cycle
* The masters' logic is a NOR of single-ended inputs (parallel NMOS on one side, a reference gate at VDD - I*R/2
* on the other): no stacked logic, so three levels (tail, clock, data) fit under 1.14 V with a 0.75 V clock
* common mode. CMOS-level inputs (not P, not MODIN) on the same parallel gates override the CML inputs.
* FO = Q1 through an AC-coupled self-biased inverter (FO's duty is 1/2 except once a chain cycle when the
* cell divides by 3). MODOUT = MODIN registered on FO rising in a TSPC flop: one rising edge a chain cycle,
* one FO period wide; cell 2 (div23_tspc) changes MODIN after FO rising, so both samples see the same value.
*
.subckt div23_cml INP INN MODIN P FO MODOUT VBN VDD VSS
* ---- program input, inverted for a NOR input of FF2's master ----
XMpn_n pn P VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ static input inverter, minimum
XMpn_p pn P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ static input inverter
Cwpn pn VSS 1f $ wire load estimate

* ---- reference for the single-ended NOR inputs: common mode of the Q2 slave, VDD - I*R/2 ----
XRrf1 q2p vref VSS rppd w=0.5u l=19u b=0 $ 10 kohm: light load on the slave (9 x its load resistor)
XRrf2 q2n vref VSS rppd w=0.5u l=19u b=0 $ 10 kohm: the midpoint of q2p, q2n is their common mode
XCrf vref VSS cap_cmim w=10u l=10u $ 150 fF: filters the transition ripple off vref
Cwvref vref VSS 4f $ wire load estimate (route to two masters)

* latch l1a: master of FF1, transparent with INP low: D1 = NOR(Q1, Q2)
XMl1at tl1a VBN VSS VSS sg13_lv_nmos w=7u l=0.5u ng=2 as=2.38p ad=1.33p ps=15.36u pd=0.76u  $ tail: 3.5 unit tails (W = 2 um, L = 0.5 um each), 350 uA
XMl1acs sl1a INN tl1a VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, sample side: wide so Vgs is low and the tail keeps about 0.2 V at ss (clock CM 0.75 V)
XMl1ach hl1a INP tl1a VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, hold side: as the sample side
XMl1ai0 m1p q1p sl1a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ NOR input Q1
XMl1ai1 m1p q2p sl1a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ NOR input Q2
XMl1ar m1n vref sl1a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ reference side: gate at mid-swing, VDD - I*R/2
XMl1ax1 m1p m1n hl1a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair: gm*R about 2, regenerates within half an input period
XMl1ax2 m1n m1p hl1a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair
XRl1ap VDD m1p VSS rppd w=1u l=4.2u b=0 $ load: about 1.15 kohm tt, swing I*R about 0.4 V
XRl1an VDD m1n VSS rppd w=1u l=4.2u b=0 $ load
Cwtl1a tl1a VSS 1f $ wire load estimate
Cwsl1a sl1a VSS 1f $ wire load estimate
Cwhl1a hl1a VSS 1f $ wire load estimate
Cwm1p m1p VSS 4f $ wire load estimate (20 um to the next latch)
Cwm1n m1n VSS 4f $ wire load estimate (20 um to the next latch)

* latch l1b: slave of FF1: Q1 (the cell's divided clock)
XMl1bt tl1b VBN VSS VSS sg13_lv_nmos w=7u l=0.5u ng=2 as=2.38p ad=1.33p ps=15.36u pd=0.76u  $ tail: 3.5 unit tails (W = 2 um, L = 0.5 um each), 350 uA
XMl1bcs sl1b INP tl1b VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, sample side: wide so Vgs is low and the tail keeps about 0.2 V at ss (clock CM 0.75 V)
XMl1bch hl1b INN tl1b VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, hold side: as the sample side
XMl1bi0 q1n m1p sl1b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ slave input
XMl1br q1p m1n sl1b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ slave input
XMl1bx1 q1n q1p hl1b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair: gm*R about 2, regenerates within half an input period
XMl1bx2 q1p q1n hl1b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair
XRl1bp VDD q1n VSS rppd w=1u l=4.2u b=0 $ load: about 1.15 kohm tt, swing I*R about 0.4 V
XRl1bn VDD q1p VSS rppd w=1u l=4.2u b=0 $ load
Cwtl1b tl1b VSS 1f $ wire load estimate
Cwsl1b sl1b VSS 1f $ wire load estimate
Cwhl1b hl1b VSS 1f $ wire load estimate
Cwq1n q1n VSS 4f $ wire load estimate (20 um to the next latch)
Cwq1p q1p VSS 4f $ wire load estimate (20 um to the next latch)

* latch l2a: master of FF2: D2 = Q1 AND MS AND P (the swallow: Q1 held low one more input period)
XMl2at tl2a VBN VSS VSS sg13_lv_nmos w=7u l=0.5u ng=2 as=2.38p ad=1.33p ps=15.36u pd=0.76u  $ tail: 3.5 unit tails (W = 2 um, L = 0.5 um each), 350 uA
XMl2acs sl2a INN tl2a VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, sample side: wide so Vgs is low and the tail keeps about 0.2 V at ss (clock CM 0.75 V)
XMl2ach hl2a INP tl2a VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, hold side: as the sample side
XMl2ai0 m2p q1n sl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ NOR input: not Q1
XMl2ai1 m2p msn sl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ NOR input: not MS (CMOS level)
XMl2ai2 m2p pn sl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ NOR input: not P (CMOS level)
XMl2ar m2n vref sl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ reference side: gate at mid-swing, VDD - I*R/2
XMl2ax1 m2p m2n hl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair: gm*R about 2, regenerates within half an input period
XMl2ax2 m2n m2p hl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair
XRl2ap VDD m2p VSS rppd w=1u l=4.2u b=0 $ load: about 1.15 kohm tt, swing I*R about 0.4 V
XRl2an VDD m2n VSS rppd w=1u l=4.2u b=0 $ load
Cwtl2a tl2a VSS 1f $ wire load estimate
Cwsl2a sl2a VSS 1f $ wire load estimate
Cwhl2a hl2a VSS 1f $ wire load estimate
Cwm2p m2p VSS 4f $ wire load estimate (20 um to the next latch)
Cwm2n m2n VSS 4f $ wire load estimate (20 um to the next latch)

* latch l2b: slave of FF2: Q2
XMl2bt tl2b VBN VSS VSS sg13_lv_nmos w=7u l=0.5u ng=2 as=2.38p ad=1.33p ps=15.36u pd=0.76u  $ tail: 3.5 unit tails (W = 2 um, L = 0.5 um each), 350 uA
XMl2bcs sl2b INP tl2b VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, sample side: wide so Vgs is low and the tail keeps about 0.2 V at ss (clock CM 0.75 V)
XMl2bch hl2b INN tl2b VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, hold side: as the sample side
XMl2bi0 q2n m2p sl2b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ slave input
XMl2br q2p m2n sl2b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ slave input
XMl2bx1 q2n q2p hl2b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair: gm*R about 2, regenerates within half an input period
XMl2bx2 q2p q2n hl2b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair
XRl2bp VDD q2n VSS rppd w=1u l=4.2u b=0 $ load: about 1.15 kohm tt, swing I*R about 0.4 V
XRl2bn VDD q2p VSS rppd w=1u l=4.2u b=0 $ load
Cwtl2b tl2b VSS 1f $ wire load estimate
Cwsl2b sl2b VSS 1f $ wire load estimate
Cwhl2b hl2b VSS 1f $ wire load estimate
Cwq2n q2n VSS 4f $ wire load estimate (20 um to the next latch)
Cwq2p q2p VSS 4f $ wire load estimate (20 um to the next latch)

* ---- FO: CML to CMOS (AC-coupled, self-biased inverter on rppd, then two inverters) ----
XCfc xf q1n cap_cmim w=8u l=8u $ 96 fF coupling: about 20 x the inverter's input capacitance; top plate on the floating node
XMf1n f1 xf VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ self-biased inverter: sits at its switching point
XMf1p f1 xf VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ PMOS 2 x NMOS for a mid-supply switching point
XRff f1 xf VSS rppd w=0.5u l=38u b=0 $ 20 kohm feedback: biases xf at the switching point; 20k x 96 fF = 1.9 ns >> FO period
XMf2n f2 f1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ second inverter: full levels; also clocks the MS flop
XMf2p f2 f1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ second inverter
XMf3n FO f2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ FO driver: cell 2's FIN (about 15 fF) and 20 um of route
XMf3p FO f2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ FO driver
Cwxf xf VSS 1f $ wire load estimate
Cwf1 f1 VSS 1f $ wire load estimate
Cwf2 f2 VSS 2f $ wire load estimate
CwFO FO VSS 2f $ wire load estimate (inside the cell)

* ---- MS = MODOUT: MODIN registered on FO falling (TSPC flop clocked by f2 = not FO), then a driver ----
XMt1 ta MODIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stage 1: tx = not MODIN while f2 is low (FO high)
XMt2 tx f2 ta VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stage 1, clocked
XMt3 tx MODIN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ stage 1
XMt4 ty f2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stage 2: precharge while f2 is low
XMt5 ty tx tb VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stage 2: evaluates on f2 rising (FO falling)
XMt6 tb f2 VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stage 2, clocked
XMt7 tq ty VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ stage 3: tq = not ty while f2 is high
XMt8 tq f2 tc VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stage 3, clocked
XMt9 tc ty VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stage 3
XMt10n MODOUT tq VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ driver: the PFD's FB input and 150 um of route
XMt10p MODOUT tq VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ driver
XMmsn_n msn MODOUT VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ not MS for FF2's NOR input: a static copy, small
XMmsn_p msn MODOUT VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ not MS
Cwmsn msn VSS 2f $ wire load estimate
Cwta ta VSS 1f $ wire load estimate
Cwtx tx VSS 1f $ wire load estimate
Cwty ty VSS 1f $ wire load estimate
Cwtb tb VSS 1f $ wire load estimate
Cwtq tq VSS 1f $ wire load estimate
Cwtc tc VSS 1f $ wire load estimate
.ends div23_cml
