# isf-04: the tail filter does not lower the VCO's phase noise by 3 dB in the ISF estimate

**Seen.** The ISF estimate of L at 1 MHz in band 1 (ss) or 2 (tt, ff) at VMID gives the filter mode a gain
against fallback of -2.0 dB at ss, +0.4 dB at tt and -2.8 dB at ff. The stretch row asks for 3 dB or more at
the worst corner.

| corner | filter L dBc/Hz | fallback L dBc/Hz | amplitude filter / fallback V | tank Γ_eff,rms filter / fallback | tail white PSD filter / fallback A²/Hz |
|---|---|---|---|---|---|
| ss | -113.0 | -115.1 | 0.329 / 0.360 | 0.776 / 0.721 | 2.5e-21 / 2.2e-22 |
| tt | -113.2 | -112.8 | 0.350 / 0.395 | 0.788 / 0.706 | 1.7e-21 / 2.2e-22 |
| ff | -113.9 | -116.7 | 0.373 / 0.427 | 0.782 / 0.713 | 1.2e-21 / 2.1e-22 |

**Cause.** The filter does what R9 asks of the tail's ISF: its Γrms falls from 0.14 to 0.18 in fallback to
0.03 to 0.05. Three terms outweigh that. The filter mode's amplitude is 9 to 13 % lower, which costs 0.8 to
1.2 dB on every source. The tank's ISF one period after a kick is larger in filter mode (0.78 against 0.71 to
0.72), the envelope converting part of each kick's amplitude change into phase within that period. The tail
node's white noise current at f0 is 5 to 12 times the fallback's, since the holder of the tail node now also
takes the noise of the CT branch (Msw and Rd in series with CT). The filter-mode tail ISF also has a mean of
0.05 to 0.09, which brings the tail's flicker noise up to f0.

**Fix.** Not made. The figures point at the filter mode's amplitude and at the CT branch's series
resistance. The estimate's own limits are in isf-02 (amplitude-to-phase conversion after the first period
left out) and in the run records (flicker terms from the mean of 16 kicks).

**Since.** The three attempts of note vco-08 (`doc/runs/pn_gain_attempts.md`) split each tail term into its
white and flicker parts at tt. The CT branch raises the tail node's white PSD about eight times, but its share of
L at 1 MHz is only about -130 dBc/Hz. The filter mode's tail term is almost all the tail mirror's flicker,
brought up to f0 by the tail ISF's mean, so the cause named above for the tail term is the lesser one.
