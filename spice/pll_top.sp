* ======================================================================================================================
* pll_top.sp  baztailpll top level, the leaf blocks wired
* ======================================================================================================================
* Not a listed cell: decks .include it after the cells. The 20 fF PHY loads on IP, IN, QP, QN are the bench's.
* Top-level wire loads are estimates from the floor plan (filter capacitors about 300 um from the pump, VCO about
* 200 um from the filter, divider about 150 um from the PFD), 0.2 fF/um of route, at least 1 fF a net.
.subckt pll_top REF VDD VSS B0 B1 B2 TAIL_EN ICP0 ICP1 CP_EN VFORCE P0 P1 P2 P3 FB FBC VCP VTUNE VWIN
+ OUTP OUTN IP IN QP QN
xbias VDD VSS iref_cp iref_vco vbn vmid bias
xpfd REF FB up upb dn dnb VDD VSS pfd
xcp up upb dn dnb VCP iref_cp ICP0 ICP1 CP_EN VFORCE vmid VWIN VDD VSS cp
xlf VCP VTUNE VSS lf
xvco OUTP OUTN ctap VTUNE iref_vco B0 B1 B2 TAIL_EN VDD VSS vco
xcoil OUTP OUTN ctap coil
* two buffers isolate the quadrature divider and the feedback divider from the tank (R8)
xbufq OUTP OUTN ckq_p ckq_n vbn VDD VSS cmlbuf
xbufd OUTP OUTN ckd_p ckd_n vbn VDD VSS cmlbuf
xquad ckq_p ckq_n vbn IP IN QP QN VDD VSS quadgen
* divider chain: FO_i -> FIN_i+1, MODOUT_i+1 -> MODIN_i, last MODIN high
xd1 ckd_p ckd_n mod2 P0 fo1 FB vbn VDD VSS div23_cml
xd2 fo1 fo2 mod3 mod2 P1 VDD VSS div23_tspc
xd3 fo2 fo3 mod4 mod3 P2 VDD VSS div23_tspc
xd4 fo3 fo4 VDD mod4 P3 VDD VSS div23_tspc
* FBC, the logic's count clock: the last cell's MODOUT (high about one period of that cell's input) through two
* kit inverters, so the counter never sees FB's 0.26-0.5 ns pulse
xfbc1 fbcb mod4 VDD VSS sg13g2_inv_1
xfbc2 FBC fbcb VDD VSS sg13g2_inv_2
* wire load estimates (0.2 fF/um of route)
Cw_ref REF VSS 20f $ wire load estimate: 100 um from the reference input to the PFD
Cw_fb FB VSS 30f $ wire load estimate: 150 um from the divider to the PFD
Cw_vcp VCP VSS 60f $ wire load estimate: 300 um from the pump to the filter's capacitors
Cw_vtune VTUNE VSS 40f $ wire load estimate: 200 um from the filter to the varactors
Cw_irefcp iref_cp VSS 40f $ wire load estimate: 200 um from the bias to the pump
Cw_irefvco iref_vco VSS 40f $ wire load estimate: 200 um from the bias to the VCO tail mirror
Cw_vbn vbn VSS 60f $ wire load estimate: 300 um of CML tail bias to three blocks
Cw_vmid vmid VSS 40f $ wire load estimate: 200 um from the bias to the pump
Cw_ckq1 ckq_p VSS 10f $ wire load estimate: 50 um buffer to quadgen
Cw_ckq2 ckq_n VSS 10f $ wire load estimate: 50 um buffer to quadgen
Cw_ckd1 ckd_p VSS 10f $ wire load estimate: 50 um buffer to the first divider cell
Cw_ckd2 ckd_n VSS 10f $ wire load estimate: 50 um buffer to the first divider cell
Cw_fo1 fo1 VSS 4f $ wire load estimate: 20 um between divider cells
Cw_fo2 fo2 VSS 4f $ wire load estimate: 20 um between divider cells
Cw_fo3 fo3 VSS 4f $ wire load estimate: 20 um between divider cells
Cw_fo4 fo4 VSS 1f $ wire load estimate: unused output stub
Cw_mod2 mod2 VSS 4f $ wire load estimate: 20 um between divider cells
Cw_mod3 mod3 VSS 4f $ wire load estimate: 20 um between divider cells
Cw_mod4 mod4 VSS 4f $ wire load estimate: 20 um between divider cells
Cw_fbcb fbcb VSS 1f $ wire load estimate: between the two FBC inverters
Cw_fbc FBC VSS 40f $ wire load estimate: 200 um from the divider to the logic
Cw_up up VSS 4f $ wire load estimate: 20 um PFD to pump
Cw_upb upb VSS 4f $ wire load estimate: 20 um PFD to pump
Cw_dn dn VSS 4f $ wire load estimate: 20 um PFD to pump
Cw_dnb dnb VSS 4f $ wire load estimate: 20 um PFD to pump
.ends pll_top
