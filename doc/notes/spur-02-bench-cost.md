# spur-02: the spur bench cost more than its budget

**Seen.** The spur bench took 4.2 to 4.6 core-minutes a corner in the CI run of 2026-12-24 03:35 UTC
(`doc/runs/ci_2026-12-24_0335.md`), against a budget of 2. Its lock run of pfd, cp and lf with the VCO is more
than half of it, and the six VCO runs and two pump-offset runs most of the rest.

**Cause.** Every deck used ngspice's default sparse solver.

**Fix.** The VCO decks of `model/blocks.py` (commit 84bfeb8, note model-05) and the lock and pump-offset decks of
`benches/spur.py` (commit 8cd5529) run with `.options method=trap klu`. No run, time step or stop was changed.

**Result.** The bench was run at tt before and after the change (`doc/runs/cost_noise_model_spur.md`).
ref_spur moved from -82.6445 to -82.6455 dBc. The lock run's VTUNE ripple moved from 36.6831 to 36.679 µV
(0.011 %), which accounts for the whole 0.001 dB, and the lock residual from 2.3602 to 2.36015 ps. These are the
solver's own round-off, far inside the transient's tolerances. The lock deck ran 234.1 core-s with
the default solver and 188.6 with KLU, the two side by side. The planted pump fault (cp_sink_leg_decimal) is
still caught, by ref_spur at -31.7709 dBc at tt.

The bench stays above its budget of 2 core-minutes, because the lock run alone takes about 3.
