* div23_cml: first cell of the Vaucher divider chain (N = 16 + P[3:0]), a 2/3 cell in CML at the VCO rate.
*
* Logic (three CML master-slave flip-flops on INP rising, logic merged into the masters; one TSPC flop on FO):
*   Q1+ = NOR(Q1, Q2)      FF1: divide by 2; by 3 when Q2 holds Q1 low one more input period. FO = Q1.
*   Q2+ = Qo AND P         FF2: the swallow, at most once a chain cycle, only when P = 1.
*   Qo+ = NOT Q1 AND MS    FF3: high for the one input period in which FO is high after MS was set.
*   MS  = MODIN registered on FO rising (TSPC flop), MODOUT = MS: the chain's FB, one rising edge a cycle.
* MODIN is registered in cell 2's own clock (FO rising), so cell 2's delay is the hold margin and a whole FO
* period the setup margin (doc/notes/cml-02); FF3 then samples MS two input periods later. The swallow comes
* one FO period later than in a textbook Vaucher cell, still once a chain cycle: N = 16 + P[3:0] unchanged.
* FF1's master is a NOR of single-ended inputs (parallel NMOS on one side, vref = VDD - I*R/2 on the other, taken
* from the Qo slave's common mode); FF2 and FF3 are differential, with a wide CMOS-level override device (not P,
* not MS). No stacked logic: tail, clock and data levels fit under 1.14 V with the clock at 0.7 V common mode.
* FO: the slave output q1p through a cap_cmim into a self-biased inverter (100 kohm rhigh feedback) and three
* inverters (doc/notes/cml-03).
* Interface assumed of cell 2 (div23_tspc): it clocks on FO rising and changes MODIN after that edge.
*
* Ports (benches/divider.py at 3.875 GHz, N = 31, cmlbuf + this cell + 3 x div23_tspc; the figures' runs:
* doc/runs/divider_<corner>.md):
*   INP, INN    clock from a cmlbuf: common mode 0.68 V at ss, 0.87 V at ff; single-ended swing 0.24 V peak at ss,
*               0.23 V peak at ff (cmlbuf driven by a 0.4 V-peak tank stand-in, loaded by this cell's six clock
*               pairs: 2 x 12 um + 4 x 8 um of gate a side).
*   MODIN       CMOS from cell 2's MODOUT; registered on FO rising (cell 2 changes it after that edge).
*   P           CMOS program bit P0, static.
*   FO          CMOS divided clock to cell 2's FIN: -0.05..1.21 V at ss, -0.05..1.32 V at ff (the bench shows
*               these excursions beyond the rails).
*   MODOUT      CMOS, the chain's FB to the PFD (30 fF of route in the bench): -0.03..1.17 V at ss, -0.03..1.29 V
*               at ff; one rising edge a chain cycle, high one FO period.
*   VBN         CML tail gate (unit tail W = 2 um, L = 0.5 um at 100 uA, drain at 0.3 V): 0.82 V at ss, 0.63 V at ff.
*   VDD, VSS    supply.
* Current at tt (3.875 GHz in, N = 31): 2.06 mA from VDD, 2.47 mW (ss 1.78 mW, ff 3.02 mW).
* Divides right (N = 30 and 31) up to fmax = 4.4 GHz at ss (fails at 4.6: FO drops the pulse after a
* divide-by-3 period), 6.0 GHz at tt, 7.0 GHz at ff (0.2 GHz sweep steps).
*
.subckt div23_cml INP INN MODIN P FO MODOUT VBN VDD VSS
* ---- program input, inverted for FF2's override ----
XMpn_n pn P VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ static input inverter, minimum
XMpn_p pn P VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ static input inverter
Cwpn pn VSS 1f $ wire load estimate

* ---- reference for the single-ended NOR inputs: common mode of the Qo slave, VDD - I*R/2 ----
XRrf1 qop vref VSS rppd w=0.5u l=19u b=0 $ 10 kohm: light load on the slave (9 x its load resistor)
XRrf2 qon vref VSS rppd w=0.5u l=19u b=0 $ 10 kohm: the midpoint of qop, qon is their common mode
XCrf vref VSS cap_cmim w=10u l=10u $ 150 fF: filters the transition ripple off vref
Cwvref vref VSS 4f $ wire load estimate (route to two masters)

* latch l1a: master of FF1, transparent with INP low: D1 = NOR(Q1, Q2)
XMl1at tl1a VBN VSS VSS sg13_lv_nmos w=9u l=0.5u ng=3 as=2.16p ad=2.16p ps=7.44u pd=7.44u  $ tail: 4.5 unit tails (W = 2 um, L = 0.5 um each), 450 uA
XMl1acs sl1a INN tl1a VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u  $ clock, sample side: wide so Vgs is low and the tail keeps about 0.2 V at ss (clock common mode about 0.7 V)
XMl1ach hl1a INP tl1a VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u  $ clock, hold side: as the sample side
XMl1ai0 m1p q1p sl1a VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ NOR input Q1
XMl1ai1 m1p q2p sl1a VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ NOR input Q2
XMl1ar m1n vref sl1a VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ reference side: gate at mid-swing, VDD - I*R/2
XMl1ax1 m1p m1n hl1a VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ hold pair: 8 um (4 um in FF2, FF3) so it regenerates within half an input period at ss
XMl1ax2 m1n m1p hl1a VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ hold pair
XRl1ap VDD m1p VSS rppd w=1u l=4.8u b=0 $ load: about 1.3 kohm tt, I*R about 0.55 V for gain at ss (and the NOR margin in FF1)
XRl1an VDD m1n VSS rppd w=1u l=4.8u b=0 $ load
Cwtl1a tl1a VSS 1f $ wire load estimate
Cwsl1a sl1a VSS 1f $ wire load estimate
Cwhl1a hl1a VSS 1f $ wire load estimate
Cwm1p m1p VSS 4f $ wire load estimate (20 um to the next latch)
Cwm1n m1n VSS 4f $ wire load estimate (20 um to the next latch)

* latch l1b: slave of FF1: Q1 (the cell's divided clock)
XMl1bt tl1b VBN VSS VSS sg13_lv_nmos w=9u l=0.5u ng=3 as=2.16p ad=2.16p ps=7.44u pd=7.44u  $ tail: 4.5 unit tails (W = 2 um, L = 0.5 um each), 450 uA
XMl1bcs sl1b INP tl1b VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u  $ clock, sample side: wide so Vgs is low and the tail keeps about 0.2 V at ss (clock common mode about 0.7 V)
XMl1bch hl1b INN tl1b VSS sg13_lv_nmos w=12u l=0.13u ng=4 as=3.18p ad=2.28p ps=14.12u pd=1.52u  $ clock, hold side: as the sample side
XMl1bi0 q1n m1p sl1b VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ slave input
XMl1br q1p m1n sl1b VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ slave input
XMl1bx1 q1n q1p hl1b VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ hold pair: 8 um (4 um in FF2, FF3) so it regenerates within half an input period at ss
XMl1bx2 q1p q1n hl1b VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ hold pair
XRl1bp VDD q1n VSS rppd w=1u l=4.8u b=0 $ load: about 1.3 kohm tt, I*R about 0.55 V for gain at ss (and the NOR margin in FF1)
XRl1bn VDD q1p VSS rppd w=1u l=4.8u b=0 $ load
Cwtl1b tl1b VSS 1f $ wire load estimate
Cwsl1b sl1b VSS 1f $ wire load estimate
Cwhl1b hl1b VSS 1f $ wire load estimate
Cwq1n q1n VSS 4f $ wire load estimate (20 um to the next latch)
Cwq1p q1p VSS 4f $ wire load estimate (20 um to the next latch)

* latch l2a: master of FF2: D2 = Qo AND P (the swallow: Q1 held low one more input period)
XMl2at tl2a VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ tail: 2.5 unit tails (W = 2 um, L = 0.5 um each), 250 uA
XMl2acs sl2a INN tl2a VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, sample side: wide so Vgs is low and the tail keeps about 0.2 V at ss (clock common mode about 0.7 V)
XMl2ach hl2a INP tl2a VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, hold side: as the sample side
XMl2ai0 m2p qon sl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ data: not Qo (differential with qop)
XMl2ai1 m2p pn sl2a VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=10.88u pd=2.28u  $ override: not P at CMOS level; 3 x wide so it wins against qop (D2 = 0 when P = 0)
XMl2ar m2n qop sl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ data: Qo
XMl2ax1 m2p m2n hl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair: 8 um (4 um in FF2, FF3) so it regenerates within half an input period at ss
XMl2ax2 m2n m2p hl2a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair
XRl2ap VDD m2p VSS rppd w=1u l=8.8u b=0 $ load: about 2.35 kohm tt, I*R about 0.55 V for gain at ss (and the NOR margin in FF1)
XRl2an VDD m2n VSS rppd w=1u l=8.8u b=0 $ load
Cwtl2a tl2a VSS 1f $ wire load estimate
Cwsl2a sl2a VSS 1f $ wire load estimate
Cwhl2a hl2a VSS 1f $ wire load estimate
Cwm2p m2p VSS 4f $ wire load estimate (20 um to the next latch)
Cwm2n m2n VSS 4f $ wire load estimate (20 um to the next latch)

* latch l2b: slave of FF2: Q2
XMl2bt tl2b VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ tail: 2.5 unit tails (W = 2 um, L = 0.5 um each), 250 uA
XMl2bcs sl2b INP tl2b VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, sample side: wide so Vgs is low and the tail keeps about 0.2 V at ss (clock common mode about 0.7 V)
XMl2bch hl2b INN tl2b VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, hold side: as the sample side
XMl2bi0 q2n m2p sl2b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ slave input
XMl2br q2p m2n sl2b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ slave input
XMl2bx1 q2n q2p hl2b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair: 8 um (4 um in FF2, FF3) so it regenerates within half an input period at ss
XMl2bx2 q2p q2n hl2b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair
XRl2bp VDD q2n VSS rppd w=1u l=8.8u b=0 $ load: about 2.35 kohm tt, I*R about 0.55 V for gain at ss (and the NOR margin in FF1)
XRl2bn VDD q2p VSS rppd w=1u l=8.8u b=0 $ load
Cwtl2b tl2b VSS 1f $ wire load estimate
Cwsl2b sl2b VSS 1f $ wire load estimate
Cwhl2b hl2b VSS 1f $ wire load estimate
Cwq2n q2n VSS 4f $ wire load estimate (20 um to the next latch)
Cwq2p q2p VSS 4f $ wire load estimate (20 um to the next latch)

* latch l3a: master of FF3: D3 = not Q1 AND MS (MS sampled at the input edge that raises FO; Q2 is not needed, since MS falls before a B state ends)
XMl3at tl3a VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ tail: 2.5 unit tails (W = 2 um, L = 0.5 um each), 250 uA
XMl3acs sl3a INN tl3a VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, sample side: wide so Vgs is low and the tail keeps about 0.2 V at ss (clock common mode about 0.7 V)
XMl3ach hl3a INP tl3a VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, hold side: as the sample side
XMl3ai0 m3p q1p sl3a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ data: Q1 (differential with q1n)
XMl3ai1 m3p msn sl3a VSS sg13_lv_nmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=10.88u pd=2.28u  $ override: not MS at CMOS level; 3 x wide so it wins against q1n (D3 = 0 when MS = 0)
XMl3ar m3n q1n sl3a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ data: not Q1
XMl3ax1 m3p m3n hl3a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair: 8 um (4 um in FF2, FF3) so it regenerates within half an input period at ss
XMl3ax2 m3n m3p hl3a VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair
XRl3ap VDD m3p VSS rppd w=1u l=8.8u b=0 $ load: about 2.35 kohm tt, I*R about 0.55 V for gain at ss (and the NOR margin in FF1)
XRl3an VDD m3n VSS rppd w=1u l=8.8u b=0 $ load
Cwtl3a tl3a VSS 1f $ wire load estimate
Cwsl3a sl3a VSS 1f $ wire load estimate
Cwhl3a hl3a VSS 1f $ wire load estimate
Cwm3p m3p VSS 4f $ wire load estimate (20 um to the next latch)
Cwm3n m3n VSS 4f $ wire load estimate (20 um to the next latch)

* latch l3b: slave of FF3: Qo
XMl3bt tl3b VBN VSS VSS sg13_lv_nmos w=5u l=0.5u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ tail: 2.5 unit tails (W = 2 um, L = 0.5 um each), 250 uA
XMl3bcs sl3b INP tl3b VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, sample side: wide so Vgs is low and the tail keeps about 0.2 V at ss (clock common mode about 0.7 V)
XMl3bch hl3b INN tl3b VSS sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=10.12u pd=1.52u  $ clock, hold side: as the sample side
XMl3bi0 qon m3p sl3b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ slave input
XMl3br qop m3n sl3b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ slave input
XMl3bx1 qon qop hl3b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair: 8 um (4 um in FF2, FF3) so it regenerates within half an input period at ss
XMl3bx2 qop qon hl3b VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ hold pair
XRl3bp VDD qon VSS rppd w=1u l=8.8u b=0 $ load: about 2.35 kohm tt, I*R about 0.55 V for gain at ss (and the NOR margin in FF1)
XRl3bn VDD qop VSS rppd w=1u l=8.8u b=0 $ load
Cwtl3b tl3b VSS 1f $ wire load estimate
Cwsl3b sl3b VSS 1f $ wire load estimate
Cwhl3b hl3b VSS 1f $ wire load estimate
Cwqon qon VSS 4f $ wire load estimate (20 um to the next latch)
Cwqop qop VSS 4f $ wire load estimate (20 um to the next latch)

* ---- FO: CML to CMOS (AC-coupled self-biased inverter on rppd, then three inverters for gain at ss) ----
XCfc xf q1p cap_cmim w=10u l=10u $ 150 fF coupling from the slave of FF1 (its full swing keeps the inverter switching through the duty change of a divide-by-3 period): about 10 x the inverter input; top plate on the floating node
XMf1n f1 xf VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ self-biased inverter: sits at its switching point
XMf1p f1 xf VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ PMOS 2 x NMOS for a mid-supply switching point
XRff f1 xf VSS rhigh w=0.5u l=37u b=0 $ 100 kohm feedback (rhigh for area): biases xf at the switching point; R x C = 15 ns, so the extra input period of a divide-by-3 shifts xf by under 10 mV
XMf2n f2 f1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ second inverter: small, so the first stage sees a light load
XMf2p f2 f1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ second inverter
XMf3n f3 f2 VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ third inverter: full levels
XMf3p f3 f2 VDD VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=0.76u  $ third inverter
XMf4n FO f3 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ FO driver: cell 2's FIN (about 15 fF), the MODOUT flop and 20 um of route
XMf4p FO f3 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=0.76u  $ FO driver
Cwxf xf VSS 1f $ wire load estimate
Cwf1 f1 VSS 1f $ wire load estimate
Cwf2 f2 VSS 1f $ wire load estimate
Cwf3 f3 VSS 1f $ wire load estimate
CwFO FO VSS 2f $ wire load estimate (inside the cell)

* ---- MS = MODOUT: MODIN registered on FO rising (TSPC flop, the clock cell 2 uses), then a driver ----
XMt1 ta MODIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stage 1: tx = not MODIN while FO is low
XMt2 tx FO ta VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stage 1, clocked
XMt3 tx MODIN VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ stage 1
XMt4 ty FO VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ stage 2: precharge while FO is low
XMt5 ty tx tb VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stage 2: evaluates on FO rising
XMt6 tb FO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stage 2, clocked
XMt7 tq ty VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ stage 3: tq = not ty while FO is high
XMt8 tq FO tc VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stage 3, clocked
XMt9 tc ty VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ stage 3
XMt10n MODOUT tq VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ driver: the PFD's FB input and 150 um of route
XMt10p MODOUT tq VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ driver
XMms1n ms tq VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ MS buffer from the flop's own node (not through the loaded MODOUT driver)
XMms1p ms tq VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ MS buffer
XMms2n msn ms VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ not MS: drives FF3's override gate (about 15 fF)
XMms2p msn ms VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=0.76u  $ not MS
Cwms ms VSS 1f $ wire load estimate
Cwmsn msn VSS 2f $ wire load estimate
Cwta ta VSS 1f $ wire load estimate
Cwtx tx VSS 1f $ wire load estimate
Cwty ty VSS 1f $ wire load estimate
Cwtb tb VSS 1f $ wire load estimate
Cwtq tq VSS 1f $ wire load estimate
Cwtc tc VSS 1f $ wire load estimate
.ends div23_cml
