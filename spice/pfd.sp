* pfd: tri-state phase-frequency detector. Two kit flops sg13g2_dfrbp_1 (D tied high) clocked by REF and by FB
* raise UP and DN requests; when both are up, their AND resets both flops through a delay element, so both
* outputs pulse together for a reset time on every cycle and the pump sees no dead zone.
*
* Reset path: N1 = NAND(QU, QD) -> a resistive-pull-up inverter (PMOS in series with rhigh R1 into cap_cmim C1 on
* N3; a plain NMOS discharges N3 at once when N1 rises, so the release is fast) -> a low-threshold inverter ->
* RESET_B of both flops. About half of the delay element (N1 falling to RESET_B falling) is R1*C1 (about 7.4 kOhm
* and 17 fF with the gates on N3), which spreads less over the corners (rhigh: -2300 ppm/K against its +-25 %
* sheet; cap_cmim +-10 %) than gates do: 157 ps ff to 242 ps ss, a ratio of 1.54 against about 1.8 for the MOS
* parts alone (note cmos-03). The kit flop's own RESET_B -> Q path (196-376 ps) adds to the reset pulse seen at
* the outputs; it is not part of the delay element.
* Outputs: each Q -> inverter -> a split into an inverter (to UPB's driver) and an always-on transmission gate
* of equal delay (to UP's driver) -> equal output inverters; UP and UPB (DN and DNB) cross within a few ps.
*
* Ports (figures from benches/pfd.py: ideal 20 ps REF/FB edges at 125 MHz, 20 fF on each output):
*   REF, FB   CMOS 0 .. vdd, rising edges compared; each drives one kit flop's CLK pin (about 2 um of gate,
*             about 3 fF estimated).
*   UP, DN    CMOS 0 .. vdd (about 15 mV under- and overshoot), high from their clock edge until the reset;
*             at zero phase error both are high for 681 ps ss, 519 ps tt, 388 ps ff (delay element 242 / 200 /
*             157 ps from the AND's output to RESET_B, 80 / 58 / 43 ps in the AND, the kit flop's
*             RESET_B -> Q 376 / 270 / 196 ps). 10-90 % rise/fall into 20 fF: 98/90 ps ss, 54/47 ps ff.
*   UPB, DNB  complements of UP, DN, crossing them within 3.6 ps (ss) and 2.7 ps (ff), 4.1 ps (tt), either edge;
*             10-90 % rise/fall into 20 fF: 72/65 ps ss, 37/34 ps ff.
*   Transfer: average (UP - DN) on-time follows the phase error with gain 1.06-1.07 over +-20 ps, within
*             1 ps of +-5 ps at +-5 ps (no dead zone); +-100 ps gives +108..110 / -102..-104 ps.
*   VDD, VSS  supply: 74 uW at tt (66 uW ss, 83 uW ff), 125 MHz, zero phase error, the four 20 fF loads included.
* Runs: doc/runs/pfd_<corner>.md. Wire loads are estimates (block not drawn).
*
.subckt pfd REF FB UP UPB DN DNB VDD VSS
XFU QU QUN REF VDD RSTB VDD VSS sg13g2_dfrbp_1  $ kit flop, D high, clocked by REF: Q = UP request
XFD QD QDN FB VDD RSTB VDD VSS sg13g2_dfrbp_1  $ kit flop, D high, clocked by FB: Q = DN request
XMNa N1 QU VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND(QU, QD) = the AND's complement; 1 um PMOS restores N1 fast after reset
XMNb N1 QD VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNc N1 QU nn1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ 1.5 um series NMOS: N1 falls within about 50 ps of the later Q (the flops' Q is a slow edge)
XMNd nn1 QD VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u
XMRa r1 N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ pull-up of the delay node; 4 um so its on-resistance (about 0.4 kOhm) is small beside R1
XR1 r1 N3 VSS rhigh w=0.5u l=2.7u b=0  $ rhigh 0.5 x 2.7 um, about 7.4 kOhm: the delay's R. rhigh's negative TC (-2300 ppm/K) offsets part of the MOS delays' slowing at ss (hot), so the delay stays in 150-250 ps at every corner (note cmos-03)
XMRb N3 N1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ releases the reset fast: N3 falls as soon as N1 rises, no R in that path
XC1 N3 VSS cap_cmim w=2.5u l=2.5u  $ the delay's C, about 9.4 fF (plus about 4 fF of gates and junctions)
XMI2p RSTB N3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ RESET_B driver, skewed: narrow PMOS and wide NMOS put its threshold low on N3's slow RC ramp
XMI2n RSTB N3 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ drives both flops' RESET_B (about 7 fF with wire) low
XMZUp cU QU VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ first inverter after Q: a sharp edge for the split below (the flop's Q edge is slow), 2/1 um
XMZUn cU QU VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSUp aU cU VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u  $ split, inverting branch (to UPB); 2.2/1.2 um matched to the transmission gate beside it at tt, ss, ff
XMSUn aU cU VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMTUn bU VDD cU VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u  $ split, non-inverting branch: transmission gate, always on, delay equal to the inverter beside it
XMTUp bU VSS cU VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u  $ PMOS wider: it passes the rising edge
XMOUap UPB aU VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ output driver UPB: 5/2.5 um drive the pump's switch gates (about 20 fF): 10-90 % edges 72/65 ps ss, 37/34 ps ff
XMOUan UPB aU VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMOUbp UP bU VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ output driver UP, equal to UPB's; its input comes through the gate, so UP's edges are slower (98/90 ps ss)
XMOUbn UP bU VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMZDp cD QD VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ DN side: same as the UP side, device for device
XMZDn cD QD VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMSDp aD cD VDD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMSDn aD cD VSS VSS sg13_lv_nmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u
XMTDn bD VDD cD VSS sg13_lv_nmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u
XMTDp bD VSS cD VDD sg13_lv_pmos w=2.2u l=0.13u ng=1 as=0.748p ad=0.748p ps=5.08u pd=5.08u
XMODap DNB aD VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMODan DNB aD VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
XMODbp DN bD VDD VDD sg13_lv_pmos w=5u l=0.13u ng=1 as=1.7p ad=1.7p ps=10.68u pd=10.68u
XMODbn DN bD VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u
CwQU QU VSS 1f  $ wire load estimate
CwQD QD VSS 1f  $ wire load estimate
CwQUN QUN VSS 1f  $ wire load estimate
CwQDN QDN VSS 1f  $ wire load estimate
CwN1 N1 VSS 1f  $ wire load estimate
Cwnn1 nn1 VSS 1f  $ wire load estimate
Cwr1 r1 VSS 1f  $ wire load estimate
CwN3 N3 VSS 1f  $ wire load estimate
CwRSTB RSTB VSS 2f  $ wire load estimate (about 10 um to both flops)
CwcU cU VSS 1f  $ wire load estimate
CwcD cD VSS 1f  $ wire load estimate
CwaU aU VSS 1f  $ wire load estimate
CwbU bU VSS 1f  $ wire load estimate
CwaD aD VSS 1f  $ wire load estimate
CwbD bD VSS 1f  $ wire load estimate
.ends pfd
