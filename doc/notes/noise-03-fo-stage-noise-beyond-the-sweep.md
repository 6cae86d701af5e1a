# noise-03: the noise bench stopped at ss on the divider's new FO stage

**Seen.** In the CI runs of 2026-12-23 22:18 UTC (`doc/runs/ci_2026-12-23_2218.md`) and of the last commit of
that day (94f94d3) the noise bench at ss stopped on segment fo_f1, the self-biased inverter f1 that div23_cml's
differential FO stage drives through 150 fF (note cml-10). Its `.noise` spectrum held 10.1 % of its area in the
top decade below 1e12 Hz, over the model's 10 % (`TOP_SHARE` in `model/noise.py`), so the bench judged that the
sweep had stopped inside the node's band. The bench's own fo_f1 deck gave 8.6 % at tt.

**Cause.** The spectrum that the bench's fo_f1 deck writes at ss (`fo_f1.txt` under `edges/fo_f1` of the noise
bench's run folder; the same figures in the CI run of 2026-12-24 02:24 UTC) falls slowly from 10 GHz up:
2.1e-17 V²/Hz at 10 GHz, 5.9e-19 at 100 GHz and 1.7e-19 at 1 THz, so the two top decades hold 8.9 and 10.1 %
of the noise. Three copies of that deck, each edited by hand on 2026-12-24 and not kept in the project, gave
the rest:
- swept to 1e13 Hz, the decade below 1e13 Hz held 12.8 % and the spectrum was 1.6e-20 V²/Hz at 10 THz. The
  note written before this one also records that a bench-wide sweep to 1e13 Hz moved the miss to segment
  cmlbuf_d (16.4 %); that run's command is not recorded.
- with ngspice's per-source noise printed from 100 GHz to 10 THz, the largest terms were the gate resistance
  and induced gate noise of the next inverter (XMf2n, XMf2p) and the channel noise of XMf1n and XMf1p.
- with two fingers for XMf2n and XMf2p (half their gate resistance), the share at ss fell only from 10.1 to
  9.8 %.

f1's only direct capacitance is its 1 fF of wire, and the gates' and drains' capacitances sit behind the
devices' gate and drain resistances, so the node's impedance levels off near those resistances instead of
falling with frequency. The model took that plateau, at the external node, as timing noise. No stage can follow
its input that fast: the next inverter's channel sees f1 through its own response, whose band is set by how fast
its edges move.

**Fix.** Every sampled node's noise now reaches the edge's timing through one pole at the band of the stage it
drives, 0.35 over the edge's 10–90 % time, that time taken as 0.8 of the node's swing over the crossing's slope
(`sampled` in `model/noise.py`, `slopes` in `benches/noise.py`). The crossing is the edge's steepest part, so
the time is the shortest the edge allows and the band the widest; the bands come to 2.9 to 7.4 GHz at ss. The
10 % test of the top decade is unchanged and applies to the spectrum as read. Three new cases in
`tests/test_noise_model.py` cover the pole, a node flat to the sweep's top, and a bad band. The bench then ran
at tt, ss and ff (`doc/runs/noise_tt.md`, `noise_ss.md`, `noise_ff.md`): rj_filter 0.535, 0.745 and 0.392 ps;
at ss fo_f1 gives 127 fs an edge and each quadgen output about 290 fs.
