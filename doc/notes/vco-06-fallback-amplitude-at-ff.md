# vco-06: in fallback at ff the tank amplitude passes the pair's Vth

**Seen.** With VTUNE behind the loop filter's R3-C3, the vco bench at ff reads a largest differential amplitude of
0.507 V in fallback (band 7 at the top of the window) against a pair Vth of 0.474 V at its rest point, so 2A <= Vth
(design review R9) is missed by 7 %. Filter mode holds it at ff (0.437 V), and both modes hold it at tt (0.464 V
against 0.498 V) and ss (0.415 V against 0.508 V) (doc/runs/vco_ff.md, vco_tt.md, vco_ss.md). The first bench, with
an ideal source on VTUNE, read 0.474 V at ff.

**Cause.** The band code raises the tail current from 2.2 mA in band 0 to 2.7 mA in band 7 to hold the amplitude
over the bands, and that trim was set with an ideal source on VTUNE. Behind R3-C3 the fallback amplitude at the top
of the window rises with the code instead, from 0.466 V in band 0 to 0.507 V in band 7 at ff, while the tail
capacitor keeps filter mode near 0.436 V in every band (doc/runs/vco_sweep_ff.md).

**Fix, open.** The architecture lets TAIL_EN trim the tail current, and a smaller trim step in fallback (about 7 %
less tail in band 7) would bring the worst case back to Vth. It changes the tank's amplitude in every band and
corner, which the loop and noise benches depend on, so it waits for the phase-noise estimate of the fallback mode
(rj_fallback), which judges whether the short excursion into triode costs anything. The vco bench prints
`amp_fallback_v` and `vth_pair_v` at every corner.
