# loop-10: band placement on the VCO alone landed one band high

**Seen.** In three of the four loop runs at tt and ss of commits 17a2e8a to 1589c39, the band placed on the VCO
alone was one code above the band whose f(VMID) on pll_top is nearest N fref. The loop then locked at 0.65 to
0.68 V instead of near VMID (`doc/runs/loop_r17_ss.md`, and the records of those runs).

**Cause.** The VCO bench's `measure_fv` of that time drove VTUNE from an ideal source, and the VCO alone read
24 to 37 MHz above the same band on pll_top. That is about two thirds of a band step, enough to choose the
neighbour whenever the target fell near the middle of two bands.

**Fix.** `measure_fv` now holds VTUNE behind the filter's R3 and C3, as in lock, and reads within 6 MHz of
pll_top. The loop bench also checks the placed band on pll_top at the start of its staircase. When the placed
band's f(VMID) on pll_top lies more than 0.4 of a band step from N fref, the neighbour on the target's side is
switched in by the band pins and measured in the same run, and the nearer of the two is kept. The bench prints
the difference as `band_shift`. It reads 0 in filter and fallback mode at tt and ff and in filter mode at ss
(`doc/runs/loop_tt.md`, `loop_ff.md`, `loop_ss.md`).
