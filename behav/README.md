# behav/ — behavioural loop (a design aid, never the IP)

`blocks.sp` holds behavioural `pfd` (tri-state, 200 ps reset delay), `cp` (ports UP DN VCP, ideal ±Icp),
`lf` (R1–C1 ∥ C2, R3–C3) and `vcodiv` (VCO + ÷N as a phase accumulator: FB from
sin 2π(fref t + x), dx/dt = f_vco/N − fref). `loop.py` closes the loop around them in ngspice.

    python3 behav/loop.py --n 31 30 --plot doc/plots/behav_lock.png

This runs one ngspice for each N (BENCH_WORKERS, default 2, in parallel; about 2.5 min for 8 µs), with scratch in
build/behav/loop_nN/. For each N it prints `name_nN = value` lines: `fc_mhz`, `pm_deg` (the linear G(s) with
the PFD's half-period delay), `fc_est_mhz` (Icp·R1·Kvco/2πN), `fz_khz`, `fp3_mhz`, `lock_err_ps` (max |FB − REF|
rising-edge error over the last µs), `settle_us` (to within 25 ps, from the preset), `lin_settle_us` and
`lin_diff_ps` (the linear averaged loop from the same start, for comparison), `vtune_end_v`, `locked_nN`. It exits
non-zero when ngspice fails, an edge is missing, a cycle slips, or the loop is not within 25 ps at the end.

Start: VTUNE and the filter preset at VMID = 0.6 V, FB 1 ns late, f0 = N·fref − Kvco·50 mV (lands at VMID + 50 mV).
Every parameter is an option taking SPICE suffixes, e.g. to rerun with a measured Kvco and a resized filter (an example, not run here):

    python3 behav/loop.py --n 31 --kvco 170meg --icp 150u --r1 9k --c1 70p --c2 2.3p --r3 20k --c3 0.53p

Others: `--f0` (overrides `--dv`), `--phase-err`, `--treset`, `--tstop`, `--tmax` (largest step, 10 ps),
`--tol`, `--vdd`, `--vmid`; `--help` lists them. Runs recorded in doc/runs/behav_lock.md.
