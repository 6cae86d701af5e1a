# behav_lock — behavioural closed-loop lock, N = 31 and N = 30

Behavioural blocks only (behav/blocks.sp: B-source PFD, ideal pump, R/C filter, phase-accumulator VCO + ÷N).
A design aid: no transistor, no kit model, no corner in the blocks; "tt" here means the first-cut nominal
parameters of the architecture's loop plan.

- Command: `python3 behav/loop.py --n 31 30 --plot doc/plots/behav_lock.png` (BENCH_WORKERS unset: 2 workers)
- Date: 2026-12-21 18:17 UTC; ngspice-45, trap, 8 µs, max step 10 ps, `.options interp` output every 10 ps
- Parameters: Icp = 150 µA, R1 = 9 kΩ, C1 = 70 pF, C2 = 2.3 pF, R3 = 20 kΩ, C3 = 0.53 pF (pole 15.0 MHz),
  Kvco = 200 MHz/V, fref = 125 MHz, PFD reset delay 200 ps, vdd = 1.2 V, VMID = 0.6 V
- Start: VTUNE and every filter capacitor at VMID; FB 1 ns late; f0 = N·fref − 10 MHz (channel at VMID + 50 mV)
- Plot: doc/plots/behav_lock.png (VTUNE and FB − REF edge error vs time, both N, linear loop dashed)

| figure | N = 31 (3.875 GHz) | N = 30 (3.75 GHz) |
|---|---|---|
| fc, linear G(s) (MHz) | 1.320 | 1.361 |
| PM, with T/2 PFD delay (deg) | 60.8 | 60.6 |
| fc estimate Icp·R1·Kvco/(2πN) (MHz) | 1.386 | 1.432 |
| fz = 1/(2π R1 C1) (kHz); C1/C2 | 252.6; 30.4 | 252.6; 30.4 |
| first-edge error (ps) | 1007.4 | 1007.7 |
| peak error (ps) | 1022.2 | 1022.9 |
| lock_err_ps (max \|FB − REF\|, last 1 µs) | 0.02 | 0.02 |
| settling to 25 ps, from t = 0 (µs) | 0.714 | 0.778 |
| same, linear averaged loop (µs) | 0.714 | 0.778 |
| max \|transient − linear\| error (ps) | 14.1 | 14.4 |
| VTUNE at the end (V) | 0.6500 | 0.6500 |
| locked | 1 | 1 |

Checks run beside it:
- Step size: N = 31, 2 µs, max step 10 ps against 5 ps (`--tstop 2u --tmax 10p/5p`, separate workdirs):
  the per-cycle errors differ by at most 0.75 ps (at 0.35 µs, error ≈ 98 ps) and 0.35 ps after 1 µs.
- The edge measurement agrees with the accumulator's own phase (−x/fref at each REF edge) within 0.003 ps
  over the last µs.
- In lock the UP and DN pulses are 200–205 ps wide (the reset delay): no dead zone in the model.
- A deliberately weak loop (`--icp 20u --tstop 0.3u`) prints locked_n31 = 0, settle_us = nan and exits 1.

Reading: the first-cut filter puts the true crossover 4.8 % below the Icp·R1·Kvco/(2πN) estimate (1.32 / 1.36 MHz
against the 1.41 MHz centre of the 1.0–2.0 MHz row), and PM at 60.6–60.8° against the loop plan's ≈ 62°.
The behavioural transient and the linear averaged loop settle on the same reference edge; the lock error is
≈ 0 because the pump is ideal (no mismatch, leakage or charge sharing). Not run: other Kvco values, the
Kvco ±20 % budget corners, and any transistor block.
