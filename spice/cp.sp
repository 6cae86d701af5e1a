* cp: current-steering charge pump of baztailpll (IHP SG13G2, lv devices, 1.2 V +-5 %)
*
* Icp = 75 uA x (1 + ICP0 + 2 ICP1) = 75/150/225/300 uA, mirrored from IREF (50 uA = vdd/RB from the bias).
* Unit: one NMOS finger 10/1 um or one PMOS pair of fingers 2 x 10/1 um carries 25 uA; the IREF reference device is 2 units.
* Steering: transmission gates (the window 0.25 V .. vdd-0.25 V is too wide for single-polarity switches) move
* the PMOS source current (node ps) to VCP while UP.EN, else to the dump node dmp; the NMOS sink (node ns) from
* VCP while DN.EN, else from dmp. No charge reaches VCP while EN = 0.
* Replica: a 1/3-scale copy of the pump (same code switching, switches always on) whose middle node vrep is held
* at VCP by amplifier A, which sets the PMOS gate line vbp: Iup = Idn at the present VCP.
* Amplifier B (two-stage, rail-to-rail input, Miller): VFORCE = 0: unity-gain follower that holds dmp at VCP.
* VFORCE = 1: its input moves to VMID, its feedback to VCP, and a transmission gate ties dmp to VCP: VCP is driven
* to VMID (about 150 uA sink capability, more source; closed-loop output resistance well under 100 ohm) (R6).
* VWIN: two comparators against an rhigh divider (0.208 vdd and 0.792 vdd = 0.25 V and vdd-0.25 V at 1.2 V).
*
* Ports (levels from benches/pump.py; see doc/runs/pump_<corner>.md for measured figures):
*  UP UPB DN DNB   CMOS 0/vdd from the pfd; UP = 1 pumps charge into VCP (VCP rises).
*  VCP             pump output into the loop filter; window 0.25 V .. vdd-0.25 V; VMID while VFORCE = 1.
*  IREF            50 uA into this pin: NMOS reference whose drain is held a follower Vgs above its gate (a diode
*                  with its Vds raised to about VMID, so the sinks match it at mid-window).
*  ICP0 ICP1       CMOS code: Icp = 75 uA x (1 + ICP0 + 2 ICP1).
*  EN              CMOS: 0 = both currents to the dump node.
*  VFORCE          CMOS: 1 = drive VCP to VMID.
*  VMID            vdd/2 reference from the bias (drives two gates only).
*  VWIN            CMOS output: 1 while VCP < 0.208 vdd or VCP > 0.792 vdd.
*  VDD VSS         supply.
*
.subckt cp UP UPB DN DNB VCP IREF ICP0 ICP1 EN VFORCE VMID VWIN VDD VSS

* ---------------- reference and bias lines ----------------
XMNREF IREF vbn VSS VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ IREF reference: 2 units of 25 uA (10/1 um fingers, like the sinks)
XMNSF VDD IREF vbn VSS sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ follower: the reference's drain sits a Vgs above its gate, near VMID
XMNSB vbn vbn VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ follower load, about 2.5 uA (1/20 of MNREF)
Cwvbn vbn VSS 10f $ wire load estimate (gate line across the pump)
XMNB1 vbpt vbn VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 10 uA into the PMOS tail diode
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
* a_up = UP.EN = NOR(UPB, enb); ab_up = NAND(UP, EN): complementary gate drives of the up steering gates
XMLA1P la1 UPB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ NOR pull-up, series pair sized 2x for equal rise with the NAND
XMLA2P a_up enb la1 VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ NOR pull-up
XMLA1N a_up UPB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR pull-down
XMLA2N a_up enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR pull-down
XMLB1P ab_up UP VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NAND pull-up
XMLB2P ab_up EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NAND pull-up
XMLB1N ab_up UP lb1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NAND pull-down, series pair
XMLB2N lb1 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NAND pull-down
* d_dn = DN.EN = NOR(DNB, enb); db_dn = NAND(DN, EN)
XMLC1P lc1 DNB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ NOR pull-up
XMLC2P d_dn enb lc1 VDD sg13_lv_pmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u  $ NOR pull-up
XMLC1N d_dn DNB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR pull-down
XMLC2N d_dn enb VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NOR pull-down
XMLD1P db_dn DN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NAND pull-up
XMLD2P db_dn EN VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NAND pull-up
XMLD1N db_dn DN ld1 VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NAND pull-down
XMLD2N ld1 EN VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NAND pull-down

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
XMNS0 ns vbn VSS VSS sg13_lv_nmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  $ 75 uA base unit = 1.5 x IREF (3 x 10/1 um)
XMNS1 ns gn1 VSS VSS sg13_lv_nmos w=30u l=1u ng=3 as=7.2p ad=7.2p ps=41.44u pd=41.44u  $ +75 uA with ICP0
XMNS2 ns gn2 VSS VSS sg13_lv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ +150 uA with ICP1
XMTU1N ps a_up VCP VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u  $ up to VCP while UP.EN
XMTU1P ps ab_up VCP VDD sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u  $ (PMOS half: conducts near the top of the window)
XMTU2N ps ab_up dmp VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u  $ up to the dump node otherwise
XMTU2P ps a_up dmp VDD sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMTD1N ns d_dn VCP VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u  $ down from VCP while DN.EN
XMTD1P ns db_dn VCP VDD sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u
XMTD2N ns db_dn dmp VSS sg13_lv_nmos w=12u l=0.13u ng=3 as=2.88p ad=2.88p ps=17.44u pd=17.44u  $ down from the dump node otherwise
XMTD2P ns d_dn dmp VDD sg13_lv_pmos w=24u l=0.13u ng=6 as=5.76p ad=4.56p ps=34.88u pd=26.28u

* ---------------- replica leg, 1/3 scale, switches on ----------------
XMRP0 rps vbp VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ 1/3 of MPS0
XMRP1 rps gp1 VDD VDD sg13_lv_pmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ 1/3 of MPS1
XMRP2 rps gp2 VDD VDD sg13_lv_pmos w=40u l=1u ng=4 as=10.6p ad=7.6p ps=62.12u pd=41.52u  $ 1/3 of MPS2
XMRN0 rns vbn VSS VSS sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 1/3 of MNS0
XMRN1 rns gn1 VSS VSS sg13_lv_nmos w=10u l=1u ng=1 as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ 1/3 of MNS1
XMRN2 rns gn2 VSS VSS sg13_lv_nmos w=20u l=1u ng=2 as=6.8p ad=3.8p ps=41.36u pd=20.76u  $ 1/3 of MNS2
XMRTPN rps VDD vrep VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1/3 of a steering TG, always on (same drop per current)
XMRTPP rps VSS vrep VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
XMRTNN vrep VDD rns VSS sg13_lv_nmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1/3 of a steering TG, always on
XMRTNP vrep VSS rns VDD sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* ---------------- amplifier A: vbp = A (vrep - VCP); rail-to-rail input, single stage ----------------
* NMOS and PMOS input pairs in weak inversion (Vgs about 0.26 V / 0.37 V) so both work together at mid-rail
* at 1.14 V; their drain currents are summed at vbp through diode/mirror pairs (4-quadrant).
XMAT1 atn vbn VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NMOS tail 2.5 uA (1/10 unit)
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
XCVBP vbp VDD cap_cmim w=57.7u l=57.7u $ dominant pole of the replica loop (vrep is the second pole)

* ---------------- amplifier B: follower (dmp = VCP) or force (VCP = VMID) ----------------
* input mux: bref = VCP (VFORCE = 0) or VMID (1); bfb = dmp (0) or VCP (1)
XMXR1N VCP vfb bref VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bref = VCP while not VFORCE
XMXR1P VCP VFORCE bref VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXR2N VMID VFORCE bref VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bref = VMID while VFORCE
XMXR2P VMID vfb bref VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXF1N dmp vfb bfb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bfb = dmp while not VFORCE
XMXF1P dmp VFORCE bfb VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXF2N VCP VFORCE bfb VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ bfb = VCP while VFORCE (feedback taken at VCP: the TG is inside the loop)
XMXF2P VCP vfb bfb VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMXON dmp VFORCE VCP VSS sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ dmp tied to VCP while VFORCE (150 uA: about 20 mV, inside the loop)
XMXOP dmp vfb VCP VDD sg13_lv_pmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* first stage, same topology as A at 10 uA a tail; + input bfb, - input bref, output o1
XMBT1 btn vbn VSS VSS sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ NMOS tail 10 uA
XMBT2 btp vbpt VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ PMOS tail 10 uA
XMBN1 bpd1 bfb btn VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ NMOS pair, + input
XMBN2 bpd2 bref btn VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ NMOS pair, - input
XMBP1 bnd1 bfb btp VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ PMOS pair, + input
XMBP2 bnd2 bref btp VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ PMOS pair, - input
XMBD1 bpd1 bpd1 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ PMOS diode
XMBD2 bpd2 bpd2 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ PMOS diode
XMBD3 bnd1 bnd1 VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ NMOS diode
XMBD4 bnd2 bnd2 VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ NMOS diode
XMBF1 bnd3 bpd2 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ flip: I(MBN2) -> bnd3
XMBF2 bnd3 bnd3 VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u
XMBF3 bpd3 bnd2 VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ flip: I(MBP2) -> bpd3
XMBF4 bpd3 bpd3 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
XMBO1 o1 bpd1 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ out: + I(MBN1)
XMBO2 o1 bpd3 VDD VDD sg13_lv_pmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u  $ out: + I(MBP2)
XMBO3 o1 bnd1 VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ out: - I(MBP1)
XMBO4 o1 bnd3 VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ out: - I(MBN2)
* second stage: PMOS common source, NMOS sink 150 uA (sink capability of the force mode)
XMBOP dmp o1 VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p ad=11.4p ps=75.16u pd=64.56u  $ 150 uA quiescent, Vdsat about 0.1 V: reaches vdd-0.25 V
XMBON dmp vbn VSS VSS sg13_lv_nmos w=60u l=1u ng=6 as=14.4p ad=11.4p ps=82.88u pd=62.28u  $ 150 uA = 3 x IREF: sinks >= 100 uA in force mode
XRZ o1 bcz VSS rppd w=1u l=2.55u b=0 $ Miller zero nulling, about 1/gm of MBOP
XCC bcz dmp cap_cmim w=36.5u l=36.5u $ Miller capacitor

* ---------------- VWIN: window comparators ----------------
XRW1 VDD vwh VSS rhigh w=0.5u l=18.4u b=0 $ divider top: vwh = 0.792 vdd (vdd - 0.25 V at 1.2 V)
XRW2 vwh vwl VSS rhigh w=0.5u l=51.5u b=0 $ divider middle
XRW3 vwl VSS VSS rhigh w=0.5u l=18.4u b=0 $ divider bottom: vwl = 0.208 vdd (0.25 V at 1.2 V)
* low comparator, PMOS pair (inputs near 0.25 V): clo low while VCP < vwl
XMCLT cltp vbpt VDD VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ tail 2.5 uA
XMCL1 cld VCP cltp VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pair
XMCL2 clo vwl cltp VDD sg13_lv_pmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pair
XMCL3 cld cld VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror load diode
XMCL4 clo cld VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror load out
* high comparator, NMOS pair (inputs near vdd-0.25 V): cho high while VCP > vwh
XMCHT chtn vbn VSS VSS sg13_lv_nmos w=1u l=1u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ tail 2.5 uA
XMCH1 chd VCP chtn VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pair
XMCH2 cho vwh chtn VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pair
XMCH3 chd chd VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mirror load diode
XMCH4 cho chd VDD VDD sg13_lv_pmos w=2u l=1u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ mirror load out
* logic: x1 = low while VCP < vwl; x2 = low while VCP > vwh; VWIN = NAND(x1, x2), buffered
XMW1N cl1 clo VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ inverter
XMW1P cl1 clo VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW2N x1 cl1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ inverter
XMW2P x1 cl1 VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW3N x2 cho VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ inverter
XMW3P x2 cho VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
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
Cwaup a_up VSS 3f $ wire load estimate
Cwabup ab_up VSS 3f $ wire load estimate
Cwddn d_dn VSS 3f $ wire load estimate
Cwdbdn db_dn VSS 3f $ wire load estimate
Cwenb enb VSS 3f $ wire load estimate
Cwi0b i0b VSS 2f $ wire load estimate
Cwi1b i1b VSS 2f $ wire load estimate
Cwvfb vfb VSS 3f $ wire load estimate
Cwla1 la1 VSS 1f $ wire load estimate
Cwlb1 lb1 VSS 1f $ wire load estimate
Cwlc1 lc1 VSS 1f $ wire load estimate
Cwld1 ld1 VSS 1f $ wire load estimate
Cwatn atn VSS 1f $ wire load estimate
Cwatp atp VSS 1f $ wire load estimate
Cwapd1 apd1 VSS 1f $ wire load estimate
Cwapd2 apd2 VSS 1f $ wire load estimate
Cwapd3 apd3 VSS 1f $ wire load estimate
Cwand1 and1 VSS 1f $ wire load estimate
Cwand2 and2 VSS 1f $ wire load estimate
Cwand3 and3 VSS 1f $ wire load estimate
Cwbref bref VSS 2f $ wire load estimate
Cwbfb bfb VSS 2f $ wire load estimate
Cwbtn btn VSS 1f $ wire load estimate
Cwbtp btp VSS 1f $ wire load estimate
Cwbpd1 bpd1 VSS 1f $ wire load estimate
Cwbpd2 bpd2 VSS 1f $ wire load estimate
Cwbpd3 bpd3 VSS 1f $ wire load estimate
Cwbnd1 bnd1 VSS 1f $ wire load estimate
Cwbnd2 bnd2 VSS 1f $ wire load estimate
Cwbnd3 bnd3 VSS 1f $ wire load estimate
Cwo1 o1 VSS 2f $ wire load estimate
Cwbcz bcz VSS 1f $ wire load estimate
Cwvwh vwh VSS 1f $ wire load estimate
Cwvwl vwl VSS 1f $ wire load estimate
Cwcltp cltp VSS 1f $ wire load estimate
Cwcld cld VSS 1f $ wire load estimate
Cwclo clo VSS 1f $ wire load estimate
Cwchtn chtn VSS 1f $ wire load estimate
Cwchd chd VSS 1f $ wire load estimate
Cwcho cho VSS 1f $ wire load estimate
Cwcl1 cl1 VSS 1f $ wire load estimate
Cwx1 x1 VSS 1f $ wire load estimate
Cwx2 x2 VSS 1f $ wire load estimate
Cwvw0 vw0 VSS 1f $ wire load estimate
Cwlw1 lw1 VSS 1f $ wire load estimate
Cwvw1 vw1 VSS 1f $ wire load estimate
Cwvwin VWIN VSS 20f $ wire load estimate (about 100 um to the logic)
.ends cp
