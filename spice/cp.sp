* cp: current-steering charge pump of baztailpll (IHP SG13G2, lv devices, 1.2 V +-5 %)
*
* Icp = 75 uA x (1 + ICP0 + 2 ICP1) = 75/150/225/300 uA, mirrored from IREF (50 uA = vdd/RB from the bias).
* Unit: one NMOS finger 8/2 um (L = 2 um: the sink's drain-voltage dependence sets Icp's flatness over the window)
* or one PMOS pair of fingers 2 x 10/1 um carries 25 uA; the IREF reference device is 2 units.
* Steering: transmission gates (the window 0.25 V .. vdd-0.25 V is too wide for single-polarity switches) move
* the PMOS source current (node ps) to VCP while UP.EN, else to the dump node dmp; the NMOS sink (node ns) from
* VCP while DN.EN, else from dmp. No charge reaches VCP while EN = 0. The VCP gate and the dump gate of a side are
* copies, so their channel charges on ps (ns) cancel; what each edge pair still leaves on VCP (static phase offset)
* is set by dmp - VCP (amplifier B's offset, below 1 mV), the swing of ps and ns while both gates of a side are off
* (balanced by 150 fF on ns) and the gates' width (notes cpfix-01..03; benches/cp_offset.py).
* Replica: a 1/3-scale copy of the pump (same code switching, switches always on) whose middle node vrep is held
* at VCP by amplifier A, which sets the PMOS gate line vbp: Iup = Idn at the present VCP.
* Amplifier B (two-stage, Miller): VFORCE = 0: a rail-to-rail input stage makes it a unity-gain follower that
* holds dmp at VCP; its NMOS mirror outputs are cascoded so their drains sit at their diodes' voltage (a systematic
* offset of 4-13 mV otherwise, note cpfix-01). VFORCE = 1: that stage is off, a second input stage (NMOS pair,
* VCP against VMID) drives the same output stage, and a transmission gate ties dmp to VCP: VCP is driven to VMID (about 200 uA sink
* capability, more source; closed-loop output resistance well under 100 ohm) (R6).
* VWIN: two comparators against an rhigh divider at 0.22 vdd and 0.78 vdd (11:28:11). With no absolute reference
* the thresholds follow vdd; these ratios put them inside 0.25 V .. vdd-0.25 V at every vdd from 1.14 to 1.26 V,
* so VWIN is 1 whenever VCP is outside the window (and already 12-26 mV inside it).
*
* Ports (figures from benches/pump.py, benches/cp_offset.py and benches/vforce.py: doc/runs/pump_<corner>.md,
* cp_offset_<corner>.md (pump and offset rerun after notes cpfix-01..03), vforce_<corner>.md (first cut, not rerun)):
*  UP UPB DN DNB   CMOS 0/vdd (1.14 V ss, 1.26 V ff) from the pfd; UP = 1 pumps charge into VCP (VCP rises).
*  VCP             pump output into the loop filter. Window 0.25 .. 0.89 V ss, 0.25 .. 1.01 V ff. Icp at VCP = vdd/2,
*                  code 1: 150.6 uA tt, 126.9 uA ss, 180.4 uA ff (Icp follows IREF = vdd/RB: Icp*R1 is what holds);
*                  over the window Icp moves by -11 % .. +10 % of its mid value (ff; -8 .. +9 % ss);
*                  up/down mismatch <= 1.36 % tt, 1.70 % ss, 1.14 % ff (all codes).
*                  Static phase offset with the pfd (benches/cp_offset.py, VCP held behind the filter, code 1):
*                  -7.8 / -2.6 / -11.1 ps at VMID (tt/ss/ff), -19 .. -37 ps at 0.35 V and 0.85 V (FB early;
*                  the 5 ps aim is not met at the window ends, note cpfix-03). Lock-like drive, 1 ns UP = DN each
*                  8 ns (benches/pump.py): net 70 / 20 / 127 nA (tt/ss/ff; first cut 442 / 284 / 677 nA).
*                  Closed loop (benches/loop.py settling run, lock at VTUNE 0.62 V): lock_err 14.2 / 22.1 / 18.7 ps
*                  (tt/ss/ff; first cut 29 ps tt).
*                  VFORCE = 1: VMID within 0.9 / 3.1 / 0.4 mV, 29 / 48 / 18 ohm (tt/ss/ff), >= 138 uA sink and
*                  >= 258 uA source for 10 mV.
*  IREF            50 uA into this pin (42.5 ss, 59.0 ff): NMOS reference whose drain is held a follower Vgs above
*                  its gate (a diode with its Vds raised, so the sinks match it at mid-window); pin 0.70 V.
*  ICP0 ICP1       CMOS code: Icp = 75 uA x (1 + ICP0 + 2 ICP1) at tt.
*  EN              CMOS: 0 = both currents to the dump node (leak into VCP with the pfd running: 0.04 / 0.5 / 0.2 nA).
*  VFORCE          CMOS: 1 = drive VCP to VMID.
*  VMID            vdd/2 reference from the bias (drives gates only).
*  VWIN            CMOS output: 1 while VCP < 0.22 vdd or VCP > 0.78 vdd: thresholds 0.265 / 0.935 V tt,
*                  0.251 / 0.887 V ss, 0.277 / 0.981 V ff (inside the window at every corner).
*  VDD VSS         supply. Power at tt (bias excluded): 0.58 mW at code 1, 0.82 mW at code 3, 0.56 mW with VFORCE.
*
.subckt cp UP UPB DN DNB VCP IREF ICP0 ICP1 EN VFORCE VMID VWIN VDD VSS

* ---------------- reference and bias lines ----------------
XMNREF IREF vbn VSS VSS sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u  $ IREF reference: 2 units of 25 uA (8/2 um fingers, like the sinks)
XMNSF VDD IREF vbn VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ follower: the reference's drain sits a Vgs above its gate, near VMID
XMNSB vbn vbn VSS VSS sg13_lv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ follower load, about 2.5 uA (1/20 of MNREF)
Cwvbn vbn VSS 10f $ wire load estimate (gate line across the pump)
XMNB1 vbpt vbn VSS VSS sg13_lv_nmos w=3.2u l=2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ 10 uA into the PMOS tail diode
XMPB1 vbpt vbpt VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ PMOS tail bias diode (10 uA per 4 um)

* ---------------- control logic (transistor gates) ----------------
XMLI1N enb EN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ inverter EN -> enb
XMLI1P enb EN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter EN -> enb
XMLI2N i0b ICP0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ inverter ICP0 -> i0b
XMLI2P i0b ICP0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter ICP0 -> i0b
XMLI3N i1b ICP1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ inverter ICP1 -> i1b
XMLI3P i1b ICP1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter ICP1 -> i1b
XMLI4N vfb VFORCE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ inverter VFORCE -> vfb
XMLI4P vfb VFORCE VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ inverter VFORCE -> vfb
* make-before-break steering drive
XMUD1N   upd1  UP    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUD1P   upd1  UP    VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUD2N   upd   upd1  VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUD2P   upd   upd1  VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUD3N   ubd1  UPB   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUD3P   ubd1  UPB   VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUD4N   ubd   ubd1  VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUD4P   ubd   ubd1  VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUV1P   un1   enb   VDD   VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMUV2P   vu    UPB   un1   VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMUV3P   vu    ubd   un1   VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMUV1N   vu    enb   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMUV2N   vu    UPB   un2   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMUV3N   un2   ubd   VSS   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMUW1N   vub   UP    un3   VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMUW2N   vub   upd   un3   VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMUW3N   un3   EN    VSS   VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMUW1P   vub   EN    VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMUW2P   un4   UP    VDD   VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMUW3P   vub   upd   un4   VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMUX1P   du    UP    VDD   VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMUX2P   du    upd   VDD   VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMUX3P   du    EN    VDD   VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMUX1N   du    UP    un5   VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUX2N   un5   upd   un6   VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUX3N   un6   EN    VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMUY1P   un7   enb   VDD   VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMUY2P   un8   UPB   un7   VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMUY3P   dub   ubd   un8   VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMUY1N   dub   enb   VSS   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMUY2N   dub   UPB   VSS   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMUY3N   dub   ubd   VSS   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

XMDD1N   dpd1  DN    VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDD1P   dpd1  DN    VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDD2N   dpd   dpd1  VSS   VSS sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDD2P   dpd   dpd1  VDD   VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDD3N   dbd1  DNB   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDD3P   dbd1  DNB   VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDD4N   dbd   dbd1  VSS   VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDD4P   dbd   dbd1  VDD   VDD sg13_lv_pmos w=2u l=0.16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDV1P   dn1   enb   VDD   VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMDV2P   vd    DNB   dn1   VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMDV3P   vd    dbd   dn1   VDD sg13_lv_pmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMDV1N   vd    enb   VSS   VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u
XMDV2N   vd    DNB   dn2   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMDV3N   dn2   dbd   VSS   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMDW1N   vdb   DN    dn3   VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMDW2N   vdb   dpd   dn3   VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMDW3N   dn3   EN    VSS   VSS sg13_lv_nmos w=3u l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u pd=6.68u
XMDW1P   vdb   EN    VDD   VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMDW2P   dn4   DN    VDD   VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMDW3P   vdb   dpd   dn4   VDD sg13_lv_pmos w=6u l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMDX1P   dd    DN    VDD   VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMDX2P   dd    dpd   VDD   VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMDX3P   dd    EN    VDD   VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMDX1N   dd    DN    dn5   VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDX2N   dn5   dpd   dn6   VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDX3N   dn6   EN    VSS   VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDY1P   dn7   enb   VDD   VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMDY2P   dn8   DNB   dn7   VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMDY3P   ddb   dbd   dn8   VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMDY1N   ddb   enb   VSS   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMDY2N   ddb   DNB   VSS   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMDY3N   ddb   dbd   VSS   VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u

* ---------------- code switching of the mirror gates (static) ----------------
XMG1N vbn ICP0 gn1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gn1 = vbn while ICP0 (transmission gate)
XMG1P vbn i0b gn1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ transmission gate
XMG1D gn1 i0b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ gn1 = VSS (branch off) while not ICP0
XMG2N vbn ICP1 gn2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gn2 = vbn while ICP1
XMG2P vbn i1b gn2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ transmission gate
XMG2D gn2 i1b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ gn2 = VSS while not ICP1
XMG3N vbp ICP0 gp1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gp1 = vbp while ICP0
XMG3P vbp i0b gp1 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ transmission gate
XMG3U gp1 ICP0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gp1 = VDD while not ICP0
XMG4N vbp ICP1 gp2 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gp2 = vbp while ICP1
XMG4P vbp i1b gp2 VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ transmission gate
XMG4U gp2 ICP1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gp2 = VDD while not ICP1

* ---------------- pump: sources, sinks, steering ----------------
XMPS0 ps vbp VDD VDD sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ 75 uA base unit (3 x 20/1 um), Vdsat about 0.1 V for the top of the window
XMPS1 ps gp1 VDD VDD sg13_lv_pmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ +75 uA with ICP0
XMPS2 ps gp2 VDD VDD sg13_lv_pmos w=120u l=1u ng=12 as=25.8p ad=22.8p ps=145.2u pd=124.6u  $ +150 uA with ICP1
XMNS0 ns vbn VSS VSS sg13_lv_nmos w=24.9u l=2u ng=3 as=5.976p ad=5.976p ps=34.64u pd=34.64u  $ 75 uA base unit = 1.5 x IREF (3 x 8.3/2 um: 8.3 not 8 because the sink sits at VMID minus the gate drop, the reference at about 0.69 V)
XMNS1 ns gn1 VSS VSS sg13_lv_nmos w=24.9u l=2u ng=3 as=5.976p ad=5.976p ps=34.64u pd=34.64u  $ +75 uA with ICP0
XMNS2 ns gn2 VSS VSS sg13_lv_nmos w=49.8u l=2u ng=6 as=11.95p ad=9.462p ps=69.28u pd=52.08u  $ +150 uA with ICP1
XMTU1N ps vu VCP VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ up to VCP while UP.EN; 8 um, not 12: the charge left on VCP per edge pair grows with the gates' channel charge (note cpfix-03)
XMTU1P ps vub VCP VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ PMOS half, conducts near the top of the window: 20 um is the least that keeps up/down mismatch <= 2 % at code 3, ss, VCP = vdd-0.25 V (16 um: 2.15 %)
XMTU2N ps du dmp VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ up to the dump node otherwise; a copy of the VCP gate, so the two gates' channel charges on ps cancel
XMTU2P ps dub dmp VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ copy of MTU1P
XMTD1N ns vd VCP VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ down from VCP while DN.EN; same gates as the up side
XMTD1P ns vdb VCP VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ copy of MTU1P
XMTD2N ns dd dmp VSS sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ down from the dump node otherwise
XMTD2P ns ddb dmp VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ copy of MTU1P
XCNS ns VSS cap_cmim w=10u l=10u $ 150 fF on the sink node: ns alone is about 100 fF against about 250 fF on ps (the wide PMOS sources), so
* ns swung 2.6 times as far as ps while both gates of a side are off at an edge (-194 / +75 mV, tt), and the sink lost more
* charge there than the source; with it the swings are about equal and the net charge per cycle at VMID fell from
* +1.5 fC to +0.7 fC (tt, pfd driving; 300 fF overshoots at ff) (note cpfix-02)


* ---------------- replica leg, 1/3 scale, switches on ----------------
XMRP0 rps vbp VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ 1/3 of MPS0
XMRP1 rps gp1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ 1/3 of MPS1
XMRP2 rps gp2 VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ 1/3 of MPS2
XMRN0 rns vbn VSS VSS sg13_lv_nmos w=8.3u l=2u ng=1 as=2.822p ad=2.822p ps=17.28u pd=17.28u  $ 1/3 of MNS0
XMRN1 rns gn1 VSS VSS sg13_lv_nmos w=8.3u l=2u ng=1 as=2.822p ad=2.822p ps=17.28u pd=17.28u  $ 1/3 of MNS1
XMRN2 rns gn2 VSS VSS sg13_lv_nmos w=16.6u l=2u ng=2 as=5.644p ad=3.154p ps=34.56u pd=17.36u  $ 1/3 of MNS2
XMRTPN rps VDD vrep VSS sg13_lv_nmos w=2.67u l=0.13u ng=1 as=0.9078p ad=0.9078p ps=6.02u pd=6.02u  $ 1/3 of a steering TG (8/20 um), always on (same drop per current)
XMRTPP rps VSS vrep VDD sg13_lv_pmos w=6.67u l=0.13u ng=2 as=2.2678p ad=1.2673p ps=14.7u pd=7.43u
XMRTNN vrep VDD rns VSS sg13_lv_nmos w=2.67u l=0.13u ng=1 as=0.9078p ad=0.9078p ps=6.02u pd=6.02u  $ 1/3 of a steering TG, always on
XMRTNP vrep VSS rns VDD sg13_lv_pmos w=6.67u l=0.13u ng=2 as=2.2678p ad=1.2673p ps=14.7u pd=7.43u

* ---------------- amplifier A: vbp = A (vrep - VCP); rail-to-rail input, single stage ----------------
* NMOS and PMOS input pairs in weak inversion (Vgs about 0.26 V / 0.37 V) so both work together at mid-rail
* at 1.14 V; their drain currents are summed at vbp through diode/mirror pairs (4-quadrant).
XMAT1 atn vbn VSS VSS sg13_lv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ NMOS tail 2.5 uA (1/10 unit)
XMAT2 atp vbpt VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ PMOS tail 2.5 uA
XMAN1 apd1 vrep atn VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ NMOS pair, + input
XMAN2 apd2 VCP atn VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ NMOS pair, - input
XMAP1 and1 vrep atp VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ PMOS pair, + input
XMAP2 and2 VCP atp VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ PMOS pair, - input
XMAD1 apd1 apd1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ PMOS diode (weak inversion: keeps the NMOS pair's drain high)
XMAD2 apd2 apd2 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ PMOS diode
XMAD3 and1 and1 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ NMOS diode
XMAD4 and2 and2 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ NMOS diode
XMAF1 and3 apd2 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ flip: I(MAN2) -> NMOS diode and3
XMAF2 and3 and3 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMAF3 apd3 and2 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ flip: I(MAP2) -> PMOS diode apd3
XMAF4 apd3 apd3 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMAO1 vbp apd1 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ out: + I(MAN1)
XMAO2 vbp apd3 VDD VDD sg13_lv_pmos w=8u l=0.5u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u  $ out: + I(MAP2)
XMAO3 vbp and1 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ out: - I(MAP1)
XMAO4 vbp and3 VSS VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ out: - I(MAN2)
* while VFORCE = 1, vbp is tied to a PMOS reference diode (one pump unit at 25 uA): amplifier A may have railed
* while VCP sat outside the replica's range (filter precharged at a rail), and its slew (2.5 uA into vbp) would
* take microseconds; the tie makes the pump sources nominal at once and the force amplifier holds VCP (R6)
XMPD0 vbpd vbpd VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ reference diode, same unit as the pump sources
XMND0 vbpd vbn VSS VSS sg13_lv_nmos w=8u l=2u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 25 uA into it (one sink unit)
XMXVN vbp VFORCE vbpd VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ tie vbp to vbpd while VFORCE
XMXVP vbp vfb vbpd VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
Cwvbpd vbpd VSS 1f $ wire load estimate
XCVBP vbp VDD cap_cmim w=57.7u l=57.7u $ dominant pole of the replica loop (vrep is the second pole)

* ---------------- amplifier B: follower (dmp = VCP) or force (VCP = VMID) ----------------
XCDMP dmp VSS cap_cmim w=36.5u l=36.5u $ 2 pF: holds dmp through switching edges (the follower is slower)
XMXON dmp VFORCE VCP VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ dmp tied to VCP while VFORCE (150 uA: about 20 mV, inside the loop)
XMXOP dmp vfb VCP VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* follower first stage (VFORCE = 0), same topology as A at 10 uA a tail; + input dmp, - input VCP, output o1;
* its tails are switched off while VFORCE = 1
XMBE1N vbn vfb btg VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ btg = vbn while not VFORCE
XMBE1P vbn VFORCE btg VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBE1D btg VFORCE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ btg = VSS while VFORCE
XMBE2N vbpt vfb bptg VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bptg = vbpt while not VFORCE
XMBE2P vbpt VFORCE bptg VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBE2U bptg vfb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bptg = VDD while VFORCE
XMBT1 btn btg VSS VSS sg13_lv_nmos w=3.2u l=2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ NMOS tail 10 uA
XMBT2 btp bptg VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ PMOS tail 10 uA
XMBN1 bpd1 dmp btn VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ NMOS pair, + input
XMBN2 bpd2 VCP btn VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ NMOS pair, - input
XMBP1 bnd1 dmp btp VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ PMOS pair, + input
XMBP2 bnd2 VCP btp VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ PMOS pair, - input
XMBD1 bpd1 bpd1 VDD VDD sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u  $ PMOS diode; diodes and mirrors of this stage L = 2 um (W x 4, same density) to cut their drain-voltage error
XMBD2 bpd2 bpd2 VDD VDD sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u  $ PMOS diode
XMBD3 bnd1 bnd1 VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ NMOS diode
XMBD4 bnd2 bnd2 VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ NMOS diode
XMBF1 bnd3 bpd2 VDD VDD sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u  $ flip: I(MBN2) -> bnd3
XMBF2 bnd3 bnd3 VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u
XMBF3 bc5 bnd2 VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ flip: I(MBP2) -> bpd3
XMBF4 bpd3 bpd3 VDD VDD sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u
XMBO1 o1 bpd1 VDD VDD sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u  $ out: + I(MBN1)
XMBO2 o1 bpd3 VDD VDD sg13_lv_pmos w=80u l=2u ng=8 as=18.2p ad=15.2p ps=103.64u pd=83.04u  $ out: + I(MBP2)
XMBO3 bc3 bnd1 VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ out: - I(MBP1)
XMBO4 bc4 bnd3 VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ out: - I(MBN2)
* force first stage (VFORCE = 1): NMOS pair at VMID, PMOS mirror load at the output stage's current density, so
* that o1 balances with no systematic offset (VCP on the diode side: VCP up -> o1 up -> dmp, VCP down)
XMFE1N vbn VFORCE ftg VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ ftg = vbn while VFORCE
XMFE1P vbn vfb ftg VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMFE1D ftg vfb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ ftg = VSS while not VFORCE
XMFT ftn ftg VSS VSS sg13_lv_nmos w=3.2u l=2u ng=1 as=1.088p ad=1.088p ps=7.08u pd=7.08u  $ tail 10 uA
XMFN1 fpd VCP ftn VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ pair, sense at VCP (the tie gate below is inside the loop)
XMFN2 o1 VMID ftn VSS sg13_lv_nmos w=10u l=1u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ pair, reference VMID
XMFP1 fpd fpd VDD VDD sg13_lv_pmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ load diode, 5 uA: W set so that fpd = o1 at balance (MBOP's density and Vds), no systematic offset
XMFP2 o1 fpd VDD VDD sg13_lv_pmos w=0.9u l=0.5u ng=1 as=0.306p ad=0.306p ps=2.48u pd=2.48u  $ load out
* second stage: PMOS common source, NMOS sink 200 uA (sink capability of the force mode)
XMBOP dmp o1 VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  $ 150 uA quiescent, Vdsat about 0.1 V: reaches vdd-0.25 V
XMBON dmp vbn VSS VSS sg13_lv_nmos w=64u l=2u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u  $ 200 uA = 4 x IREF: sinks >= 100 uA in force mode at every corner
* NMOS cascodes on the three NMOS mirror outputs whose drains sit high (o1 about 0.64 V, bpd3 about 0.83 V)
* while their diodes sit at about 0.2 V: the lv NMOS's drain-voltage dependence (still about 10 % over 0.45 V at
* L = 2 um in weak inversion) left a systematic follower offset dmp - VCP of 4-13 mV, which the switching edges
* turned into charge on VCP (note cpfix-01)
XMBC3 o1 vcn bc3 VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ cascode of MBO3: holds its drain near the diode voltage
XMBC4 o1 vcn bc4 VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ cascode of MBO4
XMBC5 bpd3 vcn bc5 VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ cascode of the flip MBF3
XMBCB vcn vbpt VDD VDD sg13_lv_pmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 5 uA into the cascode bias stack (the pair's half current)
XMBCU vcn vcn vcl VSS sg13_lv_nmos w=40u l=0.5u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ stack top: a copy of the cascodes, so their sources sit at vcl
XMBCL vcl vcl VSS VSS sg13_lv_nmos w=40u l=2u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ stack bottom: a copy of the mirror diodes at their current, vcl = bnd1
* result (scratch dc, VCP held, UP = DN = 0): dmp - VCP = +0.3 .. +0.8 mV over 0.35 .. 0.85 V at tt, ss, ff (was +3.4 .. +13 mV)
XRZ o1 bcz VSS rppd w=1u l=2.55u b=0 $ Miller zero nulling, about 1/gm of MBOP
XCC bcz dmp cap_cmim w=36.5u l=36.5u $ Miller capacitor

* ---------------- VWIN: window comparators ----------------
XRW1 VDD vwh VSS rhigh w=0.5u l=19.43u b=0 $ divider top: vwh = 0.78 vdd <= vdd - 0.25 V down to vdd = 1.14 V
XRW2 vwh vwl VSS rhigh w=0.5u l=49.44u b=0 $ divider middle
XRW3 vwl VSS VSS rhigh w=0.5u l=19.43u b=0 $ divider bottom: vwl = 0.22 vdd >= 0.25 V down to vdd = 1.14 V
* low comparator, PMOS pair (inputs near 0.25 V): clo low while VCP < vwl; second stage cl2 high while VCP < vwl
XMCLT cltp vbpt VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ tail 2.5 uA
XMCL1 cld VCP cltp VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pair
XMCL2 clo vwl cltp VDD sg13_lv_pmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pair
XMCL3 cld cld VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror load diode, L = 2 um for gain
XMCL4 clo cld VSS VSS sg13_lv_nmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror load out
XMCL5 cl2 clo VSS VSS sg13_lv_nmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ second stage, 2 x MCL3 at 2 x its current: trips where the pair balances
XMCL6 cl2 vbpt VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2.5 uA load of the second stage
* high comparator, NMOS pair (inputs near vdd-0.25 V): cho high while VCP > vwh; ch2 low while VCP > vwh
XMCHT chtn vbn VSS VSS sg13_lv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ tail 2.5 uA
XMCH1 chd VCP chtn VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pair
XMCH2 cho vwh chtn VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pair
XMCH3 chd chd VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mirror load diode, L = 2 um for gain
XMCH4 cho chd VDD VDD sg13_lv_pmos w=2u l=2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mirror load out
XMCH5 ch2 cho VDD VDD sg13_lv_pmos w=4u l=2u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ second stage, 2 x MCH3 at 2 x its current
XMCH6 ch2 vbn VSS VSS sg13_lv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 2.5 uA load of the second stage
* logic: x1 = low while VCP < vwl; x2 = low while VCP > vwh; VWIN = NAND(x1, x2), buffered
XMW1N x1 cl2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ inverter
XMW1P x1 cl2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW2N ch3 ch2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ inverter
XMW2P ch3 ch2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW3N x2 ch3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ inverter
XMW3P x2 ch3 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW4P vw0 x1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND
XMW5P vw0 x2 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW4N vw0 x1 lw1 VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW5N lw1 x2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW6N vw1 vw0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ buffer
XMW6P vw1 vw0 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW7N VWIN vw1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ output inverter, drives the logic's input
XMW7P VWIN vw1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* ---------------- wire load estimates ----------------
Cwvcp VCP VSS 20f $ wire load estimate (about 100 um to the filter)
Cwdmp dmp VSS 10f $ wire load estimate (about 50 um)
Cwps ps VSS 5f $ wire load estimate
Cwns ns VSS 5f $ wire load estimate
Cwrps rps VSS 2f $ wire load estimate
Cwrns rns VSS 2f $ wire load estimate
Cwvrep vrep VSS 2f $ wire load estimate
Cwvbp vbp VSS 10f $ wire load estimate (gate line across the pump)
Cwiref IREF VSS 10f $ wire load estimate (gate line across the pump)
Cwgn1 gn1 VSS 5f $ wire load estimate
Cwgn2 gn2 VSS 5f $ wire load estimate
Cwgp1 gp1 VSS 5f $ wire load estimate
Cwgp2 gp2 VSS 5f $ wire load estimate
Cwvbpt vbpt VSS 5f $ wire load estimate
Cwvu vu VSS 3f
Cwvub vub VSS 3f
Cwdu du VSS 3f
Cwdub dub VSS 3f
Cwupd1 upd1 VSS 1f
Cwupd upd VSS 1f
Cwubd1 ubd1 VSS 1f
Cwubd ubd VSS 1f
Cwun1 un1 VSS 1f
Cwun2 un2 VSS 1f
Cwun3 un3 VSS 1f
Cwun4 un4 VSS 1f
Cwun5 un5 VSS 1f
Cwun6 un6 VSS 1f
Cwun7 un7 VSS 1f
Cwun8 un8 VSS 1f
Cwvd vd VSS 3f
Cwvdb vdb VSS 3f
Cwdd dd VSS 3f
Cwddb ddb VSS 3f
Cwdpd1 dpd1 VSS 1f
Cwdpd dpd VSS 1f
Cwdbd1 dbd1 VSS 1f
Cwdbd dbd VSS 1f
Cwdn1 dn1 VSS 1f
Cwdn2 dn2 VSS 1f
Cwdn3 dn3 VSS 1f
Cwdn4 dn4 VSS 1f
Cwdn5 dn5 VSS 1f
Cwdn6 dn6 VSS 1f
Cwdn7 dn7 VSS 1f
Cwdn8 dn8 VSS 1f
Cwenb enb VSS 3f $ wire load estimate
Cwi0b i0b VSS 2f $ wire load estimate
Cwi1b i1b VSS 2f $ wire load estimate
Cwvfb vfb VSS 3f $ wire load estimate
Cwatn atn VSS 1f $ wire load estimate
Cwatp atp VSS 1f $ wire load estimate
Cwapd1 apd1 VSS 1f $ wire load estimate
Cwapd2 apd2 VSS 1f $ wire load estimate
Cwapd3 apd3 VSS 1f $ wire load estimate
Cwand1 and1 VSS 1f $ wire load estimate
Cwand2 and2 VSS 1f $ wire load estimate
Cwand3 and3 VSS 1f $ wire load estimate
Cwbtg btg VSS 1f $ wire load estimate
Cwbptg bptg VSS 1f $ wire load estimate
Cwftg ftg VSS 1f $ wire load estimate
Cwftn ftn VSS 1f $ wire load estimate
Cwfpd fpd VSS 1f $ wire load estimate
Cwbtn btn VSS 1f $ wire load estimate
Cwbtp btp VSS 1f $ wire load estimate
Cwbpd1 bpd1 VSS 1f $ wire load estimate
Cwbpd2 bpd2 VSS 1f $ wire load estimate
Cwbpd3 bpd3 VSS 1f $ wire load estimate
Cwbnd1 bnd1 VSS 1f $ wire load estimate
Cwbnd2 bnd2 VSS 1f $ wire load estimate
Cwbnd3 bnd3 VSS 1f $ wire load estimate
Cwo1 o1 VSS 2f $ wire load estimate
Cwbc3 bc3 VSS 1f $ wire load estimate
Cwbc4 bc4 VSS 1f $ wire load estimate
Cwbc5 bc5 VSS 1f $ wire load estimate
Cwvcn vcn VSS 2f $ wire load estimate
Cwvcl vcl VSS 1f $ wire load estimate
Cwbcz bcz VSS 1f $ wire load estimate
Cwvwh vwh VSS 1f $ wire load estimate
Cwvwl vwl VSS 1f $ wire load estimate
Cwcltp cltp VSS 1f $ wire load estimate
Cwcld cld VSS 1f $ wire load estimate
Cwclo clo VSS 1f $ wire load estimate
Cwchtn chtn VSS 1f $ wire load estimate
Cwchd chd VSS 1f $ wire load estimate
Cwcho cho VSS 1f $ wire load estimate
Cwcl2 cl2 VSS 1f $ wire load estimate
Cwch2 ch2 VSS 1f $ wire load estimate
Cwch3 ch3 VSS 1f $ wire load estimate
Cwx1 x1 VSS 1f $ wire load estimate
Cwx2 x2 VSS 1f $ wire load estimate
Cwvw0 vw0 VSS 1f $ wire load estimate
Cwlw1 lw1 VSS 1f $ wire load estimate
Cwvw1 vw1 VSS 1f $ wire load estimate
Cwvwin VWIN VSS 20f $ wire load estimate (about 100 um to the logic)
.ends cp
