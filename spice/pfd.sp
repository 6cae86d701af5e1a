* ======================================================================================================================
* pfd.sp  Tri-state phase-frequency detector with delayed reset
* ======================================================================================================================
.subckt pfd REF FB UP UPB DN DNB VDD VSS

*---- request flops ------------------------------------------------------------------------------------------------
XFU QU QUN REF VDD RSTB VDD VSS sg13g2_dfrbp_1  $ D high, clocked by REF
XFD QD QDN FB  VDD RSTB VDD VSS sg13g2_dfrbp_1  $ D high, clocked by FB

*---- reset path ---------------------------------------------------------------------------------------------------
* The RC part of the delay (R1 on rhigh, C1 on cap_cmim) spreads less over the corners than gates do, and
* rhigh's negative temperature coefficient offsets part of the gates' slowing at ss. That holds the delay
* from N1 to RSTB within 150-250 ps at every corner (note cmos-03).
XMNa  N1   QU  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ restores N1 fast after reset
XMNb  N1   QD  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u
XMNc  N1   QU  nn1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u  $ N1 within 50 ps of the later Q
XMNd  nn1  QD  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p  ad=0.51p  ps=3.68u pd=3.68u
XMRa  r1   N1  VDD VDD sg13_lv_pmos w=4u   l=0.13u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ 0.4 kohm, small beside R1
XR1   r1   N3  VSS     rhigh        w=0.5u l=2.7u  b=0                                         $ 7.4 kohm, the delay's R
XMRb  N3   N1  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u pd=2.68u  $ fast release, no R in its path
XC1   N3   VSS         cap_cmim     w=2.5u l=2.5u                                              $ 9.4 fF, the delay's C
XMI2p RSTB N3  VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ skewed low to read the RC ramp early
XMI2n RSTB N3  VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ drives both RESET_B pins
* wire load estimates
CwQU   QU   VSS 1f
CwQD   QD   VSS 1f
CwQUN  QUN  VSS 1f
CwQDN  QDN  VSS 1f
CwN1   N1   VSS 1f
Cwnn1  nn1  VSS 1f
Cwr1   r1   VSS 1f
CwN3   N3   VSS 1f
CwRSTB RSTB VSS 2f  $ 10 um to both flops

*---- UP and UPB drivers -------------------------------------------------------------------------------------------
* The transmission gate beside the split inverter has the inverter's delay, so UP and UPB cross within a few ps.
XMZUp  cU  QU  VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ sharpens the flop's slow Q edge
XMZUn  cU  QU  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSUp  aU  cU  VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u  pd=5.08u   $ matched to the gate at tt, ss, ff
XMSUn  aU  cU  VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u  pd=3.08u
XMTUn  bU  VDD cU  VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u   $ always on
XMTUp  bU  VSS cU  VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u  pd=5.08u   $ passes the rising edge
XMOUap UPB aU  VDD VDD sg13_lv_pmos w=5u   l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u  $ 20 fF of switch gates
XMOUan UPB aU  VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XMOUbp UP  bU  VDD VDD sg13_lv_pmos w=5u   l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u  $ equal to UPB's driver
XMOUbn UP  bU  VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
* wire load estimates
CwcU cU VSS 1f
CwaU aU VSS 1f
CwbU bU VSS 1f

*---- DN and DNB drivers, copies of the UP side --------------------------------------------------------------------
XMZDp  cD  QD  VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMZDn  cD  QD  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMSDp  aD  cD  VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u  pd=5.08u
XMSDn  aD  cD  VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u  pd=3.08u
XMTDn  bD  VDD cD  VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u
XMTDp  bD  VSS cD  VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u  pd=5.08u
XMODap DNB aD  VDD VDD sg13_lv_pmos w=5u   l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XMODan DNB aD  VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
XMODbp DN  bD  VDD VDD sg13_lv_pmos w=5u   l=0.13u ng=1 as=1.7p   ad=1.7p   ps=10.68u pd=10.68u
XMODbn DN  bD  VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p  ad=0.85p  ps=5.68u  pd=5.68u
* wire load estimates
CwcD cD VSS 1f
CwaD aD VSS 1f
CwbD bD VSS 1f
.ends pfd
