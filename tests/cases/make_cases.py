#!/usr/bin/env python3
"""Writes the waveform cases of tests/cases/: wrdata-style text files with known answers.

    python3 tests/cases/make_cases.py            (writes into tests/cases/)
    python3 tests/cases/make_cases.py OUTDIR     (writes into OUTDIR; the tests use this to check the
                                                  committed files against a fresh run)

Every file is what ngspice's `wrdata` writes with wr_singlescale and wr_vecnames: a header line of column names
(`time v(a) ...`), then one row of numbers a time point. Every signal is built from a formula whose answer the
tests state by hand:
  * logic signals are piecewise-linear trapezoids whose 50 % crossings fall at chosen times, sampled so that
    the two samples around each crossing lie on the same linear ramp (linear interpolation is then exact);
  * oscillator signals are sines sampled symmetrically about every zero crossing (exact crossings again).
The constants below are the known inputs; tests/test_*.py import them and state the expected figures.
"""
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
VDD = 1.2
FREF = 125e6
TREF = 1.0 / FREF

# ---------------------------------------------------------------- edges.txt: one logic signal and a supply current
EDGES_STEP = 20e-12
EDGES_STOP = 20e-9
EDGES_RISE = [1.013e-9 + 4e-9 * k for k in range(5)]   # v(a) rises (50 %) here: 250 MHz, five edges
EDGES_HIGH = 1.5e-9                                     # ... and falls 1.5 ns later (unequal high/low times)
EDGES_RAMP = 100e-12


def supply_current(t):
    """i(VDD) of edges.txt: -2 mA to 10 ns, a linear ramp to -6 mA at 12 ns, -6 mA after (ngspice's sign)."""
    return np.interp(t, [0.0, 10e-9, 12e-9, 1.0], [-2e-3, -2e-3, -6e-3, -6e-3])


# ---------------------------------------------------------------- sine.txt: two oscillator signals
SINE_F = 3.875e9          # v(outp): 0.3 V amplitude at 3.875 GHz
SINE_A = 0.3
SINE_F2 = SINE_F / 2      # v(outn): 0.15 V amplitude at half the frequency, phase 1 rad
SINE_A2 = 0.15
SINE_PHASE2 = 1.0
SINE_STEPS = 40           # samples a cycle of v(outp)
SINE_CYCLES = 24

# ---------------------------------------------------------------- settle_*.txt: settling runs
SETTLE_T_REL = 50e-9                      # release time (the bench's T_PRE)
SETTLE_T_END = SETTLE_T_REL + 2e-6        # end of the run
SETTLE_RAMP = 100e-12
# name: (initial FB-REF error, final error, time constant, VTUNE start, VTUNE move)
SETTLE = {
    "settle_early": (-1e-9, 7e-12, 100e-9, 0.60, 0.05),
    "settle_late": (1e-9, -9e-12, 120e-9, 0.60, -0.04),
    "settle_never": (-1e-9, 40e-12, 100e-9, 0.60, 0.05),   # settles to 40 ps: never within 25 ps
}


def settle_error(name, t):
    """FB edge time less REF edge time at REF edge t: held before release, then an exponential decay."""
    e0, ef, tau, _, _ = SETTLE[name]
    x = np.maximum(np.asarray(t) - SETTLE_T_REL, 0.0)
    return ef + (e0 - ef) * np.exp(-x / tau)


def settle_vtune(name, t):
    _, _, tau, v0, dv = SETTLE[name]
    x = np.maximum(np.asarray(t) - SETTLE_T_REL, 0.0)
    return v0 + dv * (1 - np.exp(-x / tau))


# ---------------------------------------------------------------- ten_*.txt: ten-cycle whole runs
TEN_REF0 = 12e-9          # first REF rising edge after the pump enable; REF every 8 ns from 4 ns
TEN_STOP = 104e-9
TEN_FB_DELAY = 60e-12     # each FB edge comes 60 ps after a VCO rising edge
TEN_RAMP = 150e-12
TEN_STEPS = 6             # samples a VCO cycle
TEN_IVDD = -5e-3          # constant supply current: 6 mW at 1.2 V
# name: (N, FB-REF error at the first analysed edge, {interval index: VCO cycles}, VTUNE slope V/s)
# interval k is the one between the analysed FB edges k and k+1 (k = 0..9); index 10 is after the ten;
# every other interval (before, between, after) is N.
TEN = {
    "ten_n30_late": (30, 100e-12, {4: 31, 10: 33}, 1e5),
    "ten_n31_tie": (31, -100e-12, {1: 30, 6: 32, 10: 28}, -1e5),
    "ten_n31_neg": (31, -100e-12, {2: 32, 7: 29}, -1e5),
}
TEN_VTUNE0 = {"ten_n30_late": 0.60, "ten_n31_tie": 0.62, "ten_n31_neg": 0.62}


def trapezoids(t, rises, high, ramp, vdd=VDD):
    """Logic pulses: 0 -> vdd centred on each rise time (50 % there), back to 0 centred `high` later."""
    tp, vp = [], []
    for r in rises:
        tp += [r - ramp / 2, r + ramp / 2, r + high - ramp / 2, r + high + ramp / 2]
        vp += [0.0, vdd, vdd, 0.0]
    tp, vp = np.array(tp), np.array(vp)
    if np.any(np.diff(tp) <= 0):
        raise ValueError("pulses overlap")
    return np.interp(t, tp, vp, left=0.0, right=0.0), tp


def write(path, names, cols, fmts):
    lines = [" ".join(names)]
    for row in zip(*cols):
        lines.append(" ".join(f % x for f, x in zip(fmts, row)))
    Path(path).write_text("\n".join(lines) + "\n")


T_FMT = "%.10e"
V_FMT = "%.6f"
I_FMT = "%.5e"


def make_edges(out):
    t = np.arange(0, round(EDGES_STOP / EDGES_STEP) + 1) * EDGES_STEP
    va, _ = trapezoids(t, EDGES_RISE, EDGES_HIGH, EDGES_RAMP)
    write(out / "edges.txt", ["time", "v(a)", "i(VDD)"], [t, va, supply_current(t)], [T_FMT, V_FMT, I_FMT])


def make_sine(out):
    step = 1.0 / (SINE_F * SINE_STEPS)
    t = (np.arange(SINE_STEPS * SINE_CYCLES) + 0.5) * step
    a = SINE_A * np.sin(2 * np.pi * SINE_F * t)
    b = SINE_A2 * np.sin(2 * np.pi * SINE_F2 * t + SINE_PHASE2)
    write(out / "sine.txt", ["time", "v(outp)", "v(outn)"], [t, a, b], [T_FMT, V_FMT, V_FMT])


def make_settle(out, name):
    refs = np.arange(0, SETTLE_T_END - 1e-9, TREF) + TREF       # 8, 16, ..., 2048 ns
    fbs = refs + settle_error(name, refs)
    fbs = fbs[fbs + SETTLE_RAMP < SETTLE_T_END]      # the last pulses are cut by the run's end, as in a run
    _, tr = trapezoids([0.0], refs, TREF / 2, SETTLE_RAMP)
    _, tf = trapezoids([0.0], fbs, TREF / 2, SETTLE_RAMP)
    # a time point at every corner of both signals (they are linear between), and at the ends
    t = np.unique(np.concatenate([[0.0, SETTLE_T_END], tr, tf]))
    t = t[(t >= 0) & (t <= SETTLE_T_END)]
    vr, _ = trapezoids(t, refs, TREF / 2, SETTLE_RAMP)
    vf, _ = trapezoids(t, fbs, TREF / 2, SETTLE_RAMP)
    vt = settle_vtune(name, t)
    x = -settle_error(name, t) * FREF        # accumulator phase in cycles (not measured; the bench reads it)
    write(out / f"{name}.txt", ["time", "v(ref_p)", "v(fb_p)", "v(vtune)", "v(x)"], [t, vr, vf, vt, x],
          [T_FMT, V_FMT, V_FMT, V_FMT, V_FMT])


def ten_fb_edges(name):
    """FB rising edge times of a ten-cycle case and the index of the first analysed one."""
    n, err0, odd, _ = TEN[name]
    tv = 1.0 / (n * FREF)
    fb0 = TEN_REF0 + err0
    m = [0]
    while fb0 + (m[0] - n) * tv > 0.5e-9:       # steady lock before the first analysed edge
        m.insert(0, m[0] - n)
    k0 = len(m) - 1
    k = 0
    while True:
        nxt = m[-1] + odd.get(k, n)
        if fb0 + nxt * tv + TREF / 4 > TEN_STOP:
            break
        m.append(nxt)
        k += 1
    return fb0 + np.array(m) * tv, k0, fb0 - TEN_FB_DELAY, tv


def make_ten(out, name):
    n, err0, odd, slope = TEN[name]
    fbs, _, tv0, tv = ten_fb_edges(name)
    step = tv / TEN_STEPS
    j = np.arange(np.ceil(-tv0 / step - 0.5), np.floor((TEN_STOP - tv0) / step - 0.5) + 1)
    t = tv0 + (j + 0.5) * step          # symmetric about every zero crossing of the sine
    s = 0.3 * np.sin(2 * np.pi * (t - tv0) / tv)
    refs = np.arange(TEN_REF0 - TREF, TEN_STOP - TREF / 4, TREF)
    vr, _ = trapezoids(t, refs, TREF / 2, TEN_RAMP)
    vf, _ = trapezoids(t, fbs, TREF / 4, TEN_RAMP)
    vt = TEN_VTUNE0[name] + slope * t
    i = np.full_like(t, TEN_IVDD)
    write(out / f"{name}.txt", ["time", "v(outp)", "v(outn)", "v(fb)", "v(ref_p)", "v(vtune)", "i(vdd)"],
          [t, 0.9 + s, 0.9 - s, vf, vr, vt, i], [T_FMT] + [V_FMT] * 5 + [I_FMT])


# ---------------------------------------------------------------- bad_*.txt: garbled files that must be refused
BAD = {
    "bad_header_only": "time v(a) v(b)\n",
    "bad_one_row": "time v(a) v(b)\n0 0 1.2\n",
    "bad_nonnumeric": "time v(a) v(b)\n0 0 1.2\n1e-9 0.6 0.6\n2e-9 1.2 abc\n3e-9 1.2 0\n",
    "bad_short_row": "time v(a) v(b)\n0 0 1.2\n1e-9 0.6 0.6\n2e-9 1.2\n3e-9 1.2 0\n",
    "bad_columns": "time v(a) v(b)\n0 0\n1e-9 0.6\n2e-9 1.2\n3e-9 1.2\n",
    "bad_no_header": "0 0 1.2\n1e-9 0.6 0.6\n2e-9 1.2 0\n3e-9 1.2 0\n",
    "bad_nan": "time v(a) v(b)\n0 0 1.2\n1e-9 0.6 0.6\n2e-9 nan 0\n3e-9 1.2 0\n4e-9 0 1.2\n",
    "bad_time_back": "time v(a) v(b)\n0 0 1.2\n2e-9 0.6 0.6\n1e-9 1.2 0\n3e-9 1.2 0\n4e-9 0 1.2\n",
}


def main(out=HERE):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    make_edges(out)
    make_sine(out)
    for name in SETTLE:
        make_settle(out, name)
    for name in TEN:
        make_ten(out, name)
    for name, text in BAD.items():
        (out / f"{name}.txt").write_text(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
