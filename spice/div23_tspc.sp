* ======================================================================================================================
* div23_tspc.sp  2/3 divider cell in TSPC logic, cells 2-4
* ======================================================================================================================
.subckt div23_tspc FIN FO MODIN MODOUT P VDD VSS

* ---- FO flop: FO <- !FO & !SW, stage 1 node X1 is the next FO ----
XMQ1a q1a FO VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ three-stack pull-up of X1 charges in half a FIN period at ss
XMQ1b q1b SW q1a VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ SW falls late after a swallow, so as wide as the others
XMQ1c X1 FIN q1b VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ clock next to X1, switching last
XMQ1d X1 FO VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ 1.2 um: X1 low before the next FIN edge at ss (doc/notes/cmos-02)
XMQ1e X1 SW VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u $ as XMQ1d
XMQ2a Y1 FIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ precharge of Y1
XMQ2b Y1 X1 qn2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5 um: Y1 falls within about 40 ps at ss
XMQ2c qn2 FIN VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XMQ2b
XMQ3a FO Y1 VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u $ cell 3 FIN (about 20 fF with wire) and own stage-1 gates
XMQ3b FO FIN qn3 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ two-stack, pulls FO down in about 60 ps at ss
XMQ3c qn3 Y1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u $ as XMQ3b

* ---- MODOUT flop: MODOUT <- X1 & MODIN ----
* MODIN is sampled at the FIN edge that raises FO, so the next cell's MODOUT has two or three FIN periods
* to settle (doc/notes/cmos-01).
XMM1a m1a FIN VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ a full FIN period to settle, so near minimum
XMM1b X2 X1 m1a VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMM1c X2 MODIN m1a VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMM1d X2 X1 m1n VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMM1e m1n MODIN VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMM2a Y2 FIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ precharge of Y2
XMM2b Y2 X2 mn2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM2c mn2 FIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMM3a MB Y2 VDD VDD sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ MB drives the MODOUT inverter and the SW flop only
XMM3b MB FIN mn3 VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMM3c mn3 Y2 VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMOa MODOUT MB VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ weak PMOS sets a low threshold, so MB's dips at FIN edges never reach MODOUT
XMOb MODOUT MB VSS VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u $ drives the previous cell's MODIN, a few fF

* ---- SW flop: SW <- MODOUT & P, the swallow ----
XMS1a s1a PB VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ PB is static, so this PMOS is on whenever P = 1
XMS1b s1b MB s1a VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS1c X3 FIN s1b VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ clock of stage 1
XMS1d X3 MB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS1e X3 PB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMS2a Y3 FIN VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u $ precharge of Y3
XMS2b Y3 X3 sn2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS2c sn2 FIN VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMS3a SW Y3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u $ SW rises a FIN period before the swallowed edge, not critical
XMS3b SW FIN sn3 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ 1.5 um: SW falls early, so X1 can rise in the next low phase
XMS3c sn3 Y3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u $ as XMS3b

* ---- program bit ----
XMPa PB P VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u $ static, minimum
XMPb PB P VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 as=0.102p ad=0.102p ps=1.28u pd=1.28u

* ---- wire loads ----
Cwq1a q1a VSS 1f
Cwq1b q1b VSS 1f
CwX1 X1 VSS 1f
CwY1 Y1 VSS 1f
Cwqn2 qn2 VSS 1f
Cwqn3 qn3 VSS 1f
Cwm1a m1a VSS 1f
Cwm1n m1n VSS 1f
CwX2 X2 VSS 1f
CwY2 Y2 VSS 1f
Cwmn2 mn2 VSS 1f
Cwmn3 mn3 VSS 1f
CwMB MB VSS 1f
Cws1a s1a VSS 1f
Cws1b s1b VSS 1f
CwX3 X3 VSS 1f
CwY3 Y3 VSS 1f
Cwsn2 sn2 VSS 1f
Cwsn3 sn3 VSS 1f
CwSW SW VSS 1f
CwPB PB VSS 1f
CwFO FO VSS 2f $ about 10 um to the next cell
CwMODOUT MODOUT VSS 2f
.ends div23_tspc
