# model-05: the model bench cost more than its budget

**Seen.** The model bench took 8.6 to 9.2 core-minutes a corner in the CI runs of 2026-12-24 02:24 and 03:35
UTC (`doc/runs/ci_2026-12-24_0335.md`), against a budget of 8. Its VCO runs, 29 of them, take most of it, and
each divider run lasted nine FB periods, although the chain falls into step within three at tt.

**Cause.** The VCO decks used ngspice's default sparse solver. KLU runs these decks in about a fifth less time,
with frequencies that agree within 1 ppm. The divider runs had a fixed stop that was set for ss and -40 C, where the chain needs
about 40 ns after its supply ramp.

**Fix.** Commit 84bfeb8. The VCO decks run with `.options method=trap klu`. Each divider run is an interactive
session that is checked at every FB period and stopped once its last three periods count N, with nine periods
at most (`run_in_step` and `in_step` in `model/blocks.py`). The count and the three-period test are those of the
old run, so a chain that slips or miscounts still runs to nine periods and fails as before.

**Result.** The bench was run at tt before and after the change (`doc/runs/cost_noise_model_spur.md`). Every
figure is unchanged except the upper value of bw_filter, which moved from 1.7121 to 1.7122 MHz. KLU moves the
VCO's frequency by 593 Hz (0.15 ppm) at most, which moves Kvco at the band's upper end in its fifth digit. The
simulated time fell from 688 to 608 ns. One VCO deck ran 23.4 core-s with the default solver and
18.5 with KLU, the two side by side. The planted filter fault (lf_r3_decimal) is still caught, by pm_filter at
35.209 deg at ff.
