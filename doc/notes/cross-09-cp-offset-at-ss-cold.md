# cross-09: at ss_cold the pump's static offset at VMID is +21.5 ps

**Seen.** At ss_cold (ss devices, wcs passives, 1.14 V, -40 C) the cp_offset bench's decks at VCP = VMID
(0.57 V) ran, although the bench as a whole failed at 0.35 V (note cross-08). Its own fit applied to their mean
currents (-783.1 / -334.0 / +133.2 nA at d = -30 / 0 / +30 ps) gives a net charge of -2.62 fC a cycle at d = 0
and an offset of +21.5 ps (FB late), against the aim of about +-12 ps of note cpfix-05. At ss the same point
reads +8.5 ps, and at 0.85 V ss_cold reads -6.9 ps (`doc/runs/crossings_pump.md` section 3).

**Cause.** Not traced to a device. The charge is a dynamic one, not the DC mismatch. The pump bench at ss_cold
(section 4 of the same record) gives Iup 118.2 uA against Idn 118.5 uA at VCP = 0.545 V, a mismatch of -0.25 %.
Over the overlap of UP and DN, about 0.8 ns, that makes about -0.24 fC, a tenth of what cp_offset sees. The
pump bench's lock-like transient (UP and DN high for 1 ns each cycle) does show a net current of -287 nA, about
-2.3 fC a cycle, against -100 nA at tt. In that run the replica amplifier's output vbp moves 7.05 mV peak to peak
over the last 200 ns, against 0.19 mV at tt, and dmp - VCP moves 6.79 mV. So at -40 C with ss devices the
replica amplifier A and the dump follower, both biased in weak inversion, do not hold their nodes through the
edges. The down-side trim XMDD2N (L = 0.35 um), which lengthens the down pulse by a slow fall, may also slow
more at -40 C, where the ss devices' threshold is highest. Its share was not measured.

**Fix.** Not made yet. The first step is to find the share of each part, with the cp_offset deck at ss_cold and
VMID rerun with waveforms (`CPOFF_WAVES=1 CPOFF_POINTS=mid`), once with XMDD2N at L = 0.13 um (no trim) and once
with amplifier A's bias doubled, in a copy of the netlist. If the amplifiers cause it, their bias must not fall
at cold, or their bandwidth must rise there (amplifier A and the follower take their current from IREF_CP,
42.4 uA at ss_cold against 50 uA at tt). If the trim causes it, the trim must be made less dependent on
threshold, for example as a fixed capacitor on the slow node in place of the long channel. After either change,
cp_offset must be rerun at tt, ss, ff and the four crossings, and the loop benches at ss.

**Since.** With the DNB copy's trim of note cpfix-06 the offset at ss_cold and VMID is +25.84 ps, and at VCP
0.35 V it is -17.10 ps at ff_hot_low and -17.70 ps at ff_wcs (`doc/runs/crossings.md` section 4.6, commit
f0aea22). The miss at ss_cold has grown by 4.3 ps, and the fix above is still to be made.
