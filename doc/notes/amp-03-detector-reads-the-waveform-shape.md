# amp-03: the peak detector's threshold moves with the tail mode and the corner

**Seen.** The calibration run at ss_cold (`CORNER=ss_cold BENCH_WORKERS=1 python3 benches/vco.py --run ampcal`,
commit 4ccf28e, schematic) ended outside the window in two of four cases. In filter mode AMP_HI stayed 0 up to
code 7, where 2A reached 1.011 Vth in band 0. In fallback, band 7 read AMP_HI = 1 at code 4 with 2A at only
0.83 Vth, so the search ended at code 3 with 0.735 Vth. At ff_hot_low the same cell put the threshold near
1.0 Vth in both modes (four cases within 0.897 to 0.971 Vth), while at tt in fallback, band 7, it lay between
0.834 Vth (code 2, read 0) and the next code (read 1). A stand-alone check of the first cut with two pure sine waves on OUTP and OUTN had
placed the threshold within 0.90 to 0.97 Vth over the seven corners.

**Cause.** The followers hold the positive peak of either side above its mean, while the limit is set on the
differential peak 2A. The two agree only for a symmetric tank waveform. The tail capacitor and the pair's
limiting change the harmonic content of each side, and with it the ratio of the upper half-swing to 2A / 2,
differently in the two tail modes and over the corners. A residue of the followers' temperature drift adds to
it. The spread so found is larger than the window of 0.8 to 1.0 Vth less a code step of 1.12 can absorb.

**Fix, open.** The detector must read the differential peak, for instance by a pair of followers on each side
whose difference is held (OUTP against OUTN and OUTN against OUTP), or by sampling the difference at the peaks.
The replica, the trim legs and the logic's search do not change. Until then, the cell meets the window at
ff_hot_low only and should not be wired into pll_top.
