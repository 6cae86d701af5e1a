#!/usr/bin/env python3
# ======================================================================================================================
# make_cases.py  Writes the waveform cases with known answers
# ======================================================================================================================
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
    """A text file as ngspice's wrdata writes it with wr_singlescale and wr_vecnames."""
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


# ================================================================ cases of the bench scripts' own measurements
# (tests/test_<bench>_measure.py). Logic signals are again piecewise linear with a time point at every corner,
# so linear interpolation finds every crossing exactly, and trapezoidal integrals of piecewise-linear
# currents are exact.

def pwl_pulses(on, off, ramp_on, ramp_off, idle=0.0, active=VDD):
    """Corners of pulses from `idle` to `active`: the 50 % points of the leading edges at `on`, of the trailing
    edges at `off`; linear ramps of ramp_on / ramp_off (0-100 %) centred there."""
    tp, vp = [], []
    for a, b in zip(on, off):
        tp += [a - ramp_on / 2, a + ramp_on / 2, b - ramp_off / 2, b + ramp_off / 2]
        vp += [idle, active, active, idle]
    tp, vp = np.array(tp), np.array(vp)
    if np.any(np.diff(tp) <= 0):
        raise ValueError("pulses overlap")
    return tp, vp


def pwl_eval(t, corners, idle):
    tp, vp = corners
    return np.interp(t, tp, vp, left=idle, right=idle)


def triangle(t, t_up, period, amp):
    """Triangle wave of peak amp, rising through 0 at t_up + k period; corners: peaks at a quarter period."""
    x = ((np.asarray(t) - t_up) / period + 0.25) % 1.0          # 0 at the negative peak
    return amp * (1 - 4 * np.abs(x - 0.5))


def triangle_corners(t_up, period, t0, t1):
    k = np.arange(np.floor((t0 - t_up) / period) - 1, np.ceil((t1 - t_up) / period) + 2)
    c = np.concatenate([t_up + k * period + period / 4, t_up + k * period - period / 4])
    return c[(c > t0) & (c < t1)]


def grid(t0, t1, *corner_sets):
    t = np.unique(np.concatenate([[t0, t1]] + [np.asarray(c, dtype=float) for c in corner_sets]))
    return t[(t >= t0) & (t <= t1)]


# ---------------------------------------------------------------- pfd.txt (benches/pfd.py analyse)
PFD_T = 8e-9
PFD_T0 = 1e-9                 # first REF edge, as in the bench
PFD_STOP = 6 * PFD_T          # NCYC = 6
PFD_PE = 30e-12               # FB 30 ps after REF
PFD_CQ = 50e-12               # REF (FB) to QU (QD) rising
PFD_AND = 40e-12              # later Q rising to N1 falling
PFD_RST = 200e-12             # N1 falling to RSTB falling (the reset delay)
PFD_RQ = 60e-12               # RSTB falling to QU falling (QD: 75 ps)
PFD_UP = (70e-12, 410e-12)    # UP rises 70 ps after REF, falls 410 ps after REF: 340 ps wide
PFD_DN = (100e-12, 420e-12)   # DN rises 100 ps after REF (70 ps after FB), falls 420 ps after: 320 ps wide
PFD_UPB_SKEW = (3e-12, 7e-12)     # UPB falls 3 ps after UP rises, rises 7 ps after UP falls
PFD_DNB_SKEW = (-5e-12, 2e-12)    # DNB falls 5 ps before DN rises, rises 2 ps after DN falls
# 0-100 % ramps (rise, fall): 10-90 % edges are 0.8 x these
PFD_RAMPS = {"up": (30e-12, 50e-12), "upb": (40e-12, 20e-12), "dn": (60e-12, 30e-12), "dnb": (45e-12, 25e-12)}


def pfd_current(t):
    """i(vdd) of pfd.txt: -(20 + t/ns) uA, so the mean over [a, b] is -(20 + (a + b)/2/ns) uA."""
    return -(20.0 + np.asarray(t) / 1e-9) * 1e-6


def make_pfd(out):
    refs = PFD_T0 + PFD_T * np.arange(6)
    fbs = refs + PFD_PE
    qu_r, qd_r = refs + PFD_CQ, fbs + PFD_CQ
    n1_f = np.maximum(qu_r, qd_r) + PFD_AND
    rs_f = n1_f + PFD_RST
    sig = {
        "ref": pwl_pulses(refs, refs + PFD_T / 2, 20e-12, 20e-12),
        "fb": pwl_pulses(fbs, fbs + PFD_T / 2, 20e-12, 20e-12),
        "up": pwl_pulses(refs + PFD_UP[0], refs + PFD_UP[1], *PFD_RAMPS["up"]),
        "upb": pwl_pulses(refs + PFD_UP[0] + PFD_UPB_SKEW[0], refs + PFD_UP[1] + PFD_UPB_SKEW[1],
                          PFD_RAMPS["upb"][1], PFD_RAMPS["upb"][0], VDD, 0.0),
        "dn": pwl_pulses(refs + PFD_DN[0], refs + PFD_DN[1], *PFD_RAMPS["dn"]),
        "dnb": pwl_pulses(refs + PFD_DN[0] + PFD_DNB_SKEW[0], refs + PFD_DN[1] + PFD_DNB_SKEW[1],
                          PFD_RAMPS["dnb"][1], PFD_RAMPS["dnb"][0], VDD, 0.0),
        "xp.qu": pwl_pulses(qu_r, rs_f + PFD_RQ, 20e-12, 20e-12),
        "xp.qd": pwl_pulses(qd_r, rs_f + 75e-12, 20e-12, 20e-12),
        "xp.n1": pwl_pulses(n1_f, n1_f + 300e-12, 20e-12, 20e-12, VDD, 0.0),
        "xp.rstb": pwl_pulses(rs_f, rs_f + 250e-12, 20e-12, 20e-12, VDD, 0.0),
    }
    idle = {"upb": VDD, "dnb": VDD, "xp.n1": VDD, "xp.rstb": VDD}
    t = grid(0.0, PFD_STOP, *[c[0] for c in sig.values()], [17e-9, 41e-9])
    cols = [pwl_eval(t, c, idle.get(n, 0.0)) for n, c in sig.items()]
    write(out / "pfd.txt", ["time"] + [f"v({n})" for n in sig] + ["i(vdd)"], [t] + cols + [pfd_current(t)],
          [T_FMT] + [V_FMT] * len(sig) + ["%.8e"])


# ---------------------------------------------------------------- quad_*.txt (benches/quad.py analyse)
QUAD_FIN = 3.875e9
QUAD_TOUT = 2 / QUAD_FIN
QUAD_STOP = 66 * QUAD_TOUT            # (SETTLE + COUNT + 1) output periods, as in the bench
QUAD_IP0 = 100e-12                    # IP's first rising edge
QUAD_SETTLE_T = 45 * QUAD_TOUT        # the bench's SETTLE output periods
# name: ({output: (rising edge phase in degrees after IP's, duty %)}, clock CM, clock peak, i(vddq) after settle)
QUAD = {
    "quad_a": ({"ip": (0.0, 50.0), "qp": (93.0, 48.0), "in": (181.0, 51.0), "qn": (270.0, 52.5)},
               0.725, 0.3, -2.5e-3),
    "quad_b": ({"ip": (0.0, 53.0), "qp": (89.0, 50.0), "in": (175.0, 47.0), "qn": (268.0, 50.0)},
               0.70, 0.2, -1.5e-3),
}


def make_quad(out, name):
    outs, cm, amp, i_after = QUAD[name]
    sig, corners = {}, []
    for o, (ph, duty) in outs.items():
        on = QUAD_IP0 + ph / 360 * QUAD_TOUT + QUAD_TOUT * np.arange(-1, 67)
        c = pwl_pulses(on, on + duty / 100 * QUAD_TOUT, 30e-12, 40e-12)
        sig[o] = c
        corners.append(c[0])
    tin = 1 / QUAD_FIN
    tri_c = triangle_corners(0.0, tin, 0.0, QUAD_STOP)
    i_c = [QUAD_SETTLE_T - 10e-12, QUAD_SETTLE_T - 5e-12]
    t = grid(0.0, QUAD_STOP, *corners, tri_c, i_c)
    cols = [pwl_eval(t, sig[o], 0.0) for o in ("ip", "qp", "in", "qn")]
    tri = triangle(t, 0.0, tin, amp)
    # ckq_p - ckq_n = 2 x triangle; (ckq_p + ckq_n) / 2 = cm
    ckp, ckn = cm + 0.03 + tri, cm - 0.03 - tri
    i = np.interp(t, [0.0] + i_c + [QUAD_STOP], [-1e-3, -1e-3, i_after, i_after])
    write(out / f"{name}.txt", ["time", "v(ip)", "v(qp)", "v(in)", "v(qn)", "v(ckq_p)", "v(ckq_n)", "i(vddq)"],
          [t] + cols + [ckp, ckn, i], [T_FMT] + [V_FMT] * 6 + [I_FMT])


# ---------------------------------------------------------------- quad_tank.txt (benches/quad.py tank_figures)
QUAD_TANK_F = 3.875e9
QUAD_TANK_STEPS = 64          # samples a cycle, symmetric about every rising zero crossing (k / F)
QUAD_TANK_CYCLES = 30
QUAD_TANK_CM = 1.14
QUAD_TANK_AMP = (0.19, 0.18)  # fundamental of outp, outn (outn in antiphase)
QUAD_TANK_STEP_AT = 19        # both amplitudes grow by QUAD_TANK_GROWTH from this rising crossing on
QUAD_TANK_GROWTH = 0.005
QUAD_TANK_H2 = 0.004          # cos(2 w t) on both sides (common mode)
QUAD_TANK_H3 = 0.002          # sin(3 w t), in phase with each side's fundamental


def make_quad_tank(out):
    step = 1.0 / (QUAD_TANK_F * QUAD_TANK_STEPS)
    t = (np.arange(QUAD_TANK_STEPS * QUAD_TANK_CYCLES) + 0.5) * step
    wt = 2 * np.pi * QUAD_TANK_F * t
    grow = np.where(t * QUAD_TANK_F >= QUAD_TANK_STEP_AT, 1 + QUAD_TANK_GROWTH, 1.0)
    even = QUAD_TANK_CM + QUAD_TANK_H2 * np.cos(2 * wt)
    odd = np.sin(wt) + QUAD_TANK_H3 / QUAD_TANK_AMP[0] * np.sin(3 * wt)
    outp = even + grow * QUAD_TANK_AMP[0] * odd
    outn = even - grow * QUAD_TANK_AMP[1] * (np.sin(wt) + QUAD_TANK_H3 / QUAD_TANK_AMP[1] * np.sin(3 * wt))
    write(out / "quad_tank.txt", ["time", "v(outp)", "v(outn)"], [t, outp, outn], [T_FMT, V_FMT, V_FMT])


# ---------------------------------------------------------------- div_*.txt (benches/divider.py check_wave)
DIV_F = 3.875e9
DIV_CK0 = 200e-12             # first rising zero crossing of ckd_p - ckd_n
DIV_FB_DELAY = 60e-12         # FB rises 60 ps after a clock rising crossing
DIV_CM, DIV_AMP = 0.75, 0.3   # ckd_p = CM + triangle, ckd_n = CM - triangle (swing_div = AMP)
DIV_IDD = -1.5e-3             # i(vddd) from a little before the checked window (1.8 mW at 1.2 V)
DIV_FBC_DELAY = 20e-12        # FBC rises this much later than a whole number of clock periods before FB
# name: (N the test asks for, intervals between successive FB rising edges in clock cycles, FB high level,
#        clock cycles by which FBC rises ahead of each FB edge, FBC's high time in clock cycles)
# the bench checks intervals 2, 3, 4 (SETTLE = 2, COUNT = 3), so FB edges 3, 4, 5 and the FBC pulses before them
DIV = {
    "div_n31": (31, [33, 29, 31, 31, 31, 28], VDD, [14] * 7, [8] * 7),
    "div_n31_slip": (31, [31, 31, 31, 30, 31, 31], VDD, [14] * 7, [8] * 7),
    "div_n30_fbc_a": (30, [30] * 6, VDD, [14, 14, 14, 13, 14, 15, 14], [8, 8, 8, 7, 8, 9, 8]),
    "div_n30_fbc_b": (30, [30] * 6, VDD, [14, 14, 14, 15, 14, 13, 14], [8, 8, 8, 9, 8, 7, 8]),
}


def div_fb_edges(name):
    iv = DIV[name][1]
    tc = 1 / DIV_F
    k = np.concatenate([[2], 2 + np.cumsum(iv)])
    return DIV_CK0 + k * tc + DIV_FB_DELAY, tc


def div_fbc_edges(name):
    """FBC's rising and falling 50 % times, one pulse ahead of each FB edge."""
    _, _, _, ahead, high = DIV[name]
    fb, tc = div_fb_edges(name)
    rise = fb - np.array(ahead) * tc + DIV_FBC_DELAY
    return rise, rise + np.array(high) * tc


def make_div(out, name):
    hi = DIV[name][2]
    fb, tc = div_fb_edges(name)
    stop = fb[-1] + 10 * tc
    cfb = pwl_pulses(fb, fb + 12 * tc, 40e-12, 40e-12, 0.0, hi)
    cfo = pwl_pulses(fb - 30e-12, fb + 3 * tc, 30e-12, 30e-12)
    cfbc = pwl_pulses(*div_fbc_edges(name), 50e-12, 50e-12)
    i_c = [fb[2] - 20e-12, fb[2] - 10e-12]
    t = grid(0.0, stop, cfb[0], cfo[0], cfbc[0], triangle_corners(DIV_CK0, tc, 0.0, stop), i_c)
    tri = triangle(t, DIV_CK0, tc, DIV_AMP)
    i = np.interp(t, [0.0] + i_c + [stop], [-0.5e-3, -0.5e-3, DIV_IDD, DIV_IDD])
    write(out / f"{name}.txt",
          ["time", "v(ckd_p)", "v(ckd_n)", "v(fb)", "v(fo1)", "i(vddd)", "v(ckq_p)", "v(ckq_n)", "v(fbc)"],
          [t, DIV_CM + tri, DIV_CM - tri, pwl_eval(t, cfb, 0.0), pwl_eval(t, cfo, 0.0), i,
           np.full_like(t, 0.8), np.full_like(t, 0.6), pwl_eval(t, cfbc, 0.0)],
          [T_FMT] + [V_FMT] * 4 + [I_FMT] + [V_FMT] * 3)


# ---------------------------------------------------------------- tspc.txt (benches/tspc.py analyse)
TSPC_F = 2.0e9
TSPC_N = 15                    # P[3:1] = 111
TSPC_FIN0 = 250e-12            # first FIN rising edge (50 %); FIN high half a period, 40 ps ramps
TSPC_MOD_R = [190e-12, 170e-12, 180e-12]   # FIN rising to MODOUT2 rising, cycling with the MODOUT2 edge index
TSPC_MOD_F = 120e-12           # FIN rising to MODOUT2 falling; MODOUT2 falls 2 FIN periods after it rose
TSPC_FO2_R = [100e-12, 110e-12]  # FIN rising to FO2 rising, alternating; FO2 rises every 5 FIN periods
TSPC_RAMPS = {"fo2": (30e-12, 50e-12), "mod2": (60e-12, 20e-12)}
TSPC_IDD = -200e-6             # i(vdd) after 3.2 ns (240 uW at 1.2 V)
TSPC_IFIN = 0.3e-3             # peak of the FIN source's triangular charging current (6 fC each rising edge)
TSPC_NMOD = 13                 # MODOUT2 rising edges


def tspc_edges():
    tf = 1 / TSPC_F
    nfin = TSPC_N * TSPC_NMOD + 4
    fin = TSPC_FIN0 + tf * np.arange(nfin)
    m = np.arange(TSPC_NMOD)
    mod_r = fin[TSPC_N * m + 3] + np.array([TSPC_MOD_R[k % 3] for k in m])
    mod_f = fin[TSPC_N * m + 5] + TSPC_MOD_F
    j = np.arange(0, nfin - 1, 5)
    fo2_r = fin[j] + np.array([TSPC_FO2_R[k % 2] for k in range(len(j))])
    return fin, mod_r, mod_f, fo2_r, tf


def make_tspc(out):
    fin, mod_r, mod_f, fo2_r, tf = tspc_edges()
    stop = fin[-1] + tf
    cfin = pwl_pulses(fin, fin + tf / 2, 40e-12, 40e-12)
    cmod = pwl_pulses(mod_r, mod_f, *TSPC_RAMPS["mod2"])
    cfo2 = pwl_pulses(fo2_r, fo2_r + 2 * tf, *TSPC_RAMPS["fo2"])
    # the FIN source's current: a triangle of -TSPC_IFIN while FIN rises, +TSPC_IFIN while it falls
    ti = np.concatenate([fin - 20e-12, fin, fin + 20e-12, fin + tf / 2 - 20e-12, fin + tf / 2, fin + tf / 2 + 20e-12])
    vi = np.concatenate([0 * fin, -TSPC_IFIN + 0 * fin, 0 * fin, 0 * fin, TSPC_IFIN + 0 * fin, 0 * fin])
    o = np.argsort(ti)
    t = grid(0.0, stop, cfin[0], cmod[0], cfo2[0], ti, mod_r, [3e-9, 3.2e-9])
    ifin = np.interp(t, ti[o], vi[o], left=0.0, right=0.0)
    idd = np.interp(t, [0.0, 3e-9, 3.2e-9, stop], [-100e-6, -100e-6, TSPC_IDD, TSPC_IDD])
    write(out / "tspc.txt", ["time", "v(fin)", "v(mod2)", "v(fo2)", "i(vdd)", "i(vfin)"],
          [t, pwl_eval(t, cfin, 0.0), pwl_eval(t, cmod, 0.0), pwl_eval(t, cfo2, 0.0), idd, ifin],
          [T_FMT] + [V_FMT] * 3 + ["%.8e", "%.8e"])


# ---------------------------------------------------------------- vco_env.txt, vco_bands.txt (benches/vco.py)
VCO_F = 2e9                    # 16 samples a cycle, symmetric about every rising zero crossing (k / VCO_F)
VCO_STEPS = 16
VCO_CYCLES = 48                # 24 ns: the bench's tstop for this case
# lobe amplitude B_k around rising crossing k (the negative lobe before it and the positive one after):
# 0.38 V to k = 28, 0.40 V for k = 29..37, 0.44 V after
VCO_B = [(28, 0.38), (37, 0.40), (10 ** 6, 0.44)]
VCO_CML = (0.8, 0.7, 0.25)     # v(oap) = 0.8 + 0.25 sin, v(oan) = 0.7 - 0.25 sin
VCO_TAIL = (0.3, 0.01)         # v(xvco.tailn) = 0.3 + 0.01 cos(2 w t)
VCO_I = (-3e-3, -4e-3)         # i(vddv), i(vddb)


def vco_lobe(k):
    for last, b in VCO_B:
        if k <= last:
            return b


def make_vco_env(out):
    h = 1 / (VCO_F * VCO_STEPS)
    j = np.arange(VCO_STEPS * VCO_CYCLES)
    t = (j + 0.5) * h
    ph = 2 * np.pi * VCO_F * t
    # lobe pair k spans the falling crossing before rising crossing k to the falling crossing after it
    k = np.floor(VCO_F * t + 0.5).astype(int)
    b = np.array([vco_lobe(x) for x in k])
    v = b * np.sin(ph)
    cols = [0.9 + v / 2, 0.9 - v / 2, VCO_TAIL[0] + VCO_TAIL[1] * np.cos(2 * ph),
            VCO_CML[0] + VCO_CML[2] * np.sin(ph), VCO_CML[1] - VCO_CML[2] * np.sin(ph),
            np.full_like(t, VCO_I[0]), np.full_like(t, VCO_I[1])]
    write(out / "vco_env.txt", ["time", "v(outp)", "v(outn)", "v(xvco.tailn)", "v(oap)", "v(oan)", "i(vddv)",
                                "i(vddb)"], [t] + cols, [T_FMT] + [V_FMT] * 5 + [I_FMT] * 2)


VCO_PTS = [0.25 + 0.7 * i / 6 for i in range(7)]      # the bench's points at vdd = 1.2 V; VMID = VCO_PTS[3]
VCO_K = 400e6                                          # Hz/V, every band
VCO_STEPS_HZ = [80e6, 80e6, 90e6, 80e6, 70e6, 80e6, 100e6]   # f_VMID(b) - f_VMID(b + 1)
VCO_Q = [60e6, 80e6, -100e6, 70e6, 90e6, 150e6, 50e6, 40e6]  # Hz/V^2, quadratic term of each band
VCO_F0 = 4.2e9                                         # f_VMID of band 0


def vco_band_f(b, v):
    fvm = VCO_F0 - sum(VCO_STEPS_HZ[:b])
    x = np.asarray(v) - VCO_PTS[3]
    return fvm + VCO_K * x + VCO_Q[b] * x ** 2


def make_vco_bands(out):
    cols = [np.array(VCO_PTS)] + [vco_band_f(b, VCO_PTS) for b in range(8)]
    write(out / "vco_bands.txt", ["vtune"] + [f"b{b}" for b in range(8)], cols, ["%.10f"] + ["%.6f"] * 8)


# ---------------------------------------------------------------- pump_*.txt (benches/pump.py)
PUMP_V = [0.25 + 0.025 * k for k in range(29)]        # VCP sweep over the window at vdd = 1.2 V
# name: {VCP: relative excess of Idn over Iup}; Iup = 150 uA + 20 uA/V x (VCP - 0.6)
PUMP_SWEEP = {"pump_sweep_a": {0.4: -0.03, 0.8: 0.02}, "pump_sweep_b": {0.35: -0.01, 0.9: 0.05}}
PUMP_R = 30.0                  # VFORCE output resistance near zero load
PUMP_KNEE = (100e-6, 500.0, 150e-6, 1000.0)   # sink side: +500 ohm beyond 100 uA; source: +1000 ohm beyond 150 uA
PUMP_VWIN = (0.23, 0.27, 0.92, 0.96)          # VWIN falls (vdd -> 0) over 0.23..0.27 V, rises over 0.92..0.96 V


def pump_iup(v):
    return 150e-6 + 20e-6 * (np.asarray(v) - 0.6)


def make_pump(out):
    v = np.array(PUMP_V)
    for name, dev in PUMP_SWEEP.items():
        iu = pump_iup(v)
        idn = iu * (1 + np.array([dev.get(round(x, 3), 0.0) for x in v]))
        write(out / f"{name}.txt", ["v-sweep", "iup", "idn"], [v, iu, idn], ["%.6f", "%.9e", "%.9e"])
    il = (np.arange(301) - 150) * 2e-6
    a, ra, b, rb = PUMP_KNEE
    vo = 0.6 - PUMP_R * il + ra * np.clip(-il - a, 0, None) - rb * np.clip(il - b, 0, None)
    write(out / "pump_force.txt", ["i-sweep", "vout", "vm"], [il, vo, np.full_like(il, 0.6)],
          ["%.6e", "%.9f", "%.6f"])
    vs = np.round(np.arange(121) * 0.01, 6)
    f0, f1, r0, r1 = PUMP_VWIN
    vw = np.interp(vs, [0, f0, f1, r0, r1, 1.2], [VDD, VDD, 0, 0, VDD, VDD])
    write(out / "pump_vwin.txt", ["v-sweep", "vwin"], [vs, vw], ["%.6f", "%.9f"])


# ---------------------------------------------------------------- benches/vforce.py: .meas values, no file
# |VTUNE - VMID| at the four count starts: 2, -6, 4, 1 mV (the worst, 6 mV, second and below VMID)
VFORCE_MEAS = {"vt0": 0.602, "vm0": 0.600, "vt1": 0.595, "vm1": 0.601, "vt2": 0.603, "vm2": 0.599,
               "vt3": 0.6, "vm3": 0.599}


# ---------------------------------------------------------------- benches/top_op.py: open-loop runs of pll_top
TOP_F = 3.86e9            # differential tank, 0.2 V amplitude, common mode 1.1 V
TOP_STOP = 44e-9          # the open-loop run's length
TOP_STEPS = 8             # samples a VCO cycle, symmetric about every zero crossing
TOP_FB_DELAY = 60e-12     # FB rises 60 ps after a VCO rising edge, high for 0.4 ns
TOP_RAMP = 100e-12
TOP_FIRST = 5             # FB rises after VCO rising edge 5, then every interval of cycles below
TOP_IVDD = (-9e-3, 16e-9, -10e-3)   # i(vdd): -9 mA before 16 ns, -10 mA after (12 mW at 1.2 V from then)
# name: VCO cycles in each FB interval, in order; the last 26 ns hold three FB edges (two intervals)
TOP = {"top_open": [31] * 5, "top_open_slip": [31, 31, 31, 30, 31]}


def make_top(out, name):
    tv = 1.0 / TOP_F
    step = tv / TOP_STEPS
    t = (np.arange(int(TOP_STOP / step)) + 0.5) * step
    s = 0.2 * np.sin(2 * np.pi * TOP_F * t)
    k = TOP_FIRST + np.concatenate([[0], np.cumsum(TOP[name])])
    fbs = k * tv + TOP_FB_DELAY
    fbs = fbs[fbs + 0.5e-9 < TOP_STOP]
    vf, _ = trapezoids(t, fbs, 0.4e-9, TOP_RAMP)
    i = np.where(t < TOP_IVDD[1], TOP_IVDD[0], TOP_IVDD[2])
    write(out / f"{name}.txt", ["time", "v(outp)", "v(outn)", "v(fb)", "i(vdd)"],
          [t, 1.1 + s, 1.1 - s, vf, i], [T_FMT, V_FMT, V_FMT, V_FMT, I_FMT])


# ---------------------------------------------------------------- benches/cp_offset.py: .meas values, no file
# Mean current into VCP at FB delays of -30, 0, +30 ps for a pump of 150 uA whose charge is zero 12 ps early
# (i = 150 uA / 8 ns x (d + 12 ps)): -337.5, 225, 787.5 nA; the "bump" case adds 15 nA at zero delay only.
CPOFF_ICP = 150e-6
CPOFF_D0 = -12e-12
CPOFF_DELAYS = [-30e-12, 0.0, 30e-12]
CPOFF_BUMP = 15e-9

def main(out=HERE):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    make_edges(out)
    make_sine(out)
    for name in SETTLE:
        make_settle(out, name)
    for name in TEN:
        make_ten(out, name)
    make_pfd(out)
    for name in QUAD:
        make_quad(out, name)
    make_quad_tank(out)
    for name in DIV:
        make_div(out, name)
    make_tspc(out)
    make_vco_env(out)
    make_vco_bands(out)
    make_pump(out)
    for name in TOP:
        make_top(out, name)
    for name, text in BAD.items():
        (out / f"{name}.txt").write_text(text)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
