# cross-13: at ss_cold the top_op bench's transient finds no operating point

**Seen.** In the crossings run of commit f0aea22 (`doc/runs/crossings.md`) the top_op bench exited with status 1
at ss_cold and printed no figure. Its one deck, pll_top's open-loop deck in band 2, filter mode, N = 31, VCP
held at VMID and the tank started by `.ic v(outp)` and `v(outn)`, failed dynamic gmin, true gmin and source
stepping and then the transient operating point (`Transient op failed, timestep too small ... trouble with node
"xtop.xbias.rl"`), although the deck carries the solver aid and the bias block's nodeset of note loop-14. The
bench ran at the three other crossings. The record of 2026-12-22 (`doc/runs/crossings_top_op.md`) ran at
ss_cold with the constant-gm bias block, before the replica loop.

**Cause.** The transient's operating point holds the tank's two sides at the values of the `.ic` line, away
from the chip's own DC point, and at -40 C with ss devices Newton's steps through the bias block's replica loop
(node rl, the replica's load) do not settle from there. The `.nodeset` of the bias block alone does not reach
the rest of the chip. The loop bench never met this, because every one of its pll_top runs starts from a
`.nodeset` of the whole chip's operating point at VMID (`loop.operating_point`).

**Fix.** `benches/top_op.py` now takes the whole chip's operating point first, as the loop bench does, and
starts the transient from a `.nodeset` of every pll_top net but OUTP and OUTN. At ss_cold the bench then ran
(3.824673 GHz, ratio 31, 15.359 mW; 356 core-seconds). At ff_hot_low the figures did not move (3.902043 GHz,
ratio 31, 23.3584 mW before and after), and the operating point added 84 s to the 246 s run.

    CORNER=ss_cold BENCH_WORKERS=1 python3 benches/top_op.py
    CORNER=ff_hot_low BENCH_WORKERS=1 python3 benches/top_op.py

Run through the crossings generator at commit 874a2a8, with about eight ngspice runs on the 8 cores, the bench
gave the same figures at ss_cold (3.824673 GHz, ratio 31, 15.3588 mW) in 5.3 core-minutes and 322 s of wall
time, 43 s of them for the operating point.

    make crossings ONLY=top_op POINTS=ss_cold JOBS=1 RECORD=build/cut/top_op_ss_cold.md
