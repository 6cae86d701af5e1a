# ======================================================================================================================
# nmf.py  Device noise over the cycle and phase-noise sums
# ======================================================================================================================
import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402
import vco  # noqa: E402
from kicks import IsfError, fundamental_amplitude  # noqa: E402

N_POINTS     = 32
K_BOLTZMANN  = 1.380649e-23

# Conventions of every phase-noise figure here: S is the single-sided PSD of a noise current (A^2/Hz), L the
# single-sideband phase noise (1/Hz, linear), q_max = C A of the differential tank and Gamma normalised to it.
# White noise gives L(df) = Gamma_eff,rms^2 S_max / (2 q_max^2 (2 pi df)^2), which for an ideal tank whose only
# noise is its parallel resistance R is kT / (R C^2 A^2 (2 pi df)^2), the N = 1 form of eq. 4 of "Effect of Tail
# Capacitor on Phase Noise in LC Cross-connected Oscillators: An Analytical Investigation" (section 1).
# Flicker noise K/f gives L(df) = c0^2 K / (8 q_max^2 (2 pi df)^2 df), c0 twice the mean of Gamma_eff (the
# Fourier convention Gamma = c0/2 + sum c_n cos(n phi + theta_n)).


# ====================================================================================================================
# Bias points of the cycle
# ====================================================================================================================
def cycle_points(w, n=N_POINTS):
    """n points over the last whole cycle of a run, from a rising zero crossing of v(OUTP) - v(OUTN): phase,
    OUTP, OUTN and tail-node voltages, and the difference voltage's fundamental amplitude over that cycle."""
    t = np.asarray(w["time"], dtype=float)
    for name in ("v(outp)", "v(outn)", "v(xvco.tailn)"):
        if name not in w or len(w[name]) != len(t) or not np.all(np.isfinite(w[name])):
            raise IsfError(f"waveform column {name} missing, not finite or of the wrong length")
    v_d = w["v(outp)"] - w["v(outn)"]
    try:
        rise = ms.crossings(t, v_d, 0.0, "rise")
    except ms.MeasureError as e:
        raise IsfError(f"cycle points: {e}")
    if len(rise) < 3:
        raise IsfError(f"{len(rise)} rising crossings: no whole cycle to take bias points from")
    start, period = rise[-2], rise[-1] - rise[-2]
    phi = 2 * math.pi * np.arange(n) / n
    times = start + period * np.arange(n) / n
    return dict(phi=phi, vp=np.interp(times, t, w["v(outp)"]), vn=np.interp(times, t, w["v(outn)"]),
                vt=np.interp(times, t, w["v(xvco.tailn)"]), amplitude=fundamental_amplitude(w), period=float(period))


# ====================================================================================================================
# .noise at the bias points
# ====================================================================================================================
# OUTP, OUTN, the tail node and VTUNE are held at the cycle's values, so every device sits at its bias point and
# its noise current flows into the holders. The sense outputs are those currents through noiseless CCVS:
# st = I(tail holder), the tail devices' noise with the pair's; sd = half the difference of the OUTP and OUTN
# holders' currents, the noise current across the tank with the pair's. VTUNE is held so that the loop filter's
# noise, which the PLL model carries apart, stays out of the tank's share. M1's own noise comes from a deck of M1
# alone at the same points; M2's is M1's half a cycle later. One sweep a sense, f0/1e5 to f0 a decade a point:
# the first two points give the 1/f coefficient, the last the white PSD at f0.
DECADES = 5
PAIR    = ("xm1", "xm2")


def _sweep(f0):
    return f"dec 1 {f0 / 10 ** DECADES:.9g} {f0:.9g}"


def flicker_frequencies(f0):
    return f0 / 10 ** DECADES, f0 / 10 ** (DECADES - 1)


def _noise_lines(sense, f0, prefix):
    """One noise analysis of `sense` and its printed values prefix_0 .. prefix_DECADES. Every plot is destroyed
    first, so the analysis's spectral plot is always noise1, and memory stays flat over the points."""
    names = [f"{prefix}_{j}" for j in range(DECADES + 1)]
    lines = ["destroy all", f"noise v({sense}) vnin {_sweep(f0)}", "setplot noise1"]
    lines += [f"let {n} = onoise_spectrum[{j}]" for j, n in enumerate(names)]
    lines.append("print " + " ".join(names))
    return lines, names


def noise_deck(band, tail_en, vtune, vdd, points, f0):
    """The VCO held at each bias point: pair conductances and currents, the tail node's capacitance, and the
    noise currents into the tail node and across the tank. Returns the deck and the names it prints."""
    f_cap = 10e6 if tail_en else 1e9      # C_T alone in filter mode; above the floating plate's corner in fallback
    body = vco.bench_sources(band, tail_en, vtune, vdd, start=None) + vco.tank_circuit() + f"""
* bias point holders
Vhp outp 0 dc {points['vp'][0]:.6f}
Vhn outn 0 dc {points['vn'][0]:.6f}
Vht xvco.tailn 0 dc {points['vt'][0]:.6f} ac 0
Vhv vtune 0 dc {vtune:.6f}
* sense outputs
Hst st 0 Vht 1
Hsd sd 0 poly(2) Vhp Vhn 0 0.5 -0.5
Vnin nin 0 dc 0 ac 1
"""
    lines, names = ["set sqrnoise"], []
    for i in range(len(points["phi"])):
        lines += [f"alter vhp dc = {points['vp'][i]:.6f}", f"alter vhn dc = {points['vn'][i]:.6f}",
                  f"alter vht dc = {points['vt'][i]:.6f}", "op"]
        op = []
        for dev in PAIR:
            for par in ("gm", "gmb", "ids"):
                op.append(f"{par}{dev[-1]}_{i}")
                lines.append(f"let {op[-1]} = @n.xvco.{dev}.nsg13_lv_nmos[{par}]")
        lines.append("print " + " ".join(op))
        lines += ["alter vht acmag = 1", f"ac lin 1 {f_cap:.6g} {f_cap:.6g}",
                  f"let ct_{i} = -imag(vht#branch)/(2*pi*{f_cap:.6g})", f"print ct_{i}", "alter vht acmag = 0"]
        names += op + [f"ct_{i}"]
        for sense in ("st", "sd"):
            more, printed = _noise_lines(sense, f0, f"{sense}_{i}")
            lines += more
            names += printed
    body += ".control\n" + "\n".join(lines) + "\n.endc\n"
    return sr.deck(body, title=f"isf noise at the cycle's bias points, tail_en {tail_en}", cells=vco.CELLS), names


def pair_deck(points, f0):
    """M1 alone, its terminals held at each bias point (drain OUTP, gate OUTN, source the tail node): its drain
    current noise. Returns the deck and the names it prints."""
    params = vco.device_params("XM1")
    body = f"""* M1 at the cycle's bias points
Vd d 0 dc {points['vp'][0]:.6f}
Vg g 0 dc {points['vn'][0]:.6f}
Vs s 0 dc {points['vt'][0]:.6f}
XM1 d g s 0 sg13_lv_nmos {params}
Hsm sm 0 Vd 1
Vnin nin 0 dc 0 ac 1
"""
    lines, names = ["set sqrnoise"], []
    for i in range(len(points["phi"])):
        lines += [f"alter vd dc = {points['vp'][i]:.6f}", f"alter vg dc = {points['vn'][i]:.6f}",
                  f"alter vs dc = {points['vt'][i]:.6f}"]
        more, printed = _noise_lines("sm", f0, f"sm_{i}")
        lines += more
        names += printed
    body += ".control\n" + "\n".join(lines) + "\n.endc\n"
    return sr.deck(body, title="isf noise of M1 alone at the cycle's bias points", cells=[]), names


def noise_tables(values, pair_values, n):
    """Arrays over the n bias points from the two decks' printed values.

    g1, g2: source-side conductances gm + gmb of M1 and M2; id1, id2 their drain currents; c_tail: the tail
    node's capacitance; s_m1, s_tail, s_tank: (n, DECADES + 1) current-noise PSDs over the sweep (A^2/Hz)."""
    def get(table, name):
        if name not in table:
            raise IsfError(f"the noise run printed no value {name}")
        v = table[name]
        if not math.isfinite(v):
            raise IsfError(f"the noise run's {name} is not a number")
        return v

    def column(fmt):
        return np.array([get(values, fmt.format(i=i)) for i in range(n)])

    def sweep(table, prefix):
        return np.array([[get(table, f"{prefix}_{i}_{j}") for j in range(DECADES + 1)] for i in range(n)])

    out = dict(g1=column("gm1_{i}") + column("gmb1_{i}"), g2=column("gm2_{i}") + column("gmb2_{i}"),
               id1=column("ids1_{i}"), id2=column("ids2_{i}"), c_tail=column("ct_{i}"))
    s_m1 = sweep(pair_values, "sm")
    s_m2 = np.roll(s_m1, n // 2, axis=0) if n % 2 == 0 else None
    if s_m2 is None:
        raise IsfError(f"{n} bias points: M2 is M1 half a cycle later only on an even count")
    s_st, s_sd = sweep(values, "st"), sweep(values, "sd")
    # M1's drain noise leaves the tail node whole, and reaches the tank's difference at half its current
    tail = s_st - s_m1 - s_m2
    tank = s_sd - (s_m1 + s_m2) / 4
    for name, table in (("M1", s_m1), ("tail", tail), ("tank", tank), ("sense", np.vstack([s_st, s_sd]))):
        floor = 1e-3 * np.abs(table).max()
        if np.any(table < -floor):
            raise IsfError(f"the {name} noise PSD comes out negative")
    out.update(s_m1=np.clip(s_m1, 0, None), s_tail=np.clip(tail, 0, None), s_tank=np.clip(tank, 0, None))
    if np.any(out["c_tail"] <= 0) or np.any(out["g1"] < 0) or np.any(out["g2"] < 0):
        raise IsfError("tail capacitance or pair conductance not positive at a bias point")
    return out


def white_flicker(s, f0):
    """Per point: the white PSD (at f0, the sweep's last point) and the 1/f coefficient K (S = K/f) from the
    sweep's first two points."""
    s = np.asarray(s, dtype=float)
    if s.ndim != 2 or s.shape[1] != DECADES + 1 or not np.all(np.isfinite(s)) or np.any(s < 0):
        raise IsfError(f"a PSD table needs {DECADES + 1} finite, non-negative values a point")
    f_lo, f_hi = flicker_frequencies(f0)
    k = (s[:, 0] - s[:, 1]) / (1 / f_lo - 1 / f_hi)
    return s[:, -1], np.clip(k, 0, None)


# ====================================================================================================================
# Noise modulating functions and phase noise
# ====================================================================================================================
# The NMF of white noise is sqrt(S(phi)/S_max) and that of flicker noise S(phi)/S_max, as sections 7.1 and 6.1
# of "Closed-Form Formulas for Designing Ultra-Low Phase-Noise Cross-Coupled Dynamically Body-Biased Only-NMOS
# LCVCOs" (Khatti Dizabadi, LoPresti) define them.
def nmf_white(s):
    s = np.asarray(s, dtype=float)
    if s.ndim != 1 or len(s) == 0 or not np.all(np.isfinite(s)) or np.any(s < 0) or s.max() <= 0:
        raise IsfError("an NMF needs finite, non-negative PSDs, not all zero")
    return np.sqrt(s / s.max())


def nmf_flicker(k):
    k = np.asarray(k, dtype=float)
    if k.ndim != 1 or len(k) == 0 or not np.all(np.isfinite(k)) or np.any(k < 0):
        raise IsfError("a flicker NMF needs finite, non-negative coefficients")
    return k / k.max() if k.max() > 0 else np.zeros_like(k)


def white_coefficient(gamma_eff_rms, s_max, q_max):
    """a of L(df) = a / df^2."""
    return gamma_eff_rms ** 2 * s_max / (2 * q_max ** 2 * (2 * math.pi) ** 2)


def flicker_coefficient(c0, k_max, q_max):
    """b of L(df) = b / df^3."""
    return c0 ** 2 * k_max / (8 * q_max ** 2 * (2 * math.pi) ** 2)


def source_terms(gamma, s_white, k_flicker, q_max, copies=1):
    """One source's phase-noise coefficients from Gamma, its white PSD and its 1/f coefficient, all on one uniform
    phase grid. copies: equal sources half a cycle apart (the two devices of the pair)."""
    gamma = np.asarray(gamma, dtype=float)
    if gamma.ndim != 1 or len(gamma) < 8 or not np.all(np.isfinite(gamma)):
        raise IsfError("Gamma needs eight or more finite points")
    if np.shape(s_white) != gamma.shape or np.shape(k_flicker) != gamma.shape:
        raise IsfError("Gamma and the PSDs must share one phase grid")
    if not q_max > 0:
        raise IsfError(f"q_max {q_max} must be positive")
    eff_white = gamma * nmf_white(s_white)
    eff_flicker = gamma * nmf_flicker(k_flicker)
    rms = float(np.sqrt(np.mean(eff_white ** 2)))
    c0 = float(2 * np.mean(eff_flicker))
    s_max, k_max = float(np.max(s_white)), float(np.max(k_flicker))
    return dict(white=copies * white_coefficient(rms, s_max, q_max),
                flicker=copies * flicker_coefficient(c0, k_max, q_max),
                gamma_eff_rms=rms, c0=c0, s_max=s_max, k_max=k_max)


def phase_noise(sources, df):
    """Summed L(df), 1/Hz, from {name: {'white': a, 'flicker': b}}."""
    df = np.asarray(df, dtype=float)
    if not sources:
        raise IsfError("no noise sources")
    if np.any(df <= 0) or not np.all(np.isfinite(df)):
        raise IsfError("offsets must be positive")
    total = np.zeros_like(df)
    for name, s in sources.items():
        a, b = s.get("white"), s.get("flicker")
        if a is None or b is None or not (math.isfinite(a) and math.isfinite(b)) or a < 0 or b < 0:
            raise IsfError(f"source {name} needs finite, non-negative white and flicker coefficients")
        total = total + a / df ** 2 + b / df ** 3
    return total


def tank_phase_noise(r, c, amplitude, df, temp_c):
    """Closed form of an ideal tank whose only noise is its parallel resistance: kT / (R C^2 A^2 (2 pi df)^2)."""
    kt = K_BOLTZMANN * (temp_c + 273.15)
    return kt / (r * c ** 2 * amplitude ** 2 * (2 * math.pi * np.asarray(df, dtype=float)) ** 2)
