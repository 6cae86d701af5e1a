* ======================================================================================================================
* cmlbuf.sp  CML buffer from the tank to a clock input
* ======================================================================================================================
.subckt cmlbuf INP INN OUTP OUTN VBN VDD VSS

* ---- coupling from the tank ----
XCcp INP GP cap_cmim w=8.2u l=8.2u $ 100 fF against about 20 fF of gate: keeps 83 % of the tank swing
XCcn INN GN cap_cmim w=8.2u l=8.2u $ as XCcp

* ---- gate bias ----
XRb1 VDD VG VSS rppd w=0.5u l=37.5u b=0 $ VG = 0.85 VDD at 9 uA: 0.3-0.4 V of tail headroom at every corner
XRb2 VG VSS VSS rppd w=0.5u l=212.5u b=0 $ lower leg of the VG divider
XCvg VG VSS cap_cmim w=20u l=20u $ keeps the tap quiet for both gate resistors
XRgp VG GP VSS rppd w=0.5u l=48u b=0 $ 25 kohm: high-pass at 64 MHz, about 25 kohm of load on a tank side
XRgn VG GN VSS rppd w=0.5u l=48u b=0 $ as XRgp

* ---- switching pair and loads ----
XM1 OUTN GP TL VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ steers 1 mA on about 0.3 V differential, 25 fF on the tank
XM2 OUTP GN TL VSS sg13_lv_nmos w=20u l=0.13u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ as XM1
XRL1 VDD OUTP VSS rppd w=2u l=5.4u b=0 $ 810 ohm at ss: output common mode 0.77 V (R8); 2 um wide for 0.5 mA
XRL2 VDD OUTN VSS rppd w=2u l=5.4u b=0 $ as XRL1

* ---- tail ----
XMt TL VBN VSS VSS sg13_lv_nmos w=20u l=0.5u ng=4 as=5.3p ad=3.8p ps=32.12u pd=21.52u $ 1 mA, ten unit tails of 2/0.5 um

* ---- wire loads ----
Cw1 GP VSS 2f
Cw2 GN VSS 2f
Cw3 TL VSS 2f
Cw4 VG VSS 1f
Cw5 OUTP VSS 10f $ 50 um to the next stage
Cw6 OUTN VSS 10f $ 50 um to the next stage
.ends cmlbuf
