* ======================================================================================================================
* bias.sp  Reference currents and voltages of the PLL
* ======================================================================================================================
.subckt bias VDD VSS IREF_CP IREF_VCO VBN_CML VMID

*---- amplifier tail bias -------------------------------------------------------------------------------------------
* The tails of both amplifiers hang on a resistor-fed diode, so no node of the block has a zero-current state.
XRT  VDD vn  VSS     rppd         w=0.5u l=100u b=0                                        $ 51 kohm, about 12 uA at tt
XMT  vn  vn  VSS VSS sg13_lv_nmos w=2u   l=1u   ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ diode, as the tails it sets
XCVN vn  VSS         cap_cmim     w=20u l=20u                                             $ 0.6 pF, the whole-chip point at ff converges with it
* wire load estimates
Cwvn vn VSS 2f

*---- VBN_CML from a CML load replica -------------------------------------------------------------------------------
* The loop holds a unit tail's drop across a replica load at 0.42 x VDD, so the CML swing follows VDD and not the
* resistor corner. The replica has the width of the CML loads, and the drop puts the amplifier's inputs near 0.7 V.
XRL   VDD      rl      VSS      rppd         w=1u   l=15.2u b=0                                        $ 4 kohm, 0.5 V at 125 uA
XMRC  rl       VBN_CML drep VSS sg13_lv_nmos w=16u  l=0.5u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ holds drep near a tail's 0.3 V
XMREP drep     VBN_CML VSS  VSS sg13_lv_nmos w=2u   l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ copy of the unit CML tail
XRW1  VDD      sw      VSS      rhigh        w=0.5u l=45.4u b=0                                        $ 135 kohm, the held drop: 0.42 x VDD gives ss 100 uA
XRW2  sw       w2      VSS      rhigh        w=0.5u l=31.3u b=0                                        $ 93 kohm, lower part
XRW3  w2       VSS     VSS      rhigh        w=0.5u l=31.3u b=0                                        $ as XRW2
XMBT  bt       vn      VSS  VSS sg13_lv_nmos w=2u   l=1u   ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ amplifier tail, 12 uA
XMB1  b1       rl      bt   VSS sg13_lv_nmos w=4u   l=1u   ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   $ input pair
XMB2  VBN_CML  sw      bt   VSS sg13_lv_nmos w=4u   l=1u   ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   $ input pair
XMB3  b1       b1      VDD  VDD sg13_lv_pmos w=8u   l=1u   ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ wide for a low Vsg, the inputs' headroom
XMB4  VBN_CML  b1      VDD  VDD sg13_lv_pmos w=8u   l=1u   ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ mirror load, output side
XCBN  VBN_CML  VSS              cap_cmim     w=26u  l=26u                                              $ 1 pF, dominant pole and tail kick-back
* wire load estimates
Cwrl   rl       VSS 2f
Cwdrep drep     VSS 1f
Cwsw   sw       VSS 2f
Cww2   w2       VSS 1f
Cwbt   bt       VSS 1f
Cwb1   b1       VSS 1f
Cwbn   VBN_CML  VSS 20f  $ 100 um to the CML blocks

*---- VMID ---------------------------------------------------------------------------------------------------------
XRD1  VDD  VMID VSS rhigh    w=0.5u  l=44u   b=0  $ 120 kohm, equal halves
XRD2  VMID VSS  VSS rhigh    w=0.5u  l=44u   b=0  $ 120 kohm
XCMID VMID VSS      cap_cmim w=36.5u l=36.5u      $ 2 pF, 0.12 us against supply noise
* wire load estimates
Cwmid VMID VSS 20f  $ 100 um to the cp

*---- IREF_CP and IREF_VCO = VMID / RB ----------------------------------------------------------------------------
* RB has the width of the loop filter's R1, so Icp x R1 does not follow the resistor corner.
XMAT at      vn   VSS VSS sg13_lv_nmos w=2u    l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ OTA tail, 12.5 uA
XMA1 a1      x    at  VSS sg13_lv_nmos w=4u    l=1u    ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   $ input pair
XMA2 vg      VMID at  VSS sg13_lv_nmos w=4u    l=1u    ng=2 as=1.36p ad=0.76p ps=9.36u  pd=4.76u   $ input pair
XMA3 a1      a1   VDD VDD sg13_lv_pmos w=2u    l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ MPR's current density
XMA4 vg      a1   VDD VDD sg13_lv_pmos w=2u    l=1u    ng=1 as=0.68p ad=0.68p ps=4.68u  pd=4.68u   $ load, output side
XMPR x       vg   VDD VDD sg13_lv_pmos w=8u    l=1u    ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u   $ 25 uA into RB at VMID
XRB  x       VSS  VSS     rppd         w=1u    l=92.2u b=0                                         $ 24 kohm, R1's width
XMPO IREF_CP vg   VDD VDD sg13_lv_pmos w=16u   l=1u    ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u  $ 2 x MPR, 50 uA
XMOV IREF_VCO vg  VDD VDD sg13_lv_pmos w=32u   l=1u    ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u  $ 4 x MPR, 100 uA to the vco diode
XCC  vg      VDD          cap_cmim     w=36.5u l=36.5u                                             $ 2 pF, dominant pole
* wire load estimates
Cwat at      VSS 1f
Cwa1 a1      VSS 1f
Cwvg vg      VSS 2f
Cwx  x       VSS 2f
Cwcp IREF_CP VSS 20f  $ 100 um to the cp
Cwvc IREF_VCO VSS 20f  $ 100 um to the vco
.ends bias
