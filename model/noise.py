# ======================================================================================================================
# noise.py  Phase noise of the loop at the quadrature outputs
# ======================================================================================================================
import sys
from dataclasses import dataclass
from pathlib import Path
from typing import Callable, Optional

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop as lp  # noqa: E402

# ------------------------------------------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------------------------------------------
F_LOW        = 1e4             # Hz, lower end of the jitter integral
F_HIGH       = 62.5e6          # Hz, upper end
FREF         = 125e6
N_CHANNEL    = 31              # the 3.875 GHz channel
DIVIDE_OUT   = 2               # the quadrature divider
K_BOLTZMANN  = 1.380649e-23
PER_DECADE   = 100             # grid points a decade
PN_OFFSET    = 1e6             # Hz, offset of the pn_gain row

# reference at 125 MHz: -130 dBc/Hz at 10 kHz falling 20 dB a decade (-150 at 100 kHz) to a -155 floor
REF_L_10K    = -130.0
REF_SLOPE    = -20.0
REF_FLOOR    = -155.0

GRID_TOLERANCE = 1e-9
# The kit's devices keep a thin noise floor up to 1 THz, so a node's top decade holds a few per cent of its noise.
TOP_SHARE      = 0.10          # largest share of a node's noise in the top decade of its sweep


class NoiseError(ValueError):
    """Noise figures the model can't use."""


# ------------------------------------------------------------------------------------------------------------------
# Grid, checks and the integral
# ------------------------------------------------------------------------------------------------------------------
def grid(f_low=F_LOW, f_high=F_HIGH, per_decade=PER_DECADE):
    decades = np.log10(f_high / f_low)
    return np.logspace(np.log10(f_low), np.log10(f_high), int(np.ceil(decades * per_decade)) + 1)


def check_grid(f, f_low=F_LOW, f_high=F_HIGH):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or len(f) < 2:
        raise NoiseError("an offset grid needs at least two points")
    if not np.all(np.isfinite(f)) or np.any(f <= 0) or np.any(np.diff(f) <= 0):
        raise NoiseError("offsets must be finite, positive and rising")
    if f[0] > f_low * (1 + GRID_TOLERANCE) or f[-1] < f_high * (1 - GRID_TOLERANCE):
        raise NoiseError(f"the offsets span {f[0]:.4g} to {f[-1]:.4g} Hz, not {f_low:.4g} to {f_high:.4g} Hz")
    return f


def check_psd(name, f, s):
    s = np.asarray(s, dtype=float)
    if s.shape != np.shape(f):
        raise NoiseError(f"{name}: {s.shape} values against {np.shape(f)} offsets")
    if not np.all(np.isfinite(s)):
        raise NoiseError(f"{name}: a spectral density is not finite")
    if np.any(s < 0):
        raise NoiseError(f"{name}: a spectral density is negative")
    return s


def power_law_area(f1, f2, s1, s2):
    """Area under s between f1 and f2 with s a power of f on each segment (exact for flat and 1/f^n)."""
    area = 0.5 * (s1 + s2) * (f2 - f1)
    ok = (s1 > 0) & (s2 > 0)
    r = f2[ok] / f1[ok]
    b = np.log(s2[ok] / s1[ok]) / np.log(r)
    near = np.abs(b + 1) < 1e-9
    exact = np.where(near, s1[ok] * f1[ok] * np.log(r),
                     s1[ok] * f1[ok] / np.where(near, 1.0, b + 1) * (r ** (b + 1) - 1))
    area[ok] = exact
    return area


def integrate(f, s, f_low=F_LOW, f_high=F_HIGH):
    """Integral of s df over [f_low, f_high]; the grid must span that band."""
    f = check_grid(f, f_low, f_high)
    s = check_psd("integrand", f, s)
    inside = (f > f_low) & (f < f_high)
    ends = np.array([f_low, f_high])
    s_ends = np.exp(np.interp(np.log(ends), np.log(f), np.log(np.maximum(s, 1e-300))))
    s_ends[s_ends <= 1e-299] = 0.0
    ff = np.concatenate([[f_low], f[inside], [f_high]])
    ss = np.concatenate([[s_ends[0]], s[inside], [s_ends[1]]])
    return float(np.sum(power_law_area(ff[:-1], ff[1:], ss[:-1], ss[1:])))


def rj(f, l_out, f_out):
    """Random jitter (s rms) of a clock at f_out from its single-sideband phase noise L (1/Hz)."""
    return float(np.sqrt(2 * integrate(f, l_out)) / (2 * np.pi * f_out))


def db(x):
    return 10 * np.log10(x)


# ------------------------------------------------------------------------------------------------------------------
# Source profiles
# ------------------------------------------------------------------------------------------------------------------
def reference_l(f):
    """The reference's L (1/Hz) at 125 MHz."""
    f = np.asarray(f, dtype=float)
    return 10 ** (np.maximum(REF_L_10K + REF_SLOPE * np.log10(f / 1e4), REF_FLOOR) / 10)


def vco_sources(vco):
    """The VCO's sources as {name: (white, flicker)} after checking the phase-noise interface's result."""
    src = vco.get("sources") if isinstance(vco, dict) else None
    if not src:
        raise NoiseError("the VCO result holds no sources")
    out = {}
    for name, terms in src.items():
        try:
            a, b = float(terms["white"]), float(terms["flicker"])
        except (KeyError, TypeError, ValueError):
            raise NoiseError(f"VCO source {name}: white and flicker terms not readable: {terms!r}")
        if not (np.isfinite(a) and np.isfinite(b)) or a < 0 or b < 0:
            raise NoiseError(f"VCO source {name}: white {a} and flicker {b} must be finite and not negative")
        out[name] = (a, b)
    if sum(a + b for a, b in out.values()) <= 0:
        raise NoiseError("every VCO source is zero")
    return out


def vco_l(vco, f):
    """L (1/Hz) of each VCO source at the VCO's own output: a/df^2 + b/df^3."""
    f = np.asarray(f, dtype=float)
    return {name: a / f ** 2 + b / f ** 3 for name, (a, b) in vco_sources(vco).items()}


def pn_gain_db(vco_filter, vco_fallback, offset=PN_OFFSET):
    """VCO phase noise at `offset`, fallback less filter (dB); positive where the filter helps."""
    lf = sum(vco_l(vco_filter, [offset]).values())[0]
    lb = sum(vco_l(vco_fallback, [offset]).values())[0]
    return float(db(lb) - db(lf))


# ------------------------------------------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------------------------------------------
@dataclass
class Loop:
    icp: float                                  # A
    kvco: float                                 # Hz/V
    n: int
    rc: tuple                                   # R1, C1, C2, R3, C3
    delay: float                                # s, PFD half period and reset path
    fref: float = FREF
    load: Optional[Callable] = None             # the VCO's admittance on VTUNE against f

    def __post_init__(self):
        if not (self.icp > 0 and self.kvco > 0 and self.n > 0):
            raise NoiseError(f"Icp {self.icp}, Kvco {self.kvco} and N {self.n} must all be positive")
        if len(self.rc) != 5 or not all(np.isfinite(x) and x > 0 for x in self.rc):
            raise NoiseError(f"filter elements {self.rc} must be five positive values")

    def gain(self, f):
        return lp.open_loop(f, self.icp, self.kvco, self.n, self.rc, self.delay, self.load)

    def y3(self, f):
        return 0.0 if self.load is None else self.load(f)

    def z(self, f):
        """Pump current to VTUNE (ohm)."""
        return lp.z_filter(2j * np.pi * np.asarray(f, dtype=float), *self.rc, y3=self.y3(f))

    def high_pass(self, f):
        """|1 / (1 + G)|^2, the VCO's noise in the closed loop."""
        return np.abs(1 / (1 + self.gain(f))) ** 2

    def low_pass(self, f):
        """|G / (1 + G)|^2, a phase at the PFD's input in the closed loop (per unit of N^2)."""
        g = self.gain(f)
        return np.abs(g / (1 + g)) ** 2


# ------------------------------------------------------------------------------------------------------------------
# Transfers to the outputs (L, 1/Hz)
# ------------------------------------------------------------------------------------------------------------------
def from_vco(loop, f, l_vco):
    return l_vco * loop.high_pass(f) / DIVIDE_OUT ** 2


def from_reference(loop, f, l_ref):
    return l_ref * loop.n ** 2 * loop.low_pass(f) / DIVIDE_OUT ** 2


def from_timing(loop, f, s_t):
    """Timing noise at the PFD's input (s^2/Hz, one-sided), as the reference's or FB's edges carry it."""
    return from_reference(loop, f, (2 * np.pi * loop.fref) ** 2 * s_t / 2)


def from_pump(loop, f, s_i):
    """Current noise into VCP (A^2/Hz, one-sided): a phase error of 2 pi i / Icp at the PFD."""
    return from_reference(loop, f, (2 * np.pi / loop.icp) ** 2 * s_i / 2)


def from_vtune(loop, f, s_v):
    """Voltage noise on VTUNE with the loop open (V^2/Hz): phase 2 pi Kvco v / s at the VCO."""
    f = np.asarray(f, dtype=float)
    return from_vco(loop, f, (loop.kvco / f) ** 2 * s_v / 2)


def resistor_vtune(loop, f, temp_c):
    """VTUNE noise of R1 and R3 (V^2/Hz), the pump's output an open circuit. R1 in series with C1 acts as a
    current e1 y1 into VCP; R3 sees the rest of the filter through Z / Zleft."""
    r1, c1, c2, r3, c3 = loop.rc
    s = 2j * np.pi * np.asarray(f, dtype=float)
    four_kt = 4 * K_BOLTZMANN * (temp_c + 273.15)
    z = loop.z(f)
    y1 = 1 / (r1 + 1 / (s * c1))
    y_left = y1 + s * c2
    return {"r1": four_kt * r1 * np.abs(y1 * z) ** 2,
            "r3": four_kt * r3 * np.abs(y_left * z) ** 2}


def from_output_timing(f, s_t, f_out):
    """Timing noise of the output edges themselves (s^2/Hz), outside the loop."""
    return (2 * np.pi * f_out) ** 2 * np.asarray(s_t, dtype=float) / 2


# ------------------------------------------------------------------------------------------------------------------
# Sampled and gated noise
# ------------------------------------------------------------------------------------------------------------------
def check_spectrum(name, f, s):
    f = np.asarray(f, dtype=float)
    if f.ndim != 1 or len(f) < 4 or np.any(f <= 0) or np.any(np.diff(f) <= 0) or not np.all(np.isfinite(f)):
        raise NoiseError(f"{name}: the .noise frequencies are not a rising list of positive values")
    return f, check_psd(name, f, s)


def fold(f, f_meas, s_meas, rate, weights):
    """sum over m of weights[|m|] s(|f - m rate|), s interpolated in log f and zero beyond the measured top."""
    f = np.asarray(f, dtype=float)
    x = np.log10(f_meas)
    total = np.zeros_like(f)
    for m, w in enumerate(weights):
        if w == 0:
            continue
        for k in ((m,) if m == 0 else (m, -m)):
            g = np.abs(f - k * rate)
            val = np.interp(np.log10(np.maximum(g, f_meas[0])), x, s_meas)
            total += w * np.where(g > f_meas[-1], 0.0, val)
    return total


def top_tail(name, f_meas, s_meas, share=TOP_SHARE):
    """Area of the spectrum above the sweep's top, taken as equal to the area of its top decade. That decade
    must hold less than `share` of the whole, else the sweep stopped inside the node's band."""
    k = np.searchsorted(f_meas, f_meas[-1] / 10)
    if k >= len(f_meas) - 1:
        raise NoiseError(f"{name}: the sweep spans less than a decade")
    whole = float(np.sum(power_law_area(f_meas[:-1], f_meas[1:], s_meas[:-1], s_meas[1:])))
    top = float(np.sum(power_law_area(f_meas[k:-1], f_meas[k + 1:], s_meas[k:-1], s_meas[k + 1:])))
    if not whole > 0 or top > share * whole:
        raise NoiseError(f"{name}: the top decade below {f_meas[-1]:.3g} Hz holds {top / max(whole, 1e-300):.1%} "
                         f"of the noise, the sweep stopped inside the node's band")
    return top


def sampled(name, f, f_v, s_v, rate, slope, band=None):
    """Timing noise (s^2/Hz, one-sided, f below rate/2) of edges that cross a threshold at `rate` with
    `slope` (V/s), the node's voltage noise s_v (V^2/Hz) taken at each crossing. The noise above rate/2
    folds down, and the part beyond the sweep is added as white. Where `band` (Hz) is given, the node's
    noise reaches the edge's timing through one pole there, the reading stage's response:

        S_read(f) = S_v(f) / (1 + (f / band)^2)"""
    f_v, s_v = check_spectrum(name, f_v, s_v)
    if not (slope > 0 and np.isfinite(slope)):
        raise NoiseError(f"{name}: edge slope {slope} must be positive")
    if band is not None:
        if not (band > 0 and np.isfinite(band)):
            raise NoiseError(f"{name}: reading band {band} must be positive")
        s_v = s_v / (1 + (f_v / band) ** 2)
    if not (rate > 0 and np.max(f) <= rate / 2 * (1 + GRID_TOLERANCE)):
        raise NoiseError(f"{name}: offsets beyond half the edge rate {rate:.4g} Hz")
    count = int(f_v[-1] // rate) + 1
    folded = fold(f, f_v, s_v, rate, np.ones(count))
    folded += 2 * top_tail(name, f_v, s_v) / rate
    return folded / slope ** 2


def window_weights(duty, edge, count):
    """|c_m|^2 of a trapezoidal window of `duty` (flat top plus half the edges) with edges of `edge` periods."""
    m = np.arange(count)
    return (duty * np.sinc(m * duty) * np.sinc(m * edge)) ** 2


def gated(name, f, f_i, s_on, s_off, duty, edge, rate):
    """Current noise (A^2/Hz) of a pump that conducts a share `duty` of each period: the on-state noise
    through the window, the off-state noise through its complement."""
    f_i, s_on = check_spectrum(f"{name} on", f_i, s_on)
    _, s_off = check_spectrum(f"{name} off", f_i, s_off)
    if not (0 < duty < 1) or not (0 <= edge < duty):
        raise NoiseError(f"{name}: duty {duty} and edge {edge} do not describe a pulse")
    count = int(f_i[-1] // rate) + 1
    w_on = window_weights(duty, edge, count)
    w_off = w_on.copy()
    w_off[0] = (1 - duty) ** 2
    return fold(f, f_i, s_on, rate, w_on) + fold(f, f_i, s_off, rate, w_off)


# ------------------------------------------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------------------------------------------
def budget(loop, f, vco, temp_c, f_out, pump=None, timing=None, output=None):
    """L at the outputs (1/Hz) of every source, by name.

    vco: the phase-noise interface's result. pump: current noise into VCP (A^2/Hz). timing: {name: s^2/Hz}
    of edges at the PFD's input. output: {name: s^2/Hz} of the output edges."""
    f = check_grid(f)
    out = {f"vco_{name}": from_vco(loop, f, l) for name, l in vco_l(vco, f).items()}
    out["reference"] = from_reference(loop, f, reference_l(f))
    if pump is not None:
        out["pump"] = from_pump(loop, f, check_psd("pump", f, pump))
    for name, s_t in (timing or {}).items():
        out[name] = from_timing(loop, f, check_psd(name, f, s_t))
    for name, s_v in resistor_vtune(loop, f, temp_c).items():
        out[name] = from_vtune(loop, f, s_v)
    for name, s_t in (output or {}).items():
        out[name] = from_output_timing(f, check_psd(name, f, s_t), f_out)
    for name, l in out.items():
        check_psd(name, f, l)
    return out


def shares(f, sources, f_out):
    """rj (s) of each source alone and of all together."""
    if not sources:
        raise NoiseError("no noise sources")
    each = {name: rj(f, l, f_out) for name, l in sources.items()}
    return each, rj(f, sum(sources.values()), f_out)


# ------------------------------------------------------------------------------------------------------------------
# Plot
# ------------------------------------------------------------------------------------------------------------------
def plot(path, f, modes, title):
    """L at the outputs by source for the first mode, and each mode's total."""
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.4))
    first = next(iter(modes))
    for k, (name, l) in enumerate(sorted(modes[first].items())):
        ax.semilogx(f, db(np.maximum(l, 1e-30)), lw=0.9, color=f"C{k % 10}",
                    ls="-" if k < 10 else "--", label=name)
    for mode, ls in zip(modes, ("-", "--")):
        ax.semilogx(f, db(sum(modes[mode].values())), color="k", ls=ls, lw=1.6, label=f"total, {mode}")
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-200, -80)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L at the quadrature outputs (dBc/Hz)")
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=6, ncol=2, title=f"sources in {first} mode", title_fontsize=7)
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
