# noise-01: the tail filter raises the VCO's phase noise at the 3.875 GHz channel

**Seen.** The noise bench takes the VCO's phase noise from the ISF estimate at the VTUNE where the chosen band
reaches 3.875 GHz. At every corner the filter mode comes out worse than fallback, so pn_gain_db is negative
against the stretch row's 3 dB. The figures are given below (doc/runs/noise_tt.md, noise_ss.md, noise_ff.md).

| corner | band | L filter dBc/Hz | L fallback dBc/Hz | pn_gain_db | amplitude filter / fallback V |
|---|---|---|---|---|---|
| tt | 2 | -112.88 | -116.41 | -3.527 | 0.354 / 0.399 |
| ss | 1 | -112.34 | -115.12 | -2.774 | 0.328 / 0.359 |
| ff | 2 | -114.01 | -116.68 | -2.666 | 0.373 / 0.427 |

Every VCO source is worse in filter mode. At ss the tail gives -117.24 dBc/Hz at 1 MHz against -128.22 in
fallback, the pair -117.80 against -119.21 and the tank -116.42 against -117.63.

**Cause.** The causes are those of note isf-04, which finds the same sign at VMID. The filter mode's amplitude
is about a tenth lower, which costs about 1 dB on every source. Its tank ISF is larger one period after a kick.
The tail node's white noise current in filter mode carries the CT branch's own noise (Msw and the series
resistance of CT), 5 to 12 times the fallback's. The filter-mode tail ISF also has a mean, which brings the
tail's flicker noise up to f0. At tt the fallback figure at the channel's VTUNE is several dB lower than the ISF
run's at VMID in the same band, mostly through its flicker term, which rests on the mean of 16 kicks a source.

**Fix.** Not made. The rj rows hold with wide margin in both modes, because the VCO's share is under 10 % of the
variance. The stretch row needs the filter mode's amplitude restored (the tail current set from a measured
amplitude, design review R29) and a lower resistance in series with CT, and the flicker terms need more kicks
near the mean before a gain of a few dB can be read from them.

**Since.** The three attempts of note vco-08 (`doc/runs/pn_gain_attempts.md`) split each tail term into its
white and flicker parts at tt. The CT branch raises the tail node's white PSD about eight times, but its share of
L at 1 MHz is only about -130 dBc/Hz. The filter mode's tail term is almost all the tail mirror's flicker,
brought up to f0 by the tail ISF's mean, so the cause named above for the tail term is the lesser one.
