* div23_tspc: Vaucher 2/3 cell in TSPC logic (true single-phase clock flip-flops with merged gates).
* Cells 2, 3 and 4 of the divider chain are this cell (cell 1 is div23_cml). CMOS in and out.
*
* Logic (three positive-edge TSPC flops, all clocked by FIN; all three stage-1 gates merged into the flop):
*   FO     <- !FO & !SW                 the divide-by-2 loop; a swallow holds FO low one extra FIN period
*   MODOUT <- (!FO & !SW) & MODIN       MODIN sampled at the FIN edge that raises FO; MODOUT is high for the
*                                       one FIN period while FO is high
*   SW     <- MODOUT & P                one FIN period after MODOUT: the next rising edge of FO is swallowed
* so the cell divides by 3 once in each period of MODIN's pulses when P = 1, by 2 otherwise. The next value of
* FO (!FO & !SW) is the stage-1 node X1 of FO's flop, which the MODOUT flop reads directly while FIN is low.
* Chain: FO_i -> FIN_i+1, MODOUT_i+1 -> MODIN_i, last MODIN = VDD. MODIN is sampled at the FIN rising edge that
* launches FO's rising edge, so the next cell's MODOUT, which changes after that FO edge, has two or three FIN
* periods to settle (and holds for the delay of both cells). Three cells alone divide by 8 + 4*P(cell 4)
* + 2*P(cell 3) + P(cell 2) = 8..15 between rising edges of cell 2's MODOUT; with cell 1 in front, 16..31.
* Stage 1 of each flop is transparent while FIN is low, stage 2 precharges Y while FIN is low and evaluates
* while it is high, stage 3 drives the output while FIN is high and holds it (dynamic) while FIN is low; the
* lowest input in use (about 1.8 GHz at cell 2, about 0.35 GHz at cell 4) is far above any leakage limit, and
* the bench checks 0.5 GHz at cell 2 (about 0.1 GHz at cell 4).
*
* Ports (figures from benches/tspc.py, three cells as cells 2-4, 40 ps bench clock at cell 2's FIN):
*   FIN     CMOS clock, 0 .. vdd, from cell 1's FO (cell 2) or the previous cell's FO. Input capacitance (charge a
*           rising edge / vdd, at 2 GHz): 21.5 fF ss, 22.9 fF tt, 24.2 fF ff. Cell 2 divides correctly up to
*           fmax = 3.0 GHz at ss (goal 2.3 GHz; input in use about 1.9 GHz at most), 4.2 GHz at tt,
*           5.0 GHz or more at ff (the sweep's top); all P[3:1] codes right at 2.3 GHz, every corner, and
*           P[3:1] = 111 still right at 2.3 GHz with 150 ps (0-100 %) FIN ramps.
*   FO      CMOS 0 .. vdd (under- and overshoot about 40 mV at FIN edges), rising 135 ps (ss) / 78 ps (ff) after
*           FIN rises (50 %); into the next cell's FIN and cell 2's own load: 10-90 % rise/fall 149/113 ps ss,
*           81/71 ps ff.
*   MODIN   CMOS, from the next cell's MODOUT (VDD for the last cell); sampled at the FIN rising edge that raises
*           FO, two or three FIN periods after the next cell changed it.
*   MODOUT  CMOS 0 .. vdd, high for one FIN period (the period FO is high) once each period of MODIN's pulses;
*           with 5 fF load: rises 152 ps (ss) / 84 ps (ff) after FIN rises, falls 186 / 102 ps after the next
*           FIN rising edge; 10-90 % rise/fall 136/70 ps ss, 69/38 ps ff. Cell 2's MODOUT feeds cell 1's MODIN.
*   P       static CMOS programming bit (1: divide by 3 once a MODIN period).
*   VDD VSS supply; three cells (2-4) take 217 uW at tt (cell 2 at 2.0 GHz, P[3:1] = 111; 191 uW ss, 247 uW ff),
*           not counting the FIN charge of cell 2 (its driver's power: 66 uW at tt, 2 GHz).
* Figures: benches/tspc.py at ss, tt, ff (doc/runs/tspc_<corner>.md). Wire loads are estimates (block not drawn).
*
.subckt div23_tspc FIN FO MODIN MODOUT P VDD VSS
XMQ1a q1a FO VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 3-stack pull-up of X1 must charge in half a FIN period at ss: widest stage-1 devices
XMQ1b q1b SW q1a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ SW input of the NOR; SW falls late after a swallow, so its PMOS is as wide as the others
XMQ1c X1 FIN q1b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ clock PMOS next to X1 (switches last): stage 1 is transparent while FIN is low
XMQ1d X1 FO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ pulls X1 down as FO rises; 1.2 um so that X1 is low before the next FIN edge at ss (note cmos-02)
XMQ1e X1 SW VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ SW pulls X1 down during a swallow
XMQ2a Y1 FIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ precharges Y1 while FIN is low
XMQ2b Y1 X1 qn2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ evaluates Y1 low when X1 is high; 1.5 um: Y1 must fall within about 40 ps at ss
XMQ2c qn2 FIN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ clocked foot of stage 2, same width as the stacked device
XMQ3a FO Y1 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u  $ drives FO high: cell 3's clock (about 20 fF with wire) plus own stage-1 gates
XMQ3b FO FIN qn3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ clocked NMOS of the output stage; 2-stack, 2 um to pull FO down in about 60 ps at ss
XMQ3c qn3 Y1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMM1a m1a FIN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ clock PMOS of FF_m stage 1; FF_m has a full FIN period to settle, so minimum-ish widths
XMM1b X2 X1 m1a VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ NAND(X1, MODIN): X1 is the next value of FO while FIN is low
XMM1c X2 MODIN m1a VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMM1d X2 X1 m1n VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMM1e m1n MODIN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ MODIN changes at least two FIN periods before it is sampled: small
XMM2a Y2 FIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ precharge of Y2
XMM2b Y2 X2 mn2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM2c mn2 FIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM3a MB Y2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ MB is an internal node loaded by the MODOUT inverter and FF_sw stage 1 only
XMM3b MB FIN mn3 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMM3c mn3 Y2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMOa MODOUT MB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ MODOUT inverter, threshold set low (weak PMOS) so MB's short dips at FIN edges do not reach MODOUT
XMOb MODOUT MB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ drives MODOUT into the previous cell's MODIN (a few fF)
XMS1a s1a PB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR(MB, PB): PB is static (P inverted), so this PMOS is on whenever P = 1
XMS1b s1b MB s1a VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1c X3 FIN s1b VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ clock PMOS of FF_sw stage 1
XMS1d X3 MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1e X3 PB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2a Y3 FIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ precharge of Y3
XMS2b Y3 X3 sn2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2c sn2 FIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3a SW Y3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ SW rises one FIN period before the swallowed edge: not critical
XMS3b SW FIN sn3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ SW must fall early in the swallow cycle so X1 can rise in the following low phase: 1.5 um
XMS3c sn3 Y3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMPa PB P VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u  $ static inverter for P (PB), minimum size
XMPb PB P VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u
Cwq1a q1a VSS 1f  $ wire load estimate
Cwq1b q1b VSS 1f  $ wire load estimate
CwX1 X1 VSS 1f  $ wire load estimate
CwY1 Y1 VSS 1f  $ wire load estimate
Cwqn2 qn2 VSS 1f  $ wire load estimate
Cwqn3 qn3 VSS 1f  $ wire load estimate
Cwm1a m1a VSS 1f  $ wire load estimate
Cwm1n m1n VSS 1f  $ wire load estimate
CwX2 X2 VSS 1f  $ wire load estimate
CwY2 Y2 VSS 1f  $ wire load estimate
Cwmn2 mn2 VSS 1f  $ wire load estimate
Cwmn3 mn3 VSS 1f  $ wire load estimate
CwMB MB VSS 1f  $ wire load estimate
Cws1a s1a VSS 1f  $ wire load estimate
Cws1b s1b VSS 1f  $ wire load estimate
CwX3 X3 VSS 1f  $ wire load estimate
CwY3 Y3 VSS 1f  $ wire load estimate
Cwsn2 sn2 VSS 1f  $ wire load estimate
Cwsn3 sn3 VSS 1f  $ wire load estimate
CwSW SW VSS 1f  $ wire load estimate
CwPB PB VSS 1f  $ wire load estimate
CwFO FO VSS 2f  $ wire load estimate (about 10 um to the next cell)
CwMODOUT MODOUT VSS 2f  $ wire load estimate
.ends div23_tspc
