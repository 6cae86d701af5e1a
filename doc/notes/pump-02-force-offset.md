# pump-02: VFORCE held VCP 4.4 mV off VMID

**Seen** (benches/pump.py, tt, first version): VCP - VMID = +4.4 mV at no load with VFORCE = 1, from amplifier B
whose rail-to-rail input stage was muxed to VMID. 4-5 mV at all three corners (scratch op).

**Cause**: systematic offset of the 4-quadrant input stage: its diode/mirror pairs work in weak inversion at
different drain voltages (diodes at 0.25-0.4 V, flipped mirrors and the output at 0.6-0.8 V), and the lv devices'
drain-voltage dependence there makes the summed currents unbalanced by about 1 uA of 5 uA; with the stage's low
gain that is mV at the input.

**Fix**: a separate force input stage (NMOS pair at VMID, PMOS mirror load) switched in by VFORCE (the
rail-to-rail stage's tails are switched off), whose load diode runs at the output stage's current density and
drain voltage (W trimmed to 0.9 um), so o1 balances where MBOP needs it. Offset now below 1 mV at tt, ss, ff
(nominal devices; random mismatch not simulated). The input muxes of the first version were removed.
