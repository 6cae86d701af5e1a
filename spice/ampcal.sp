* ======================================================================================================================
* ampcal.sp  VCO reference trim and tank amplitude flag
* ======================================================================================================================
.subckt ampcal OUTP OUTN IREF_IN IREF_OUT A0 A1 A2 AMP_HI VDD VSS

* ------------------------------------------------------------------------------------------------------------------
* Input diode
* ------------------------------------------------------------------------------------------------------------------
XMin     IREF_IN IREF_IN SIN     VSS     sg13_lv_nmos w=32u l=2u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u          $ 100 uA at 3 uA/um; L = 2 um for flicker noise
XSin     SIN     VDD     VSS     VSS     sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u       $ always on, the legs' switch drop per width

* ------------------------------------------------------------------------------------------------------------------
* Code decoder
* ------------------------------------------------------------------------------------------------------------------
* Thermometer legs, so the table is monotonic whatever the leg sizes.
XD1      T1      A0      A1      A2      VDD     VSS     sg13g2_or3_1
XD2      T2      A1      A2      VDD     VSS     sg13g2_or2_1
XD3      T3      A1      A0      A2      VDD     VSS     sg13g2_a21o_1
XD4      T4      A2      VDD     VSS     sg13g2_buf_1
XD5a     A01     A0      A1      VDD     VSS     sg13g2_or2_1
XD5      T5      A2      A01     VDD     VSS     sg13g2_and2_1
XD6      T6      A2      A1      VDD     VSS     sg13g2_and2_1
XD7      T7      A2      A1      A0      VDD     VSS     sg13g2_and3_1

* ------------------------------------------------------------------------------------------------------------------
* Trim legs
* ------------------------------------------------------------------------------------------------------------------
* IREF_OUT / IREF_IN near 0.75 x 1.117^code. Each leg adds the next step of the table, and the PMOS output
* carries four times the summed leg current to save power. The step legs are 1.3 times their share of the base
* width, because at about 1 um they carry less current per width than the base, most of all at ss_cold.
XMl0     SUM     IREF_IN L0      VSS     sg13_lv_nmos w=6u l=2u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u            $ base, 0.1875 x IREF_IN
XSl0     L0      VDD     VSS     VSS     sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u         $ always on, matches the legs' drop
XMl1     SUM     IREF_IN L1      VSS     sg13_lv_nmos w=0.91u l=2u ng=1 as=0.3094p ad=0.3094p ps=2.5u pd=2.5u        $ step 1, 0.022 x IREF_IN by width
XSl1     L1      T1      VSS     VSS     sg13_lv_nmos w=0.91u l=0.13u ng=1 as=0.3094p ad=0.3094p ps=2.5u pd=2.5u     $ as wide as its leg
XMl2     SUM     IREF_IN L2      VSS     sg13_lv_nmos w=1.02u l=2u ng=1 as=0.3468p ad=0.3468p ps=2.72u pd=2.72u      $ step 2
XSl2     L2      T2      VSS     VSS     sg13_lv_nmos w=1.02u l=0.13u ng=1 as=0.3468p ad=0.3468p ps=2.72u pd=2.72u  $ as wide as its leg
XMl3     SUM     IREF_IN L3      VSS     sg13_lv_nmos w=1.14u l=2u ng=1 as=0.3876p ad=0.3876p ps=2.96u pd=2.96u      $ step 3
XSl3     L3      T3      VSS     VSS     sg13_lv_nmos w=1.14u l=0.13u ng=1 as=0.3876p ad=0.3876p ps=2.96u pd=2.96u  $ as wide as its leg
XMl4     SUM     IREF_IN L4      VSS     sg13_lv_nmos w=1.27u l=2u ng=1 as=0.4318p ad=0.4318p ps=3.22u pd=3.22u      $ step 4
XSl4     L4      T4      VSS     VSS     sg13_lv_nmos w=1.27u l=0.13u ng=1 as=0.4318p ad=0.4318p ps=3.22u pd=3.22u  $ as wide as its leg
XMl5     SUM     IREF_IN L5      VSS     sg13_lv_nmos w=1.42u l=2u ng=1 as=0.4828p ad=0.4828p ps=3.52u pd=3.52u      $ step 5
XSl5     L5      T5      VSS     VSS     sg13_lv_nmos w=1.42u l=0.13u ng=1 as=0.4828p ad=0.4828p ps=3.52u pd=3.52u  $ as wide as its leg
XMl6     SUM     IREF_IN L6      VSS     sg13_lv_nmos w=1.59u l=2u ng=1 as=0.5406p ad=0.5406p ps=3.86u pd=3.86u      $ step 6
XSl6     L6      T6      VSS     VSS     sg13_lv_nmos w=1.59u l=0.13u ng=1 as=0.5406p ad=0.5406p ps=3.86u pd=3.86u  $ as wide as its leg
XMl7     SUM     IREF_IN L7      VSS     sg13_lv_nmos w=1.77u l=2u ng=1 as=0.6018p ad=0.6018p ps=4.22u pd=4.22u      $ step 7
XSl7     L7      T7      VSS     VSS     sg13_lv_nmos w=1.77u l=0.13u ng=1 as=0.6018p ad=0.6018p ps=4.22u pd=4.22u  $ as wide as its leg

* output mirror
XMpd     SUM     SUM     VDD     VDD     sg13_lv_pmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u          $ up to 52 uA
XMpo     IREF_OUT SUM    VDD     VDD     sg13_lv_pmos w=64u l=1u ng=8 as=14.56p ad=12.16p ps=83.64u pd=67.04u        $ 4 x Mpd; 0.47 V across it at code 7, ss_cold

* ------------------------------------------------------------------------------------------------------------------
* Threshold from a replica of the pair
* ------------------------------------------------------------------------------------------------------------------
* The pair's own device type at 16 uA/um, gate at VDD as the pair's. Below about 8 uA/um the gap between
* VDD - S and the pair's Vth drifts with temperature.
XMr      VDD     VDD     S       VSS     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ 16 uA
XMrs     S       IREF_IN VSS     VSS     sg13_lv_nmos w=5.12u l=2u ng=1 as=1.741p ad=1.741p ps=10.92u pd=10.92u      $ 0.16 x IREF_IN

* tap VB = VDD - alpha (VDD - S); AMP_HI shorts Rh for the falling threshold
XRt      VDD     H       VSS     rhigh w=0.5u l=40.1u b=0                                                               $ upper arm
XRh      H       VB      VSS     rppd w=0.5u l=4.2u b=0                                                               $ hysteresis step
XRs      VB      S       VSS     rhigh w=0.5u l=106u b=0                                                                $ lower arm
XMh      VB      HIB     H       VDD     sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ Ron well below Rh
XCvb     VB      VDD     cap_cmim w=11.5u l=11.5u                                                                     $ 0.2 pF holds the tap against the gates' coupling

* ------------------------------------------------------------------------------------------------------------------
* Peak detector
* ------------------------------------------------------------------------------------------------------------------
* Small coupling capacitors keep the tank's load near 4 fF a side.
XCcp     OUTP    GP      cap_cmim w=5.16u l=5.16u                                                                     $ 40 fF
XCcn     OUTN    GN      cap_cmim w=5.16u l=5.16u  $ as XCcp
XRbp     VB      GP      VSS     rhigh w=0.5u l=18u b=0                                                               $ 50 kOhm, short for little substrate capacitance
XRbn     VB      GN      VSS     rhigh w=0.5u l=18u b=0  $ as XRbp
XMfp     VDD     GP      PK      VSS     sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ follower; area for offset
XMfn     VDD     GN      PK      VSS     sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ as Mfp
XCpk     PK      VSS     cap_cmim w=8.2u l=8.2u                                                                       $ 100 fF hold
XMpk     PK      IREF_IN VSS     VSS     sg13_lv_nmos w=1u l=6u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u             $ 1 uA bleed, 10 mV/ns decay

* The reference follower runs at twice the bleed, so that its extra drop offsets the peak followers' drop at
* their short conduction angle. Both grow with temperature, and 2 splits the residue between ss_cold and
* ff_hot_low.
XMfr     VDD     VDD     REF     VSS     sg13_lv_nmos w=2u l=0.25u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u          $ as Mfp
XCref    REF     VSS     cap_cmim w=8.2u l=8.2u                                                                       $ as Cpk
XMrf     REF     IREF_IN VSS     VSS     sg13_lv_nmos w=2u l=6u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u             $ 2 x Mpk, found over the corners

* ------------------------------------------------------------------------------------------------------------------
* Comparator
* ------------------------------------------------------------------------------------------------------------------
XMca     X       PK      CT      VSS     sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u             $ weak inversion, for tail headroom at ss_cold
XMcb     Y1      REF     CT      VSS     sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u             $ as Mca
XMct1    CT      IREF_IN VSS     VSS     sg13_lv_nmos w=4u l=6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u             $ 8 uA tail, 2 x 4 Mpk; speed at small overdrive
XMct2    CT      IREF_IN VSS     VSS     sg13_lv_nmos w=4u l=6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ second half of the tail, as XMct1
XMla     X       Y1      VDD     VDD     sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u           $ mirror load
XMlb     Y1      Y1      VDD     VDD     sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as XMla
XMs2     Y       X       VDD     VDD     sg13_lv_pmos w=2u l=0.5u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u           $ 2 x Mla against the 8 uA sink; short for little load on X
XMs2a    Y       IREF_IN VSS     VSS     sg13_lv_nmos w=4u l=6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u             $ 8 uA, as the tail
XMs2b    Y       IREF_IN VSS     VSS     sg13_lv_nmos w=4u l=6u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ as XMs2a

* Schmitt inverter on Y, so that AMP_HI switches cleanly on a slow Y and the PK ripple
XMi1n    HIB     Y       N1      VSS     sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u         $ long, little current on a slow Y
XMi2n    N1      Y       VSS     VSS     sg13_lv_nmos w=0.5u l=0.5u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as XMi1n
XMi3n    VDD     HIB     N1      VSS     sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ feedback
XMi1p    HIB     Y       P1      VDD     sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ long, as XMi1n
XMi2p    P1      Y       VDD     VDD     sg13_lv_pmos w=1u l=0.5u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ as XMi1p
XMi3p    VSS     HIB     P1      VDD     sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u        $ feedback

* output inverter
XMon     AMP_HI  HIB     VSS     VSS     sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u          $ drives the synchroniser
XMop     AMP_HI  HIB     VDD     VDD     sg13_lv_pmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ as XMon

* ------------------------------------------------------------------------------------------------------------------
* Wire loads
* ------------------------------------------------------------------------------------------------------------------
Cw1      SUM     VSS     10f                                                                                          $ 50 um along the legs
Cw2      L0      VSS     1f
Cw2a     SIN     VSS     1f
Cw3      L1      VSS     1f
Cw4      L2      VSS     1f
Cw5      L3      VSS     1f
Cw6      L4      VSS     1f
Cw7      L5      VSS     1f
Cw8      L6      VSS     1f
Cw9      L7      VSS     1f
Cw10     T1      VSS     2f
Cw11     T2      VSS     2f
Cw12     T3      VSS     2f
Cw13     T4      VSS     2f
Cw14     T5      VSS     2f
Cw15     T6      VSS     2f
Cw16     T7      VSS     2f
Cw17     A01     VSS     1f
Cw18     S       VSS     1f
Cw19     H       VSS     1f
Cw20     VB      VSS     2f
Cw21     GP      VSS     1f
Cw22     GN      VSS     1f
Cw23     PK      VSS     1f
Cw24     REF     VSS     1f
Cw25     CT      VSS     1f
Cw26     X       VSS     1f
Cw27     Y1      VSS     1f
Cw28     Y       VSS     1f
Cw29     HIB     VSS     1f
Cw30     N1      VSS     1f
Cw31     P1      VSS     1f
.ends ampcal
