# noise-02: the noise bench stopped at ss before any figure

**Seen.** The first runs of the noise bench at ss ended with no figure, twice. In the first, the FO driver's
`.noise` deck found no operating point. In the second, the bench stopped with "no bracketed lock point of
N = 31 in filter mode", and the CI run on a clean clone at 05:25 UTC (commit ec1c0ff) stopped the same way at
ss, so rj_filter, rj_fallback and pn_gain had no value there (`doc/runs/ci_2026-12-23.md`).

**Cause.** With FO held near mid-supply, the next 2/3 cell's dynamic nodes followed it and the solver lost the
point. The lock point search measured the VCO at 0.518 and 0.570 V for 3.875 GHz at 0.557 V, so the lock point
was bracketed, but the bench asked for the two measured points nearest it to lie on either side of it, which
they did not (`doc/runs/noise_ss.md`, section 6).

**Fix.** The FO driver's deck holds cell 2's output at the supply. A lock point now counts as bracketed when a
measured point lies on each side of it within 0.12 V (`bracketed` in `benches/noise.py`, commit 4330e90). The
bench then ran at ss stand-alone (`doc/runs/noise_ss.md`) and in the CI run of 06:36 UTC.
