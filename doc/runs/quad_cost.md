# Quad bench cost with the two-part run

## 1. Runs

The quad bench's 20 mismatch samples at ss were run from the project root at commit 3ba0896 (the bench code of
this record) with all 8 cores, while other runs shared the machine (load average up to 17).

    /usr/bin/time -v signoff sim signoff/baztailpll.toml quad --corner ss

The run took 17 min 25 s of wall time and 3373.7 core-s (user 3356.7 s, system 17.0 s), which is 56.2
core-minutes. Every sample printed `# drive: read from build/signoff/baztailpll.sim.quad/tank_drive.json`
except the first, which measured the drive in 50 core-s (band 1, VTUNE 0.567 V, 3.879 GHz, 0.1643 V and
87.74 ohm a side). The samples took 153.9 to 179.1 core-s each (quad_core_s). The figure before is the CI run of
2026-12-24 03:35 UTC (`doc/runs/ci_2026-12-24_0335.md`), where the 20 samples took about 94 core-minutes
(283 core-s a sample, 8 at once).

## 2. Cost

The following table compares the cost of the 20 samples.

| run | core-minutes | core-s a sample |
|---|---|---|
| CI 2026-12-24 03:35, one transient at 200 steps a cycle | 94 | 283 |
| two-part run (section 1) | 56.2 | 154 to 179 |

Sample 15 was also run alone at 3 runs at once, by calling `quad.sample_job` and `quad.run_two_part` from
Python on signoff's header and netlist of that sample (`build/signoff/baztailpll.sim.quad/spec/quad/ss_sample_15`),
not by a command of the project. The
single transient took 275.5 core-s and the two-part run 152.6 core-s under the same load.

## 3. Figures

The following table gives the rows' figures before and after.

| figure | CI 2026-12-24 03:35 | two-part run | move |
|---|---|---|---|
| quad_err_deg (worst of 20) | 1.479 | 1.5604 (sample 15) | +0.081 |
| duty_min_pct | 48.75 | 48.733 (sample 6) | -0.017 |
| duty_max_pct | 49.12 | 49.117 (sample 18) | -0.003 |

Two changes act together here: the drive is now measured at the point (0.1643 V a side, against 0.1731 V in
the former table), and the run is made in two parts. Sample 15 separates them as follows.

| run of sample 15 | drive a side | quad_err (deg) | core-s |
|---|---|---|---|
| one transient at 200 steps a cycle | 0.1643 V, 87.74 ohm | 1.4552 | 275.5 |
| two-part, 50 steps a cycle, run-in 2 periods | 0.1643 V, 87.74 ohm | 1.5604 | 159.6 |
| two-part, 50 steps a cycle, run-in 2 periods | 0.1731 V, 87.7 ohm | 1.5865 | 152.6 |
| two-part, 100 steps a cycle, run-in 2 periods | 0.1643 V, 87.74 ohm | 1.5579 | 215.0 |
| two-part, 50 steps a cycle, run-in 10 periods | 0.1643 V, 87.74 ohm | 1.4761 | 183.0 |

The two-part run with a run-in of 2 output periods reads 0.105 deg (7 %) above the single transient, and a finer
settling step does not remove this. The error therefore comes from the restart, which the window sees before
it has decayed. With a run-in of 10 periods the difference falls to 0.021 deg. The bench now restarts 10 output
periods ahead of the window (benches/quad.py RUN_IN), and its 20 samples with that run-in are in the CI record that
the README names. The duty cycles of sample 15 move by less than
0.01 % in every variant.

## 4. Points off the corners

The bench was run without mismatch at two `at` points, stand-alone on the extracted quadgen.

    CORNER=ff SIGNOFF_TEMP=105 SIGNOFF_VDD=1.14 BENCH_WORKERS=1 python3 benches/quad.py --bench-vbn --quadgen build/extracted/quadgen.spice
    CORNER=ss SIGNOFF_TEMP=-40 SIGNOFF_VDD=1.14 BENCH_WORKERS=1 python3 benches/quad.py --bench-vbn --quadgen build/extracted/quadgen.spice

The following table gives the results.

| point | drive a side | quad_err (deg) | duty (%) | core-s |
|---|---|---|---|---|
| ff, 105 C, 1.14 V | 0.1784 V, 84.75 ohm (band 3) | 0.0773 | 49.241 to 49.251 | 211 |
| ss, -40 C, 1.14 V | none | none | none | 23 |

At ff, 105 C and 1.14 V quadgen divides, and the drive was measured in 61 core-s. At ss, -40 C and 1.14 V the
drive measurement stopped with "a band's resonance does not rise with VTUNE" (exit status 2). The small-signal
resonance does rise at every point, but the varactors turn over between the third and fourth of the five points
and the band is flat above them (4.013 to 4.019 GHz in band 0), so the cubic through the points fell at both
ends. A band's f(VTUNE) is now the monotone cubic interpolant of its points (`tank.band_fit`), and the points of
the pvt rows are in the CI record.
