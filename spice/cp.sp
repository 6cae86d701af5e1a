* ======================================================================================================================
* cp.sp  Current-steering charge pump with replica and window
* ======================================================================================================================
.subckt cp UP UPB DN DNB VCP IREF ICP0 ICP1 EN VFORCE VMID VWIN VDD VSS

*---- reference and bias lines -------------------------------------------------------------------------------------
XMNREF IREF vbn  VSS VSS sg13_lv_nmos w=16u  l=2u   ng=2 as=5.44p  ad=3.04p  ps=33.36u pd=16.76u  $ 2 sink units (8/2 um fingers)
XMNSF  VDD  IREF vbn VSS sg13_lv_nmos w=2u   l=0.5u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u   $ lifts the reference's drain near VMID
XMNSB  vbn  vbn  VSS VSS sg13_lv_nmos w=0.8u l=2u   ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u   $ follower load, 2.5 uA
Cwvbn  vbn  VSS  10f                                                                              $ gate line across the pump
XMNB1  vbpt vbn  VSS VSS sg13_lv_nmos w=3.2u l=2u   ng=1 as=1.088p ad=1.088p ps=7.08u  pd=7.08u   $ 10 uA into MPB1
XMPB1  vbpt vbpt VDD VDD sg13_lv_pmos w=4u   l=0.5u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u   $ tail bias diode, 10 uA per 4 um

*---- control inverters --------------------------------------------------------------------------------------------
XMLI1N enb EN     VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ EN inverter
XMLI1P enb EN     VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLI2N i0b ICP0   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ ICP0 inverter
XMLI2P i0b ICP0   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLI3N i1b ICP1   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ ICP1 inverter
XMLI3P i1b ICP1   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMLI4N vfb VFORCE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ VFORCE inverter
XMLI4P vfb VFORCE VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u

*---- steering drive -----------------------------------------------------------------------------------------------
* The VCP gate of a side turns on before its dump gate turns off, and the dump gate turns on again before the
* VCP gate turns off, so ps and ns are never left floating at an edge (note cpfix-04). The down side's delayed
* signals have one slow edge each, which lengthens the down pulse by a few ps and centres the static offset.
XMUD1N upd1 UP   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u  $ small, sets the overlap
XMUD1P upd1 UP   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMUD2N upd  upd1 VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ drives three gate inputs
XMUD2P upd  upd1 VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMUD3N ubd1 UPB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMUD3P ubd1 UPB  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMUD4N ubd  ubd1 VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMUD4P ubd  ubd1 VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMUV1P un1  enb  VDD VDD sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u  $ series pull-up sized 2x
XMUV2P vu   UPB  un1 VDD sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMUV3P vu   ubd  un1 VDD sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMUV1N vu   enb  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMUV2N vu   UPB  un2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMUV3N un2  ubd  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMUW1N vub  UP   un3 VSS sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMUW2N vub  upd  un3 VSS sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMUW3N un3  EN   VSS VSS sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMUW1P vub  EN   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMUW2P un4  UP   VDD VDD sg13_lv_pmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u  $ series pull-up, 20 um gate load
XMUW3P vub  upd  un4 VDD sg13_lv_pmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMUX1P du   UP   VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMUX2P du   upd  VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMUX3P du   EN   VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMUX1N du   UP   un5 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ three in series
XMUX2N un5  upd  un6 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMUX3N un6  EN   VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMUY1P un7  enb  VDD VDD sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u  $ three in series, 20 um load
XMUY2P un8  UPB  un7 VDD sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMUY3P dub  ubd  un8 VDD sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMUY1N dub  enb  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMUY2N dub  UPB  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMUY3N dub  ubd  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u

XMDD1N dpd1 DN   VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMDD1P dpd1 DN   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMDD2N dpd  dpd1 VSS VSS sg13_lv_nmos w=1u   l=0.35u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u  $ longer: slow fall, trims the top
XMDD2P dpd  dpd1 VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMDD3N dbd1 DNB  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMDD3P dbd1 DNB  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMDD4N dbd  dbd1 VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMDD4P dbd  dbd1 VDD VDD sg13_lv_pmos w=2u   l=0.17u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u  $ long: slow rise, trims the offset
XMDV1P dn1  enb  VDD VDD sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMDV2P vd   DNB  dn1 VDD sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMDV3P vd   dbd  dn1 VDD sg13_lv_pmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMDV1N vd   enb  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u  pd=1.68u
XMDV2N vd   DNB  dn2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMDV3N dn2  dbd  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMDW1N vdb  DN   dn3 VSS sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMDW2N vdb  dpd  dn3 VSS sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMDW3N dn3  EN   VSS VSS sg13_lv_nmos w=3u   l=0.13u ng=1 as=1.02p ad=1.02p ps=6.68u  pd=6.68u
XMDW1P vdb  EN   VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u  pd=2.68u
XMDW2P dn4  DN   VDD VDD sg13_lv_pmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMDW3P vdb  dpd  dn4 VDD sg13_lv_pmos w=6u   l=0.13u ng=2 as=2.04p ad=1.02p ps=13.36u pd=6.68u
XMDX1P dd   DN   VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMDX2P dd   dpd  VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMDX3P dd   EN   VDD VDD sg13_lv_pmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMDX1N dd   DN   dn5 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMDX2N dn5  dpd  dn6 VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMDX3N dn6  EN   VSS VSS sg13_lv_nmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u
XMDY1P dn7  enb  VDD VDD sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMDY2P dn8  DNB  dn7 VDD sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMDY3P ddb  dbd  dn8 VDD sg13_lv_pmos w=8u   l=0.13u ng=2 as=2.72p ad=1.36p ps=17.36u pd=8.68u
XMDY1N ddb  enb  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMDY2N ddb  DNB  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u
XMDY3N ddb  dbd  VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u  pd=3.68u

*---- code switching of the mirror gates ---------------------------------------------------------------------------
XMG1N vbn ICP0 gn1 VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gn1 = vbn while ICP0
XMG1P vbn i0b  gn1 VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG1D gn1 i0b  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ gn1 off while not ICP0
XMG2N vbn ICP1 gn2 VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gn2 = vbn while ICP1
XMG2P vbn i1b  gn2 VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG2D gn2 i1b  VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ gn2 off while not ICP1
XMG3N vbp ICP0 gp1 VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gp1 = vbp while ICP0
XMG3P vbp i0b  gp1 VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG3U gp1 ICP0 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gp1 off while not ICP0
XMG4N vbp ICP1 gp2 VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gp2 = vbp while ICP1
XMG4P vbp i1b  gp2 VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMG4U gp2 ICP1 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ gp2 off while not ICP1

*---- sources, sinks and steering gates ----------------------------------------------------------------------------
XMPS0  ps vbp VDD      VDD sg13_lv_pmos w=60u   l=1u    ng=6  as=14.4p  ad=11.4p  ps=82.88u pd=62.28u  $ 75 uA, Vdsat 0.1 V for the window top
XMPS1  ps gp1 VDD      VDD sg13_lv_pmos w=60u   l=1u    ng=6  as=14.4p  ad=11.4p  ps=82.88u pd=62.28u  $ +75 uA with ICP0
XMPS2  ps gp2 VDD      VDD sg13_lv_pmos w=120u  l=1u    ng=12 as=25.8p  ad=22.8p  ps=145.2u pd=124.6u  $ +150 uA with ICP1
XMNS0  ns vbn VSS      VSS sg13_lv_nmos w=24.9u l=2u    ng=3  as=5.976p ad=5.976p ps=34.64u pd=34.64u  $ 75 uA, 8.3 um for the lower Vds
XMNS1  ns gn1 VSS      VSS sg13_lv_nmos w=24.9u l=2u    ng=3  as=5.976p ad=5.976p ps=34.64u pd=34.64u  $ +75 uA with ICP0
XMNS2  ns gn2 VSS      VSS sg13_lv_nmos w=49.8u l=2u    ng=6  as=11.95p ad=9.462p ps=69.28u pd=52.08u  $ +150 uA with ICP1
XMTU1N ps vu  VCP      VSS sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   $ 8 um, less channel charge
XMTU1P ps vub VCP      VDD sg13_lv_pmos w=20u   l=0.13u ng=4  as=5.3p   ad=3.8p   ps=32.12u pd=21.52u  $ 20 um: code 3 headroom at ss
XMTU2N ps du  dmp      VSS sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   $ copy of the VCP gate
XMTU2P ps dub dmp      VDD sg13_lv_pmos w=20u   l=0.13u ng=4  as=5.3p   ad=3.8p   ps=32.12u pd=21.52u
XMTD1N ns vd  VCP      VSS sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u   $ same gates as the up side
XMTD1P ns vdb VCP      VDD sg13_lv_pmos w=20u   l=0.13u ng=4  as=5.3p   ad=3.8p   ps=32.12u pd=21.52u
XMTD2N ns dd  dmp      VSS sg13_lv_nmos w=8u    l=0.13u ng=2  as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XMTD2P ns ddb dmp      VDD sg13_lv_pmos w=20u   l=0.13u ng=4  as=5.3p   ad=3.8p   ps=32.12u pd=21.52u
XCNS   ns VSS cap_cmim                  w=10u   l=10u                                                  $ 150 fF, equal swing with ps

*---- replica leg --------------------------------------------------------------------------------------------------
XMRP0  rps  vbp VDD  VDD sg13_lv_pmos w=20u   l=1u    ng=2 as=6.8p    ad=3.8p    ps=41.36u pd=20.76u  $ 1/3 of MPS0
XMRP1  rps  gp1 VDD  VDD sg13_lv_pmos w=20u   l=1u    ng=2 as=6.8p    ad=3.8p    ps=41.36u pd=20.76u  $ 1/3 of MPS1
XMRP2  rps  gp2 VDD  VDD sg13_lv_pmos w=40u   l=1u    ng=4 as=10.6p   ad=7.6p    ps=62.12u pd=41.52u  $ 1/3 of MPS2
XMRN0  rns  vbn VSS  VSS sg13_lv_nmos w=8.3u  l=2u    ng=1 as=2.822p  ad=2.822p  ps=17.28u pd=17.28u  $ 1/3 of MNS0
XMRN1  rns  gn1 VSS  VSS sg13_lv_nmos w=8.3u  l=2u    ng=1 as=2.822p  ad=2.822p  ps=17.28u pd=17.28u  $ 1/3 of MNS1
XMRN2  rns  gn2 VSS  VSS sg13_lv_nmos w=16.6u l=2u    ng=2 as=5.644p  ad=3.154p  ps=34.56u pd=17.36u  $ 1/3 of MNS2
XMRTPN rps  VDD vrep VSS sg13_lv_nmos w=2.67u l=0.13u ng=1 as=0.9078p ad=0.9078p ps=6.02u  pd=6.02u   $ 1/3 of a steering gate, on
XMRTPP rps  VSS vrep VDD sg13_lv_pmos w=6.67u l=0.13u ng=2 as=2.2678p ad=1.2673p ps=14.7u  pd=7.43u
XMRTNN vrep VDD rns  VSS sg13_lv_nmos w=2.67u l=0.13u ng=1 as=0.9078p ad=0.9078p ps=6.02u  pd=6.02u   $ 1/3 of a steering gate, on
XMRTNP vrep VSS rns  VDD sg13_lv_pmos w=6.67u l=0.13u ng=2 as=2.2678p ad=1.2673p ps=14.7u  pd=7.43u

*---- amplifier A, replica servo -----------------------------------------------------------------------------------
* Both pairs run in weak inversion, so both work together at mid-rail at 1.14 V.
XMAT1 atn  vbn  VSS VSS sg13_lv_nmos w=0.8u l=2u   ng=1 as=0.272p ad=0.272p ps=2.28u  pd=2.28u  $ 2.5 uA, 1/10 unit
XMAT2 atp  vbpt VDD VDD sg13_lv_pmos w=1u   l=0.5u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u  $ 2.5 uA
XMAN1 apd1 vrep atn VSS sg13_lv_nmos w=4u   l=0.5u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ weak inversion at mid-rail
XMAN2 apd2 VCP  atn VSS sg13_lv_nmos w=4u   l=0.5u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMAP1 and1 vrep atp VDD sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u  $ weak inversion at mid-rail
XMAP2 and2 VCP  atp VDD sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XMAD1 apd1 apd1 VDD VDD sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u  $ keeps the NMOS drains high
XMAD2 apd2 apd2 VDD VDD sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XMAD3 and1 and1 VSS VSS sg13_lv_nmos w=4u   l=0.5u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMAD4 and2 and2 VSS VSS sg13_lv_nmos w=4u   l=0.5u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMAF1 and3 apd2 VDD VDD sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u  $ flip of MAN2
XMAF2 and3 and3 VSS VSS sg13_lv_nmos w=4u   l=0.5u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMAF3 apd3 and2 VSS VSS sg13_lv_nmos w=4u   l=0.5u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u  $ flip of MAP2
XMAF4 apd3 apd3 VDD VDD sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XMAO1 vbp  apd1 VDD VDD sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XMAO2 vbp  apd3 VDD VDD sg13_lv_pmos w=8u   l=0.5u ng=2 as=2.72p  ad=1.52p  ps=17.36u pd=8.76u
XMAO3 vbp  and1 VSS VSS sg13_lv_nmos w=4u   l=0.5u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
XMAO4 vbp  and3 VSS VSS sg13_lv_nmos w=4u   l=0.5u ng=1 as=1.36p  ad=1.36p  ps=8.68u  pd=8.68u
* While VFORCE = 1, vbp is tied to a reference diode because amplifier A may have railed while the
* filter sat at a rail, and its slew into vbp would take microseconds.
XMPD0  vbpd vbpd   VDD      VDD sg13_lv_pmos w=20u   l=1u    ng=2 as=6.8p  ad=3.8p  ps=41.36u pd=20.76u  $ one source unit
XMND0  vbpd vbn    VSS      VSS sg13_lv_nmos w=8u    l=2u    ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ one sink unit, 25 uA
XMXVN  vbp  VFORCE vbpd     VSS sg13_lv_nmos w=2u    l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ ties vbp while VFORCE
XMXVP  vbp  vfb    vbpd     VDD sg13_lv_pmos w=4u    l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u  pd=8.68u
Cwvbpd vbpd VSS    1f
XCVBP  vbp  VDD    cap_cmim                  w=57.7u l=57.7u                                             $ dominant pole of the replica loop

*---- amplifier B, dump follower and VCP force ---------------------------------------------------------------------
XCDMP dmp VSS    cap_cmim                  w=36.5u l=36.5u                                           $ 2 pF, holds dmp through edges
XMXON dmp VFORCE VCP      VSS sg13_lv_nmos w=10u   l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u  $ 20 mV at 150 uA, inside the loop
XMXOP dmp vfb    VCP      VDD sg13_lv_pmos w=20u   l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u
* follower input stage
XMBE1N vbn  vfb    btg  VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMBE1P vbn  VFORCE btg  VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMBE1D btg  VFORCE VSS  VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u   pd=1.68u
XMBE2N vbpt vfb    bptg VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMBE2P vbpt VFORCE bptg VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u   pd=4.68u
XMBE2U bptg vfb    VDD  VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u   pd=2.68u
XMBT1  btn  btg    VSS  VSS sg13_lv_nmos w=3.2u l=2u    ng=1 as=1.088p ad=1.088p ps=7.08u   pd=7.08u   $ 10 uA
XMBT2  btp  bptg   VDD  VDD sg13_lv_pmos w=4u   l=0.5u  ng=1 as=1.36p  ad=1.36p  ps=8.68u   pd=8.68u   $ 10 uA
XMBN1  bpd1 dmp    btn  VSS sg13_lv_nmos w=10u  l=0.5u  ng=2 as=3.4p   ad=1.9p   ps=21.36u  pd=10.76u
XMBN2  bpd2 VCP    btn  VSS sg13_lv_nmos w=10u  l=0.5u  ng=2 as=3.4p   ad=1.9p   ps=21.36u  pd=10.76u
XMBP1  bnd1 dmp    btp  VDD sg13_lv_pmos w=20u  l=0.5u  ng=4 as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u
XMBP2  bnd2 VCP    btp  VDD sg13_lv_pmos w=20u  l=0.5u  ng=4 as=5.3p   ad=3.8p   ps=32.12u  pd=21.52u
XMBD1  bpd1 bpd1   VDD  VDD sg13_lv_pmos w=80u  l=2u    ng=8 as=18.2p  ad=15.2p  ps=103.64u pd=83.04u  $ L = 2 um against drain-voltage error
XMBD2  bpd2 bpd2   VDD  VDD sg13_lv_pmos w=80u  l=2u    ng=8 as=18.2p  ad=15.2p  ps=103.64u pd=83.04u
XMBD3  bnd1 bnd1   VSS  VSS sg13_lv_nmos w=40u  l=2u    ng=4 as=10.6p  ad=7.6p   ps=62.12u  pd=41.52u
XMBD4  bnd2 bnd2   VSS  VSS sg13_lv_nmos w=40u  l=2u    ng=4 as=10.6p  ad=7.6p   ps=62.12u  pd=41.52u
XMBF1  bnd3 bpd2   VDD  VDD sg13_lv_pmos w=80u  l=2u    ng=8 as=18.2p  ad=15.2p  ps=103.64u pd=83.04u  $ flip of MBN2
XMBF2  bnd3 bnd3   VSS  VSS sg13_lv_nmos w=40u  l=2u    ng=4 as=10.6p  ad=7.6p   ps=62.12u  pd=41.52u
XMBF3  bc5  bnd2   VSS  VSS sg13_lv_nmos w=40u  l=2u    ng=4 as=10.6p  ad=7.6p   ps=62.12u  pd=41.52u  $ flip of MBP2
XMBF4  bpd3 bpd3   VDD  VDD sg13_lv_pmos w=80u  l=2u    ng=8 as=18.2p  ad=15.2p  ps=103.64u pd=83.04u
XMBO1  o1   bpd1   VDD  VDD sg13_lv_pmos w=80u  l=2u    ng=8 as=18.2p  ad=15.2p  ps=103.64u pd=83.04u
XMBO2  o1   bpd3   VDD  VDD sg13_lv_pmos w=80u  l=2u    ng=8 as=18.2p  ad=15.2p  ps=103.64u pd=83.04u
XMBO3  bc3  bnd1   VSS  VSS sg13_lv_nmos w=40u  l=2u    ng=4 as=10.6p  ad=7.6p   ps=62.12u  pd=41.52u
XMBO4  bc4  bnd3   VSS  VSS sg13_lv_nmos w=40u  l=2u    ng=4 as=10.6p  ad=7.6p   ps=62.12u  pd=41.52u
* force input stage
XMFE1N vbn VFORCE ftg VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p  ad=0.34p  ps=2.68u  pd=2.68u
XMFE1P vbn vfb    ftg VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p  ad=0.68p  ps=4.68u  pd=4.68u
XMFE1D ftg vfb    VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p  ad=0.17p  ps=1.68u  pd=1.68u
XMFT   ftn ftg    VSS VSS sg13_lv_nmos w=3.2u l=2u    ng=1 as=1.088p ad=1.088p ps=7.08u  pd=7.08u   $ 10 uA
XMFN1  fpd VCP    ftn VSS sg13_lv_nmos w=10u  l=1u    ng=2 as=3.4p   ad=1.9p   ps=21.36u pd=10.76u  $ senses VCP
XMFN2  o1  VMID   ftn VSS sg13_lv_nmos w=10u  l=1u    ng=2 as=3.4p   ad=1.9p   ps=21.36u pd=10.76u  $ reference VMID
XMFP1  fpd fpd    VDD VDD sg13_lv_pmos w=0.9u l=0.5u  ng=1 as=0.306p ad=0.306p ps=2.48u  pd=2.48u   $ 5 uA at MBOP's density
XMFP2  o1  fpd    VDD VDD sg13_lv_pmos w=0.9u l=0.5u  ng=1 as=0.306p ad=0.306p ps=2.48u  pd=2.48u
* output stage
XMBOP dmp o1  VDD VDD sg13_lv_pmos w=60u l=0.5u ng=12 as=12.9p  ad=11.4p  ps=75.16u pd=64.56u  $ 150 uA, reaches vdd - 0.25 V
XMBON dmp vbn VSS VSS sg13_lv_nmos w=64u l=2u   ng=8  as=14.56p ad=12.16p ps=83.64u pd=67.04u  $ 200 uA, force-mode sink
* The NMOS mirror outputs are cascoded because their drains sit 0.4-0.6 V above their diodes, and the
* lv NMOS's drain-voltage error left dmp 4-13 mV off VCP, which the edges turned into charge (note cpfix-01).
XMBC3 o1   vcn  bc3      VSS  sg13_lv_nmos w=40u   l=0.5u  ng=4 as=10.6p ad=7.6p  ps=62.12u pd=41.52u
XMBC4 o1   vcn  bc4      VSS  sg13_lv_nmos w=40u   l=0.5u  ng=4 as=10.6p ad=7.6p  ps=62.12u pd=41.52u
XMBC5 bpd3 vcn  bc5      VSS  sg13_lv_nmos w=40u   l=0.5u  ng=4 as=10.6p ad=7.6p  ps=62.12u pd=41.52u
XMBCB vcn  vbpt VDD      VDD  sg13_lv_pmos w=2u    l=0.5u  ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ 5 uA into the stack
XMBCU vcn  vcn  vcl      VSS  sg13_lv_nmos w=40u   l=0.5u  ng=4 as=10.6p ad=7.6p  ps=62.12u pd=41.52u  $ copy of the cascodes
XMBCL vcl  vcl  VSS      VSS  sg13_lv_nmos w=40u   l=2u    ng=4 as=10.6p ad=7.6p  ps=62.12u pd=41.52u  $ copy of the mirror diodes
XRZ   o1   bcz  VSS      rppd              w=1u    l=2.55u b=0                                         $ about 1/gm of MBOP
XCC   bcz  dmp  cap_cmim                   w=36.5u l=36.5u                                             $ Miller capacitor

*---- VWIN window comparators --------------------------------------------------------------------------------------
XRW1 VDD vwh VSS rhigh w=0.5u l=19.43u b=0  $ 0.78 vdd, inside the window
XRW2 vwh vwl VSS rhigh w=0.5u l=49.44u b=0
XRW3 vwl VSS VSS rhigh w=0.5u l=19.43u b=0  $ 0.22 vdd, inside the window
* low comparator
XMCLT cltp vbpt VDD  VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2.5 uA
XMCL1 cld  VCP  cltp VDD sg13_lv_pmos w=4u l=1u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pair
XMCL2 clo  vwl  cltp VDD sg13_lv_pmos w=4u l=1u   ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pair
XMCL3 cld  cld  VSS  VSS sg13_lv_nmos w=1u l=2u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ L = 2 um for gain
XMCL4 clo  cld  VSS  VSS sg13_lv_nmos w=1u l=2u   ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ mirror load out
XMCL5 cl2  clo  VSS  VSS sg13_lv_nmos w=2u l=2u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2 x MCL3, trips at balance
XMCL6 cl2  vbpt VDD  VDD sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2.5 uA
* high comparator
XMCHT chtn vbn VSS  VSS sg13_lv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 2.5 uA
XMCH1 chd  VCP chtn VSS sg13_lv_nmos w=4u   l=1u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ pair
XMCH2 cho  vwh chtn VSS sg13_lv_nmos w=4u   l=1u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ pair
XMCH3 chd  chd VDD  VDD sg13_lv_pmos w=2u   l=2u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ L = 2 um for gain
XMCH4 cho  chd VDD  VDD sg13_lv_pmos w=2u   l=2u ng=1 as=0.68p  ad=0.68p  ps=4.68u pd=4.68u  $ mirror load out
XMCH5 ch2  cho VDD  VDD sg13_lv_pmos w=4u   l=2u ng=1 as=1.36p  ad=1.36p  ps=8.68u pd=8.68u  $ 2 x MCH3, trips at balance
XMCH6 ch2  vbn VSS  VSS sg13_lv_nmos w=0.8u l=2u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ 2.5 uA
* VWIN = NAND(x1, x2)
XMW1N x1   cl2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ inverter
XMW1P x1   cl2 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW2N ch3  ch2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ inverter
XMW2P ch3  ch2 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW3N x2   ch3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ inverter
XMW3P x2   ch3 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW4P vw0  x1  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND
XMW5P vw0  x2  VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW4N vw0  x1  lw1 VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW5N lw1  x2  VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW6N vw1  vw0 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ buffer
XMW6P vw1  vw0 VDD VDD sg13_lv_pmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMW7N VWIN vw1 VSS VSS sg13_lv_nmos w=1u   l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ drives the logic
XMW7P VWIN vw1 VDD VDD sg13_lv_pmos w=2u   l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

*---- wire load estimates ------------------------------------------------------------------------------------------
Cwvcp  VCP  VSS 20f  $ 100 um to the filter
Cwdmp  dmp  VSS 10f  $ 50 um
Cwps   ps   VSS 5f
Cwns   ns   VSS 5f
Cwrps  rps  VSS 2f
Cwrns  rns  VSS 2f
Cwvrep vrep VSS 2f
Cwvbp  vbp  VSS 10f  $ gate line across the pump
Cwiref IREF VSS 10f  $ gate line across the pump
Cwgn1  gn1  VSS 5f
Cwgn2  gn2  VSS 5f
Cwgp1  gp1  VSS 5f
Cwgp2  gp2  VSS 5f
Cwvbpt vbpt VSS 5f
Cwvu   vu   VSS 3f
Cwvub  vub  VSS 3f
Cwdu   du   VSS 3f
Cwdub  dub  VSS 3f
Cwupd1 upd1 VSS 1f
Cwupd  upd  VSS 1f
Cwubd1 ubd1 VSS 1f
Cwubd  ubd  VSS 1f
Cwun1  un1  VSS 1f
Cwun2  un2  VSS 1f
Cwun3  un3  VSS 1f
Cwun4  un4  VSS 1f
Cwun5  un5  VSS 1f
Cwun6  un6  VSS 1f
Cwun7  un7  VSS 1f
Cwun8  un8  VSS 1f
Cwvd   vd   VSS 3f
Cwvdb  vdb  VSS 3f
Cwdd   dd   VSS 3f
Cwddb  ddb  VSS 3f
Cwdpd1 dpd1 VSS 1f
Cwdpd  dpd  VSS 1f
Cwdbd1 dbd1 VSS 1f
Cwdbd  dbd  VSS 1f
Cwdn1  dn1  VSS 1f
Cwdn2  dn2  VSS 1f
Cwdn3  dn3  VSS 1f
Cwdn4  dn4  VSS 1f
Cwdn5  dn5  VSS 1f
Cwdn6  dn6  VSS 1f
Cwdn7  dn7  VSS 1f
Cwdn8  dn8  VSS 1f
Cwenb  enb  VSS 3f
Cwi0b  i0b  VSS 2f
Cwi1b  i1b  VSS 2f
Cwvfb  vfb  VSS 3f
Cwatn  atn  VSS 1f
Cwatp  atp  VSS 1f
Cwapd1 apd1 VSS 1f
Cwapd2 apd2 VSS 1f
Cwapd3 apd3 VSS 1f
Cwand1 and1 VSS 1f
Cwand2 and2 VSS 1f
Cwand3 and3 VSS 1f
Cwbtg  btg  VSS 1f
Cwbptg bptg VSS 1f
Cwftg  ftg  VSS 1f
Cwftn  ftn  VSS 1f
Cwfpd  fpd  VSS 1f
Cwbtn  btn  VSS 1f
Cwbtp  btp  VSS 1f
Cwbpd1 bpd1 VSS 1f
Cwbpd2 bpd2 VSS 1f
Cwbpd3 bpd3 VSS 1f
Cwbnd1 bnd1 VSS 1f
Cwbnd2 bnd2 VSS 1f
Cwbnd3 bnd3 VSS 1f
Cwo1   o1   VSS 2f
Cwbc3  bc3  VSS 1f
Cwbc4  bc4  VSS 1f
Cwbc5  bc5  VSS 1f
Cwvcn  vcn  VSS 2f
Cwvcl  vcl  VSS 1f
Cwbcz  bcz  VSS 1f
Cwvwh  vwh  VSS 1f
Cwvwl  vwl  VSS 1f
Cwcltp cltp VSS 1f
Cwcld  cld  VSS 1f
Cwclo  clo  VSS 1f
Cwchtn chtn VSS 1f
Cwchd  chd  VSS 1f
Cwcho  cho  VSS 1f
Cwcl2  cl2  VSS 1f
Cwch2  ch2  VSS 1f
Cwch3  ch3  VSS 1f
Cwx1   x1   VSS 1f
Cwx2   x2   VSS 1f
Cwvw0  vw0  VSS 1f
Cwlw1  lw1  VSS 1f
Cwvw1  vw1  VSS 1f
Cwvwin VWIN VSS 20f  $ 100 um to the logic
.ends cp
