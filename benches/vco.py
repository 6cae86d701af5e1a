# ======================================================================================================================
# vco.py  VCO bench: band edges, overlap, reach and start-up
# ======================================================================================================================
import argparse
import json
import math
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402

CELLS = ["vco", "coil", "cmlbuf", "lf"]
MODES = ((1, "filter"), (0, "fallback"))

# ====================================================================================================================
# Run settings
# ====================================================================================================================
Q_COUNT_HZ     = 15.2e6     # one count of band search, N fref / W at N = 31, W = 256
TSTEP          = 4.5e-12    # 52 steps a cycle at 4.27 GHz

# Filter mode runs longer because its envelope and tail ring for about 15 ns at ff.
T_SETTLE       = {1: 18e-9, 0: 4e-9}
T_SETTLE_LONG  = 30e-9
T_HALF         = 2e-9
SETTLE_HZ      = 1e6
SETTLE_AMP_PCT = 2.0

# The varactors' rectified current lifts VTUNE up to about 11 mV above VCP within a short run. Each frequency
# is referred back to its target VTUNE along the band's slope, and a larger slip means VTUNE never settled.
VTUNE_SLIP_MAX = 20e-3
COMPANION_V    = 0.1

# start from rest
T_REST         = 40e-9
T_ENV          = 10e-9
SQUEG_PCT      = 5.0
REST_AGREE_HZ  = 2e6

C_LOAD         = "15f"
KICK_A         = "8m"       # 40 ps of it puts about 0.38 V across the tank
IREF_A         = 100e-6

# f(VMID) at 105 C less f(VMID) at -40 C, bands 0..7, tt process at 1.2 V (doc/runs/vco_drift_tt.md)
DRIFT_HZ = {
    "filter":   (7.65e6, 8.21e6, 8.81e6, 9.27e6, 9.79e6, 10.14e6, 10.52e6, 10.82e6),
    "fallback": (6.43e6, 6.00e6, 5.47e6, 4.70e6, 4.01e6, 3.13e6, 2.36e6, 1.47e6),
}

WAVE = ["v(outp)", "v(outn)", "v(vtune)", "v(xvco.tailn)", "v(oap)", "v(oan)", "i(vddv)", "i(vddb)"]


# ====================================================================================================================
# Decks
# ====================================================================================================================
def tank_circuit():
    return f"""* vco, coil, loop filter and two cmlbuf loads
Xvco outp outn ctap vtune iref b0 b1 b2 ten vddv 0 vco
Xcoil outp outn ctap coil
Xlf vcp vtune 0 lf
Xba outp outn oap oan vbn vddb 0 cmlbuf
Xbb outp outn obp obn vbn vddb 0 cmlbuf
* next stage's clock pair
Cla1 oap 0 {C_LOAD}
Cla2 oan 0 {C_LOAD}
Clb1 obp 0 {C_LOAD}
Clb2 obn 0 {C_LOAD}
"""


def bench_sources(band, tail_en, vcp, vdd, start="preset"):
    """Supplies, IREF, VBN, codes, VCP and the start-up kick. vcp is volts or a source value string."""
    bits = [(band >> i) & 1 for i in range(3)]
    vcp_value = f"dc {vcp}" if isinstance(vcp, (int, float)) else vcp
    text = f"""* supplies: the vco's own source reads its current alone
Vddv vddv 0 dc {vdd}
Vddb vddb 0 dc {vdd}
Vddi vddi 0 dc {vdd}
Iref vddi iref dc {IREF_A}
* VBN: unit-tail replica at 100 uA
Ivbn vddi vbn dc 100u
XMvbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
* pump output held, VTUNE behind R3-C3
Vvcp vcp 0 {vcp_value}
Vb0 b0 0 dc {bits[0] * vdd}
Vb1 b1 0 dc {bits[1] * vdd}
Vb2 b2 0 dc {bits[2] * vdd}
Vten ten 0 dc {tail_en * vdd}
"""
    if start == "preset":
        text += ("* differential charge kick at t = 0, so the run starts near its final envelope\n"
                 f"Ipre outn outp pulse(0 {KICK_A} 0 10p 10p 30p 1)\n")
    elif start == "rest":
        text += ("* 1 fC into OUTP, the only asymmetry of a start from rest\n"
                 "Ikick 0 outp pulse(0 20u 0.1n 10p 10p 50p 1)\n")
    elif start is not None:
        raise ValueError(f"start must be preset, rest or None, not {start!r}")
    return text


def tran_deck(band, tail_en, vcp, vdd, tstop, start, tsave=0.0, title=None, tstep=TSTEP):
    # KLU gives the same waveforms as the default solver here in about 20 % less time
    body = bench_sources(band, tail_en, vcp, vdd, start) + tank_circuit() + f"""
.options method=trap klu
.tran {tstep} {tstop} {tsave} {tstep}
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt {" ".join(WAVE)}
.endc
"""
    return sr.deck(body, title=title or f"vco bench band {band} tail_en {tail_en} {start}", cells=CELLS)


def set_temperature(text, temp):
    """The deck with its one .temp line set to temp (C)."""
    lines = text.splitlines()
    hits = [i for i, line in enumerate(lines) if re.match(r"^\s*\.temp\b", line, re.I)]
    if len(hits) != 1:
        raise sr.SimError(f"the deck holds {len(hits)} .temp lines, not one")
    lines[hits[0]] = f".temp {temp:g}"
    return "\n".join(lines) + "\n"


def rest_deck(vdd, tail_en):
    body = bench_sources(3, tail_en, vdd / 2, vdd, start=None) + tank_circuit() + f"""
* .ac probes: 1 A into the tail node, 1 A across the tank
Iact 0 xvco.tailn dc 0 ac 0
Iacp 0 outp dc 0 ac 0
Iacn outn 0 dc 0 ac 0
* a lone coil for its own Rp,diff
Vcc2 cc2 0 dc {vdd}
Xcoil2 cp2 cn2 cc2 coil
Iac2p 0 cp2 dc 0 ac 1
Iac2n cn2 0 dc 0 ac 1
.control
op
let itail = {tail_sum()}
let viref = v(iref)
let vtailrest = v(xvco.tailn)
let vthp = @n.xvco.xm1.nsg13_lv_nmos[vth]
let gmp = @n.xvco.xm1.nsg13_lv_nmos[gm]
print viref vtailrest itail vthp gmp
alter iact acmag = 1
ac lin 1 {{fct}} {{fct}}
let ctail = imag(1/v(xvco.tailn))/(2*pi*{{fct}})
print ctail
alter iact acmag = 0
alter iacp acmag = 1
alter iacn acmag = 1
ac lin 1 3.8e9 3.8e9
let gtank = real(1/(v(outp) - v(outn)))
let rpcoil = 1/real(1/(v(cp2) - v(cn2)))
print gtank rpcoil
.endc
"""
    # CT alone at 10 MHz in filter mode; above the 100 kOhm corner of the floating plate in fallback
    return sr.deck(body.replace("{fct}", "10e6" if tail_en else "1e9"),
                   title=f"vco bench rest point tail_en {tail_en}", cells=CELLS)


REST_VALUES = ["itail", "vthp", "gmp", "ctail", "gtank", "rpcoil", "viref", "vtailrest"]


def device_params(name):
    """Instance parameters of a four-terminal sg13_lv_nmos in the vco netlist in use."""
    text = sr.netlist_text(["vco"])
    m = re.search(rf"^\s*{name}\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s+(.*)$", text, re.M | re.I)
    if not m:
        raise sr.SimError(f"device {name} not found in the vco netlist")
    return m.group(1).split("$")[0].strip()


def pair_params():
    return device_params("XM1")


def tail_sum():
    """ngspice expression for the tail current: the drain currents of every NMOS whose drain is TAILN."""
    text = sr.netlist_text(["vco"])
    names = re.findall(r"^\s*(XM\w+)\s+TAILN\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\b", text, re.M | re.I)
    if not names:
        raise sr.SimError("no NMOS with its drain on TAILN in the vco netlist")
    return " + ".join(f"@n.xvco.{n.lower()}.nsg13_lv_nmos[ids]" for n in names)


def varactor_deck(vdd, vtunes, params):
    """One varactor cell as drawn, gate at VDD: C and Q at 3.8 GHz at each VTUNE."""
    runs = "".join(f"alter vsd dc = {v}\nac lin 1 3.8e9 3.8e9\nlet c{i} = imag(-i(vg))/(2*pi*3.8e9)\n"
                   f"let q{i} = imag(-i(vg))/real(-i(vg))\nprint c{i} q{i}\n" for i, v in enumerate(vtunes))
    body = f"""Vg g 0 dc {vdd} ac 1
Vsd sd 0 dc {vtunes[0]}
XV sd g sd 0 sg13_lv_nmos {params}
.control
{runs}.endc
"""
    return sr.deck(body, title="one varactor cell", cells=[])


def gm_deck(samples, params):
    """Both pair devices at each sampled bias point of the cycle: mean gm + gmb of the pair."""
    lines = []
    for i, (vp, vn, vt) in enumerate(samples):
        lines.append(f"Vp{i} p{i} 0 dc {vp:.6f}\nVn{i} n{i} 0 dc {vn:.6f}\nVt{i} t{i} 0 dc {vt:.6f}")
        lines.append(f"XA{i} p{i} n{i} t{i} 0 sg13_lv_nmos {params}")
        lines.append(f"XB{i} n{i} p{i} t{i} 0 sg13_lv_nmos {params}")
    sums = "".join(f"let gsum = gsum + @n.xa{i}.nsg13_lv_nmos[gm] + @n.xa{i}.nsg13_lv_nmos[gmb] + "
                   f"@n.xb{i}.nsg13_lv_nmos[gm] + @n.xb{i}.nsg13_lv_nmos[gmb]\n" for i in range(len(samples)))
    body = "\n".join(lines) + "\n.control\nop\nlet gsum = 0\n" + sums + \
        f"let gavg = gsum/{len(samples)}\nprint gavg\n.endc\n"
    return sr.deck(body, title="vco bench: pair conductances over one cycle", cells=[])


# ====================================================================================================================
# Measurements
# ====================================================================================================================
def span_frequency(tc, t0, t1, min_cycles=4):
    """Cycles over time between the first and last rising crossing in [t0, t1]: (f, first, last)."""
    tc = np.asarray(tc, dtype=float)
    x = tc[(tc >= t0) & (tc <= t1)]
    if len(x) < min_cycles + 1:
        raise sr.SimError(f"{len(x)} rising crossings in {t0 * 1e9:.2f}..{t1 * 1e9:.2f} ns, "
                          f"fewer than {min_cycles + 1}")
    if not np.all(np.isfinite(x)) or np.any(np.diff(x) <= 0):
        raise sr.SimError("crossing times not finite or not increasing")
    return float((len(x) - 1) / (x[-1] - x[0])), float(x[0]), float(x[-1])


def span_mean(t, y, a, b):
    """Mean of y over [a, b] by the trapezoid rule on its linear interpolant."""
    if not (t[0] <= a < b <= t[-1]):
        raise sr.SimError("averaging span lies outside the waveform")
    m = (t > a) & (t < b)
    tt = np.concatenate([[a], t[m], [b]])
    yy = np.concatenate([[np.interp(a, t, y)], y[m], [np.interp(b, t, y)]])
    return float(np.trapezoid(yy, tt) / (b - a))


def point_figures(w, t_end, half=T_HALF):
    """Figures of one run over its last two halves: f and VTUNE over whole cycles, amplitudes, loads."""
    t = np.asarray(w["time"], dtype=float)
    for name in WAVE:
        if name not in w:
            raise sr.SimError(f"waveform has no column {name}")
        if len(w[name]) != len(t) or not np.all(np.isfinite(w[name])):
            raise sr.SimError(f"column {name} is not finite or of the wrong length")
    v = w["v(outp)"] - w["v(outn)"]
    tc = ms.crossings(t, v, 0.0, "rise")
    if len(tc) < 10:
        raise sr.SimError(f"only {len(tc)} rising zero crossings: the VCO did not oscillate")
    if t[-1] < t_end - 1e-15:
        raise sr.SimError(f"waveform ends at {t[-1] * 1e9:.3f} ns, before {t_end * 1e9:.3f} ns")

    f1, _, _ = span_frequency(tc, t_end - 2 * half, t_end - half)
    f2, _, _ = span_frequency(tc, t_end - half, t_end)
    f, a, b = span_frequency(tc, t_end - 2 * half, t_end)
    in1 = (t >= t_end - 2 * half) & (t < t_end - half)
    in2 = (t >= t_end - half) & (t <= t_end)
    window = in1 | in2
    amp1, amp2 = float(np.abs(v[in1]).max()), float(np.abs(v[in2]).max())

    return dict(
        f=f, f_halves=(f1, f2), amp=max(amp1, amp2), amp_halves=(amp1, amp2),
        vtune=span_mean(t, w["v(vtune)"], a, b),
        tail_mean=span_mean(t, w["v(xvco.tailn)"], a, b),
        tail_pp=float(np.ptp(w["v(xvco.tailn)"][window])),
        tank_cm=span_mean(t, (w["v(outp)"] + w["v(outn)"]) / 2, a, b),
        cml_cm=span_mean(t, (w["v(oap)"] + w["v(oan)"]) / 2, a, b),
        cml_swing=float(np.ptp(w["v(oap)"][window]) / 2),
        ivddv=-span_mean(t, w["i(vddv)"], a, b),
        ivddb=-span_mean(t, w["i(vddb)"], a, b),
        steps_per_cycle=float(1 / (f * np.diff(t[window]).mean())))


def unsettled(r, hz=SETTLE_HZ, amp_pct=SETTLE_AMP_PCT):
    """Why the run's two halves disagree, or '' when they agree."""
    f1, f2 = r["f_halves"]
    a1, a2 = r["amp_halves"]
    why = []
    if abs(f2 - f1) > hz:
        why.append(f"f moved {(f2 - f1) / 1e6:+.2f} MHz between halves")
    if abs(a2 - a1) > amp_pct / 100 * max(a1, a2):
        why.append(f"amplitude moved {100 * (a2 - a1) / max(a1, a2):+.1f} %")
    return "; ".join(why)


def envelope_figures(t, v, tstop):
    """Envelope modulation over the last T_ENV and the move of its mean from the T_ENV before, in %."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise sr.SimError("envelope: a waveform of unequal length or not finite")
    up = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    pk_t, pk = [], []
    for a, b in zip(up[:-1], up[1:]):
        pk_t.append(t[b])
        pk.append(np.abs(v[a:b + 1]).max())
    pk_t, pk = np.array(pk_t), np.array(pk)
    last = pk_t > tstop - T_ENV
    prev = (pk_t > tstop - 2 * T_ENV) & ~last
    if last.sum() < 10 or prev.sum() < 10:
        raise sr.SimError("too few cycles in the envelope windows")
    env = pk[last]
    mod_pct = 100 * (env.max() - env.min()) / env.mean()
    drift_pct = 100 * abs(env.mean() - pk[prev].mean()) / env.mean()
    return float(mod_pct), float(drift_pct)


def refer_to_targets(targets, vtunes, freqs, slip_max=VTUNE_SLIP_MAX):
    """f at each target VTUNE from f at the VTUNE each run settled at, along the local slope of the band.

    The slope at a point is that of the parabola through it and its neighbours (the line, for two points)."""
    targets, vt, f = (np.asarray(x, dtype=float) for x in (targets, vtunes, freqs))
    n = len(targets)
    if n < 2 or vt.shape != (n,) or f.shape != (n,):
        raise sr.SimError(f"referral needs two or more points of equal count, not {n}, {vt.shape}, {f.shape}")
    if not (np.all(np.isfinite(vt)) and np.all(np.isfinite(f)) and np.all(np.isfinite(targets))):
        raise sr.SimError("referral: a point is not finite")
    if np.any(np.diff(targets) <= 0) or np.any(np.diff(vt) <= 0):
        raise sr.SimError("referral: VTUNE points must increase")
    slip = vt - targets
    if np.any(np.abs(slip) > slip_max):
        i = int(np.argmax(np.abs(slip)))
        raise sr.SimError(f"VTUNE settled {slip[i] * 1e3:+.1f} mV from its target {targets[i]:.3f} V "
                          f"(more than {slip_max * 1e3:.0f} mV)")
    return np.array([f[i] - local_slope(vt, f, i) * slip[i] for i in range(n)]), slip


def local_slope(v, f, i):
    """df/dV at point i: the parabola through it and its neighbours, or the line through two points."""
    n = len(v)
    lo = min(max(i - 1, 0), max(n - 3, 0))
    idx = slice(lo, min(lo + 3, n))
    coef = np.polyfit(v[idx], f[idx], min(2, len(v[idx]) - 1))
    return float(np.polyval(np.polyder(coef), v[i]))


def band_figures(f, pts, imid, drift_hz=None):
    """Band figures from f[band][point] (Hz) at VTUNE points pts (V), VMID = pts[imid].

    steps[b]    f_VMID(b) - f_VMID(b + 1)
    overlap_pct least over adjacent bands of (top of band b + 1 - bottom of band b) / steps[b] x 100
    spread[b]   Kvco spread of band b over its landing range f_VMID +- (s/2 + q), %
    reach[b]    least of f(top) - f_VMID and f_VMID - f(bottom), less s/2 + q + |drift of band b|, Hz
    """
    f = np.asarray(f, dtype=float)
    pts = np.asarray(pts, dtype=float)
    nb, npt = f.shape
    if nb < 2 or npt != len(pts) or not 0 < imid < npt - 1 or not np.all(np.isfinite(f)):
        raise sr.SimError(f"band table of shape {f.shape} against {len(pts)} points, VMID index {imid}")
    if np.any(np.diff(pts) <= 0):
        raise sr.SimError("VTUNE points not increasing")
    drift = np.zeros(nb) if drift_hz is None else np.abs(np.asarray(drift_hz, dtype=float))
    if drift.shape != (nb,) or not np.all(np.isfinite(drift)):
        raise sr.SimError(f"drift holds {drift.shape} values for {nb} bands")
    fvm = f[:, imid]
    steps = fvm[:-1] - fvm[1:]
    if np.any(steps <= 0):
        raise sr.SimError(f"f(VMID) must fall as the band code rises: {fvm / 1e9} GHz")
    if np.any(np.diff(f, axis=1) <= 0):
        raise sr.SimError("f must rise with VTUNE in every band")

    overlap = [(f[b + 1].max() - f[b].min()) / steps[b] * 100 for b in range(nb - 1)]
    spread, reach = [], []
    for b in range(nb):
        s_b = max(steps[max(b - 1, 0)], steps[min(b, nb - 2)])
        land = s_b / 2 + Q_COUNT_HZ
        slopes = np.diff(f[b]) / np.diff(pts)
        lo = np.interp(fvm[b] - land, f[b], pts)
        hi = np.interp(fvm[b] + land, f[b], pts)
        segs = [i for i in range(npt - 1) if pts[i + 1] > lo and pts[i] < hi]
        spread.append(ms.spread_pct(slopes[segs]))
        reach.append(min(f[b].max() - fvm[b], fvm[b] - f[b].min()) - (land + drift[b]))
    return dict(steps=steps, overlap_pct=min(overlap), spread=spread, reach=reach)


def drift_figures(f_cold, f_hot):
    """Per-band drift f_hot - f_cold (Hz) and the signed worst."""
    cold, hot = np.asarray(f_cold, dtype=float), np.asarray(f_hot, dtype=float)
    if cold.shape != hot.shape or cold.ndim != 1 or len(cold) == 0:
        raise sr.SimError(f"drift needs two equal lists of band frequencies, not {cold.shape}, {hot.shape}")
    if not (np.all(np.isfinite(cold)) and np.all(np.isfinite(hot))):
        raise sr.SimError("drift: a frequency is not finite")
    d = hot - cold
    return d, ms.worst(d)


def plateau_settling(tc, steps, t_end, width, tol):
    """Frequency in back-to-back windows after each step, and when it settled.

    steps: step times; plateau k runs from steps[k] to steps[k + 1] (the last to t_end). A plateau has settled
    from the first window after which every window lies within tol of its last window. Returns a list of
    dicts: windows [(start, f)], f_end, settle_s (from the step)."""
    steps = list(steps)
    if not steps or any(b <= a for a, b in zip(steps, steps[1:] + [t_end])):
        raise sr.SimError("steps must increase and end before t_end")
    out = []
    for k, t0 in enumerate(steps):
        t1 = steps[k + 1] if k + 1 < len(steps) else t_end
        n = int(math.floor((t1 - t0) / width + 1e-9))
        if n < 2:
            raise sr.SimError(f"plateau {k} holds fewer than two windows of {width * 1e9:.1f} ns")
        wins = [(t0 + i * width, span_frequency(tc, t0 + i * width, t0 + (i + 1) * width)[0]) for i in range(n)]
        f_end = wins[-1][1]
        first = n - 1
        while first > 0 and abs(wins[first - 1][1] - f_end) <= tol:
            first -= 1
        out.append(dict(windows=wins, f_end=f_end, settle_s=wins[first][0] - t0))
    return out


def alpha_from(t0, c_tail, g_sum):
    """alpha = 1 - exp(-T0/tau), tau = C_tail / (gm1 + gm2 + gmb1 + gmb2)."""
    if not (t0 > 0 and c_tail > 0 and g_sum > 0):
        raise sr.SimError(f"alpha: T0 {t0}, C_tail {c_tail}, conductance {g_sum} must all be positive")
    return 1 - math.exp(-t0 * g_sum / c_tail)


def cycle_samples(w, f, t_end, n=32):
    """n evenly spaced (outp, outn, tail) samples over the last full cycle."""
    t = w["time"]
    ts = t_end - 2 / f + np.arange(n) / (n * f)
    return [(float(np.interp(x, t, w["v(outp)"])), float(np.interp(x, t, w["v(outn)"])),
             float(np.interp(x, t, w["v(xvco.tailn)"]))) for x in ts]


def plan_points(vtunes, window):
    """VTUNE values to simulate for a request: the request, sorted, plus a companion point 0.1 V towards
    the window's middle when the request holds a single value, so that every point has a slope."""
    vt = sorted({round(float(v), 6) for v in vtunes})
    if not vt:
        raise sr.SimError("no VTUNE asked for")
    lo, hi = window
    if vt[0] < lo - 1e-9 or vt[-1] > hi + 1e-9:
        raise sr.SimError(f"VTUNE {vt} outside the window {lo:.3f}..{hi:.3f} V")
    if len(vt) == 1:
        v = vt[0]
        vt = sorted([v, v - COMPANION_V if v - COMPANION_V >= lo else v + COMPANION_V])
    return vt


# ====================================================================================================================
# Running points
# ====================================================================================================================
class Ledger:
    """Simulated time and ngspice core-seconds of everything this process runs."""

    def __init__(self):
        self.sim_s = 0.0
        self.cpu0 = self._cpu()
        self.wall0 = time.time()

    @staticmethod
    def _cpu():
        r = resource.getrusage(resource.RUSAGE_CHILDREN)
        return r.ru_utime + r.ru_stime

    def core_s(self):
        return self._cpu() - self.cpu0

    def wall_s(self):
        return time.time() - self.wall0


LEDGER = Ledger()


def window(vdd):
    return 0.25, vdd - 0.25


def point_name(band, tail_en, vcp, start):
    return f"b{band}_t{tail_en}_v{int(round(vcp * 1e4)):05d}_{start}"


def run_points(specs, folder, temp=None, extra_jobs=()):
    """Run (band, tail_en, vcp, start) points; a preset point whose halves disagree runs once more with
    T_SETTLE_LONG. Returns ({spec: figures}, {spec: waveforms}, results of extra_jobs, number of reruns)."""
    vdd = sr.corner()["vdd"]
    folder = Path(folder)

    def job(spec, settle):
        band, te, vcp, start = spec
        tstop = T_REST if start == "rest" else settle + 2 * T_HALF
        # keep the envelope windows, or the measured window and one cycle before it
        tsave = max(0.0, tstop - (2 * T_ENV if start == "rest" else 2 * T_HALF + 1 / 3.4e9))
        text = tran_deck(band, te, vcp, vdd, tstop, start, tsave)
        if temp is not None:
            text = set_temperature(text, temp)
        name = point_name(band, te, vcp, start) + ("" if settle == T_SETTLE[te] else "_long")
        return (text, folder / name, "run", ()), tstop

    first = [(s, T_SETTLE[s[1]]) for s in specs]
    first.sort(key=lambda x: -(T_REST if x[0][3] == "rest" else x[1]))
    built = [job(s, st) for s, st in first]
    extra = list(extra_jobs)
    if temp is not None:
        extra = [(set_temperature(j[0], temp),) + tuple(j[1:]) for j in extra]
    results = sr.run_many([b[0] for b in built] + extra)
    LEDGER.sim_s += sum(b[1] for b in built)

    figs, waves = {}, {}
    again = []
    for (spec, _), (jb, tstop) in zip(first, built):
        w = sr.read_wrdata(jb[1] / "wave.txt", WAVE)
        r = point_figures(w, tstop)
        figs[spec], waves[spec] = r, (w, tstop)
        if spec[3] == "preset" and unsettled(r):
            again.append(spec)

    if again:
        built2 = [job(s, T_SETTLE_LONG) for s in again]
        sr.run_many([b[0] for b in built2])
        LEDGER.sim_s += sum(b[1] for b in built2)
        for spec, (jb, tstop) in zip(again, built2):
            w = sr.read_wrdata(jb[1] / "wave.txt", WAVE)
            r = point_figures(w, tstop)
            why = unsettled(r)
            if why:
                band, te, vcp, _ = spec
                raise sr.SimError(f"band {band} tail_en {te} VCP {vcp:.3f} V not settled after "
                                  f"{T_SETTLE_LONG * 1e9:.0f} ns: {why}")
            figs[spec], waves[spec] = r, (w, tstop)
    return figs, waves, results[len(built):], len(again)


def refer_band(figs, band, tail_en, vts):
    """Referred frequencies and VTUNE slips of one band's preset points at vts."""
    pts = [(band, tail_en, v, "preset") for v in vts]
    return refer_to_targets(vts, [figs[p]["vtune"] for p in pts], [figs[p]["f"] for p in pts])


def measure_fv(band, tail_en, vtunes, folder, temp=None):
    """Frequencies (Hz) of `band` at the VTUNE values, this corner, the bench's circuit and method."""
    vdd = sr.corner()["vdd"]
    vts = plan_points(vtunes, window(vdd))
    figs, _, _, _ = run_points([(band, tail_en, v, "preset") for v in vts], folder, temp=temp)
    f, _ = refer_band(figs, band, tail_en, vts)
    table = dict(zip(vts, f))
    return [float(table[round(float(v), 6)]) for v in vtunes]


# ====================================================================================================================
# Bench
# ====================================================================================================================
def tuning_table(figs, vts):
    """f[mode][band][point] referred to vts, and the largest VTUNE slip (V)."""
    table, slip_max = {}, 0.0
    for te, mode in MODES:
        rows = []
        for band in range(8):
            f, slip = refer_band(figs, band, te, vts)
            rows.append(f)
            slip_max = max(slip_max, float(np.abs(slip).max()))
        table[mode] = np.array(rows)
    return table, slip_max


def table_markdown(c, vts, table, bands, amps):
    spread = len(vts) >= 7
    md = [f"corner {c['point']} (vdd {c['vdd']:g} V, {c['temp']:g} C), VMID = {c['vdd'] / 2:.3f} V, "
          f"VTUNE behind the loop filter's R3-C3; f referred to the VTUNE points (V) "
          + ", ".join(f"{p:.3f}" for p in vts), ""]
    for te, mode in MODES:
        f = table[mode]
        md += [f"### {mode} mode (TAIL_EN = {te})", "",
               "| band | " + " | ".join(f"f@{p:.3f} GHz" for p in vts) +
               " | Kvco segments MHz/V |" + (" spread % |" if spread else "") + " reach margin MHz | amp max V |",
               "|---|" + "---|" * (len(vts) + 3 + spread)]
        for b in range(8):
            k = np.diff(f[b]) / np.diff(vts) / 1e6
            md.append(f"| {b} | " + " | ".join(f"{x / 1e9:.4f}" for x in f[b]) + " | " +
                      " ".join(f"{x:.0f}" for x in k) + " | " +
                      (f"{bands[mode]['spread'][b]:.1f} | " if spread else "") +
                      f"{bands[mode]['reach'][b] / 1e6:.0f} | {amps[mode][b]:.3f} |")
        md.append("")
    return "\n".join(md)


def bench(args):
    c = sr.corner()
    vdd = c["vdd"]
    lo, hi = window(vdd)
    vts = [lo, vdd / 2, hi]
    base = sr.run_dir("vco")

    # ---- one short run from a preset amplitude per point, from rest at the limiting points
    points = [(b, te, v, "preset") for te, _ in MODES for b in range(8) for v in vts]
    starts = [(0, te, hi, "rest") for te, _ in MODES] + [(7, te, lo, "rest") for te, _ in MODES]
    rest_jobs = [(rest_deck(vdd, te), base / f"rest_t{te}", "run", REST_VALUES) for te, _ in MODES]
    figs, waves, rest_out, reruns = run_points(points + starts, base, extra_jobs=rest_jobs)
    rest = {te: r for (te, _), r in zip(MODES, rest_out)}

    # ---- alpha from the cycle's conductances, band 3 at VMID
    params = pair_params()
    mid = {te: (3, te, vdd / 2, "preset") for te, _ in MODES}
    gm_jobs = []
    for te, _ in MODES:
        w, t_end = waves[mid[te]]
        samples = cycle_samples(w, figs[mid[te]]["f"], t_end)
        gm_jobs.append((gm_deck(samples, params), base / f"gm_t{te}", "run", ["gavg"]))
    gm = {te: r["gavg"] for (te, _), r in zip(MODES, sr.run_many(gm_jobs))}

    table, slip_max = tuning_table(figs, vts)
    figures, fails, bands, amps = {}, [], {}, {}
    for te, mode in MODES:
        f = table[mode]
        bf = band_figures(f, vts, 1, DRIFT_HZ[mode])
        bands[mode] = bf
        own = [figs[p] for p in points if p[1] == te]
        amps[mode] = [max(figs[(b, te, v, "preset")]["amp"] for v in vts) for b in range(8)]
        figures[f"fmin_{mode}_ghz"] = f[7].min() / 1e9
        figures[f"fmax_{mode}_ghz"] = f[0].max() / 1e9
        figures[f"overlap_{mode}_pct"] = bf["overlap_pct"]
        figures[f"reach_margin_{mode}_mhz"] = min(bf["reach"]) / 1e6
        figures[f"alpha_{mode}"] = alpha_from(1 / figs[mid[te]]["f"], rest[te]["ctail"], gm[te])
        figures[f"amp_{mode}_v"] = max(r["amp"] for r in own)
        figures[f"amp_min_{mode}_v"] = min(r["amp"] for r in own)

        # start from rest: squegging and agreement with the preset runs
        mods, drifts, agree = [], [], []
        for spec in [s for s in starts if s[1] == te]:
            band, _, v, _ = spec
            w, tstop = waves[spec]
            mod, drift = envelope_figures(w["time"], w["v(outp)"] - w["v(outn)"], tstop)
            mods.append(mod)
            drifts.append(drift)
            if mod > SQUEG_PCT:
                fails.append(f"squegging: {mode} band {band} VTUNE {v:.3f} V from rest: envelope modulated "
                             f"by {mod:.1f} % over the last {T_ENV * 1e9:.0f} ns")
            if drift > SQUEG_PCT:
                fails.append(f"envelope not settled: {mode} band {band} VTUNE {v:.3f} V from rest: mean "
                             f"moved {drift:.1f} % between the last two {T_ENV * 1e9:.0f} ns windows")
            i = vts.index(v)
            slip = figs[spec]["vtune"] - v
            if abs(slip) > VTUNE_SLIP_MAX:
                fails.append(f"{mode} band {band} from rest: VTUNE settled {slip * 1e3:+.1f} mV from {v:.3f} V")
            f_rest = figs[spec]["f"] - local_slope(np.array(vts), table[mode][band], i) * slip
            agree.append(f_rest - table[mode][band][i])
        figures[f"squeg_{mode}_pct"] = max(mods)
        figures[f"env_drift_{mode}_pct"] = max(drifts)
        figures[f"rest_agree_{mode}_mhz"] = ms.worst(agree) / 1e6
        if abs(ms.worst(agree)) > REST_AGREE_HZ:
            fails.append(f"{mode}: from rest and from a preset amplitude differ by "
                         f"{ms.worst(agree) / 1e6:+.2f} MHz at the same point")

    # ---- rest point and band 3 figures
    r3 = figs[mid[1]]
    rp_other = 1 / (rest[1]["gtank"] + rest[1]["gmp"] / 2)
    figures.update({
        "vth_pair_v": rest[1]["vthp"],
        "rp_diff_ohm": rp_other,
        "rp_coil_ohm": rest[1]["rpcoil"],
        "gmrp_coil_ratio": rest[1]["gmp"] * rest[1]["rpcoil"] / 2,
        "gmrp_tank_ratio": rest[1]["gmp"] * rp_other / 2,
        "tail_ripple_ratio": r3["tail_pp"] / figs[mid[0]]["tail_pp"],
        "itail_ma": rest[1]["itail"] * 1e3,
        "ctail_filter_pf": rest[1]["ctail"] * 1e12,
        "ctail_fallback_pf": rest[0]["ctail"] * 1e12,
        "power_vco_mw": vdd * (r3["ivddv"] + IREF_A) * 1e3,
        "power_cmlbuf_mw": vdd * r3["ivddb"] / 2 * 1e3,
        "viref_v": rest[1]["viref"],
        "vtail_rest_v": rest[1]["vtailrest"],
        "tank_cm_v": r3["tank_cm"],
        "cml_cm_v": r3["cml_cm"],
        "cml_swing_v": r3["cml_swing"],
        "steps_per_cycle_min": min(r["steps_per_cycle"] for r in figs.values()),
        "vtune_slip_max_mv": slip_max * 1e3,
        "preset_reruns": reruns,
        "bench_sim_ns": LEDGER.sim_s * 1e9,
        "bench_core_s": LEDGER.core_s(),
    })
    if figures["steps_per_cycle_min"] < 50:
        fails.append(f"only {figures['steps_per_cycle_min']:.0f} time steps a cycle")

    for k, v in figures.items():
        if not np.isfinite(v):
            fails.append(f"figure {k} is not a number")
        print(f"{k} = {v:.6g}")

    text = table_markdown(c, vts, table, bands, amps)
    (base / "table.md").write_text(text)
    if args.table:
        Path(args.table).write_text(text)
    print(f"per-band table written to {base / 'table.md'}; wall {LEDGER.wall_s():.0f} s", file=sys.stderr)
    return fails


# ====================================================================================================================
# Sweep, drift, varactor model and staircase runs
# ====================================================================================================================
def sweep(args):
    c = sr.corner()
    vdd = c["vdd"]
    lo, hi = window(vdd)
    vts = [lo + (hi - lo) * i / 6 for i in range(7)]
    base = sr.run_dir("vco_sweep")
    points = [(b, te, v, "preset") for te, _ in MODES for b in range(8) for v in vts]
    figs, _, _, reruns = run_points(points, base)
    table, slip_max = tuning_table(figs, vts)

    fails, bands, amps = [], {}, {}
    for te, mode in MODES:
        f = table[mode]
        bf = band_figures(f, vts, 3, DRIFT_HZ[mode])
        bands[mode] = bf
        amps[mode] = [max(figs[(b, te, v, "preset")]["amp"] for v in vts) for b in range(8)]
        print(f"fmin_{mode}_ghz = {f[7].min() / 1e9:.6g}")
        print(f"fmax_{mode}_ghz = {f[0].max() / 1e9:.6g}")
        print(f"overlap_{mode}_pct = {bf['overlap_pct']:.6g}")
        print(f"kvco_spread_{mode}_pct = {max(bf['spread']):.6g}")
        print(f"reach_margin_{mode}_mhz = {min(bf['reach']) / 1e6:.6g}")
    print(f"vtune_slip_max_mv = {slip_max * 1e3:.6g}")
    print(f"preset_reruns = {reruns}")
    print(f"sweep_sim_ns = {LEDGER.sim_s * 1e9:.6g}")
    print(f"sweep_core_s = {LEDGER.core_s():.6g}")

    text = table_markdown(c, vts, table, bands, amps)
    (base / "table.md").write_text(text)
    if args.table:
        Path(args.table).write_text(text)
    data = {mode: (table[mode]).tolist() for _, mode in MODES}
    (base / "table.json").write_text(json.dumps(dict(vtune_v=vts, f_hz=data), indent=1))
    if args.plot:
        plot_tuning(args.plot, c, vts, table)
    print(f"tables written to {base}; wall {LEDGER.wall_s():.0f} s", file=sys.stderr)
    return fails


def plot_tuning(path, c, vts, table):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, ax = plt.subplots(figsize=(6.4, 4.2))
    for te, mode in MODES:
        for b in range(8):
            ax.plot(vts, table[mode][b] / 1e9, "-" if te else "--", marker="o", ms=3, color=f"C{b}",
                    label=f"band {b}" if te else None)
    ax.axvline(c["vdd"] / 2, color="grey", lw=0.8)
    for fc in (3.75, 3.875):
        ax.axhline(fc, color="k", lw=0.6, ls=":")
    ax.set_xlabel("VTUNE (V)")
    ax.set_ylabel("f (GHz)")
    ax.set_title(f"VCO tuning at {c['point']}, VTUNE behind R3-C3 (schematic)\n"
                 "solid: tail filter in, dashed: fallback", fontsize=9)
    ax.legend(fontsize=7, ncol=2)
    ax.grid(alpha=0.3)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)


def drift(args):
    c = sr.corner()
    if sr.under_signoff() or c["point"] != "tt":
        raise sr.SimError("the drift run is a stand-alone run at CORNER=tt")
    vdd = c["vdd"]
    vts = plan_points([vdd / 2], window(vdd))
    base = sr.run_dir("vco_drift")
    temps = (-40, 105)
    f = {}
    for temp in temps:
        points = [(b, te, v, "preset") for te, _ in MODES for b in range(8) for v in vts]
        figs, _, _, _ = run_points(points, base / f"t{temp}", temp=temp)
        for te, mode in MODES:
            i = vts.index(round(vdd / 2, 6))
            f[(temp, mode)] = [refer_band(figs, b, te, vts)[0][i] for b in range(8)]
    for _, mode in MODES:
        d, worst = drift_figures(f[(temps[0], mode)], f[(temps[1], mode)])
        for b in range(8):
            print(f"drift_{mode}_band{b}_mhz = {d[b] / 1e6:.6g}   "
                  f"(f at -40 C {f[(temps[0], mode)][b] / 1e9:.5f} GHz, at 105 C {f[(temps[1], mode)][b] / 1e9:.5f} GHz)")
        print(f"drift_{mode}_worst_mhz = {worst / 1e6:.6g}")
    print(f"drift_sim_ns = {LEDGER.sim_s * 1e9:.6g}")
    print(f"drift_core_s = {LEDGER.core_s():.6g}")
    return []


def varactor_check(args):
    """One preset point with the varactors as drawn (rfmode=1) and with rfmode=0."""
    c = sr.corner()
    vdd = c["vdd"]
    base = sr.run_dir("vco_varactor")
    tstop = T_SETTLE[1] + 2 * T_HALF
    out = {}
    for rf in (1, 0):
        text = tran_deck(3, 1, vdd / 2, vdd, tstop, "preset")
        rtext = rest_deck(vdd, 1)
        if rf == 0:
            text, n = re.subn(r"^(X\S+\s.*\brfmode=)1\b", r"\g<1>0", text, flags=re.M | re.I)
            rtext, n_rest = re.subn(r"^(X\S+\s.*\brfmode=)1\b", r"\g<1>0", rtext, flags=re.M | re.I)
            if n != 62 or n_rest != 62:
                raise sr.SimError(f"{n} and {n_rest} rfmode=1 instances in the decks, not the vco's 62")
        cpu0 = Ledger._cpu()
        sr.run(text, base / f"rf{rf}")
        cpu = Ledger._cpu() - cpu0
        rest = sr.run(rtext, base / f"rest_rf{rf}", expect=REST_VALUES)
        r = point_figures(sr.read_wrdata(base / f"rf{rf}" / "wave.txt", WAVE), tstop)
        params = device_params("XVAp0").replace("rfmode=1", f"rfmode={rf}")
        vts = list(window(vdd)) + [vdd / 2]
        names = [x for i in range(3) for x in (f"c{i}", f"q{i}")]
        cell = sr.run(varactor_deck(vdd, vts, params), base / f"cell_rf{rf}", expect=names)
        out[rf] = (r, cpu, rest)
        for i, v in enumerate(vts):
            print(f"rfmode{rf}_cell_c_ff_at_{v:.3f}v = {cell[f'c{i}'] * 1e15:.6g}")
            print(f"rfmode{rf}_cell_q_at_{v:.3f}v = {cell[f'q{i}']:.6g}")
        print(f"rfmode{rf}_f_ghz = {r['f'] / 1e9:.6g}")
        print(f"rfmode{rf}_amp_v = {r['amp']:.6g}")
        print(f"rfmode{rf}_vtune_v = {r['vtune']:.6g}")
        print(f"rfmode{rf}_rp_diff_ohm = {1 / (rest['gtank'] + rest['gmp'] / 2):.6g}")
        print(f"rfmode{rf}_core_s = {cpu:.6g}")
        print(f"rfmode{rf}_sim_ns = {tstop * 1e9:.6g}")
    return []


def timestep_check(args):
    """Band 3 at VMID, both modes, at the bench's step and at half of it: trap's frequency error."""
    vdd = sr.corner()["vdd"]
    base = sr.run_dir("vco_timestep")
    jobs = []
    for te, _ in MODES:
        tstop = T_SETTLE[te] + 2 * T_HALF
        for k, h in ((1, TSTEP), (2, TSTEP / 2)):
            jobs.append(((tran_deck(3, te, vdd / 2, vdd, tstop, "preset", tstep=h), base / f"t{te}_h{k}", "run", ()),
                         te, h, tstop))
    sr.run_many([j[0] for j in jobs])
    for job, te, h, tstop in jobs:
        r = point_figures(sr.read_wrdata(job[1] / "wave.txt", WAVE), tstop)
        print(f"{dict(MODES)[te]}_step_{h * 1e12:.2f}ps_f_ghz = {r['f'] / 1e9:.6g}")
        print(f"{dict(MODES)[te]}_step_{h * 1e12:.2f}ps_vtune_v = {r['vtune']:.6g}")
    return []


def staircase_check(args):
    """Band 3, filter mode: VCP stepped VMID -> low edge -> high edge in one run, against preset and rest runs."""
    c = sr.corner()
    vdd = c["vdd"]
    lo, hi = window(vdd)
    vts = [lo, vdd / 2, hi]
    names = ("low", "vmid", "high")
    base = sr.run_dir("vco_staircase")
    t1, t2, t_end = 20e-9, 20e-9 + args.plateau, 20e-9 + 2 * args.plateau
    vcp = (f"pwl(0 {vdd / 2} {t1} {vdd / 2} {t1 + 100e-12} {lo} {t2} {lo} {t2 + 100e-12} {hi} "
           f"{t_end} {hi})")
    stair = (tran_deck(3, 1, vcp, vdd, t_end, "preset", title="vco staircase"), base / "staircase", "run", ())
    rest_ns = args.rest_ns * 1e-9
    rests = [(tran_deck(3, 1, v, vdd, rest_ns, "rest", title="vco from rest, long"),
              base / f"rest_long_{int(round(v * 1e4)):05d}", "run", ()) for v in vts]
    figs, _, _, _ = run_points([(3, 1, v, "preset") for v in vts], base, extra_jobs=[stair] + rests)
    LEDGER.sim_s += t_end + 3 * rest_ns
    f_pre, _ = refer_band(figs, 3, 1, vts)

    w = sr.read_wrdata(base / "staircase" / "wave.txt", WAVE)
    tc = ms.crossings(w["time"], w["v(outp)"] - w["v(outn)"], 0.0, "rise")
    width = args.window * 1e-9
    plates = plateau_settling(tc, [0.0, t1, t2], t_end, width, args.tol * 1e6)
    for name, p in zip(("vmid", "low", "high"), plates):
        last = p["windows"][-1][0]
        print(f"stair_{name}_f_end_ghz = {p['f_end'] / 1e9:.6g}")
        print(f"stair_{name}_vtune_end_v = {span_mean(w['time'], w['v(vtune)'], last, last + width):.6g}")
        print(f"stair_{name}_settle_ns = {p['settle_s'] * 1e9:.6g}")
        for t0, f in p["windows"]:
            vt = span_mean(w["time"], w["v(vtune)"], t0, t0 + width)
            print(f"  {name} window {t0 * 1e9:7.1f} ns  f {f / 1e9:.6f} GHz  VTUNE {vt:.4f} V", file=sys.stderr)
    for i, name in enumerate(names):
        r = point_figures(sr.read_wrdata(rests[i][1] / "wave.txt", WAVE), rest_ns)
        print(f"preset_{name}_f_ghz = {f_pre[i] / 1e9:.6g}")
        print(f"rest_{name}_f_ghz = {r['f'] / 1e9:.6g}")
        print(f"rest_{name}_vtune_v = {r['vtune']:.6g}")
    print(f"check_sim_ns = {LEDGER.sim_s * 1e9:.6g}")
    print(f"check_core_s = {LEDGER.core_s():.6g}")
    return []


# ====================================================================================================================
# Amplitude calibration
# ====================================================================================================================
AMPCAL_CELLS = CELLS + ["ampcal"]
CODE_BITS      = 3
CODE_START     = 4          # the code the logic holds through band search
T_TRIAL        = 50e-9      # one trial from a preset amplitude at its code
T_STEADY       = 10e-9      # AMP_HI may not cross VDD/2 over a trial's last 10 ns
T_REF          = 8e-9
SETTLE_PCT     = 1.0
AC_BAND_HZ     = (3.3e9, 4.3e9)
AMPCAL_WAVE    = WAVE + ["v(amp_hi)", "i(vdda)", "v(xamp.pk)", "v(xamp.ref)"]
WINDOW_VTH     = (0.8, 1.0)


def code_levels(code, vdd):
    if not (isinstance(code, int) and 0 <= code < 2 ** CODE_BITS):
        raise sr.SimError(f"code {code!r} is not a {CODE_BITS}-bit code")
    return [((code >> i) & 1) * vdd for i in range(CODE_BITS)]


def ampcal_circuit(code_sources, pins=("outp", "outn")):
    """The bench's tank with ampcal between the IREF source and the vco's IREF pin."""
    tank = tank_circuit()
    old = "Xvco outp outn ctap vtune iref b0 b1 b2 ten vddv 0 vco"
    if old not in tank:
        raise sr.SimError("the vco instance of tank_circuit has changed")
    tank = tank.replace(old, "Xvco outp outn ctap vtune irefv b0 b1 b2 ten vddv 0 vco")
    return tank + f"""* ampcal on its own supply; IREF_OUT through a 0 V source
Vdda vdda 0 dc {{vdd}}
Xamp {pins[0]} {pins[1]} iref irefa a0 a1 a2 amp_hi vdda 0 ampcal
Viout irefa irefv dc 0
{code_sources}
* synchroniser input and 20 um of wire
Xsync amp_hi_b amp_hi vdda 0 sg13g2_inv_1
Cwhi amp_hi 0 4f
Cwhb amp_hi_b 0 1f
"""


def trial_deck(band, tail_en, code, vdd, tstop=T_TRIAL, tstep=TSTEP):
    """One trial: rest point (pair Vth and gm, tank conductance over the band), then a preset start at code."""
    a = code_levels(code, vdd)
    codes = "\n".join(f"Va{i} a{i} 0 dc {a[i]}" for i in range(CODE_BITS))
    body = bench_sources(band, tail_en, vdd / 2, vdd, "preset") + \
        ampcal_circuit(codes).replace("{vdd}", f"{vdd}") + f"""
* .ac probes across the tank
Iacp 0 outp dc 0 ac 0
Iacn outn 0 dc 0 ac 0
.options method=trap klu
.control
set wr_singlescale
set wr_vecnames
op
let vthp = @n.xvco.xm1.nsg13_lv_nmos[vth]
let gmp = @n.xvco.xm1.nsg13_lv_nmos[gm]
let iref_out = i(viout)
let iref_in = {IREF_A}
let idda = -i(vdda)
print vthp gmp iref_out iref_in idda
alter iacp acmag = 1
alter iacn acmag = 1
ac lin 11 {AC_BAND_HZ[0]} {AC_BAND_HZ[1]}
let gtank = real(1/(v(outp) - v(outn)))
wrdata ac.txt gtank
alter iacp acmag = 0
alter iacn acmag = 0
tran {tstep} {tstop} 0 {tstep}
wrdata wave.txt {" ".join(AMPCAL_WAVE)}
.endc
"""
    return sr.deck(body, title=f"vco and ampcal, band {band} tail_en {tail_en} code {code}", cells=AMPCAL_CELLS)


TRIAL_VALUES = ["vthp", "gmp", "iref_out", "iref_in", "idda"]


def flag_level(t, v, vdd, t_end, steady=T_STEADY):
    """AMP_HI at t_end as 0 or 1, and the time of its last crossing of vdd/2 (nan if none).

    The flag must sit within 10 % of a rail at t_end and not cross vdd/2 in its last `steady` seconds."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or len(t) < 3:
        raise sr.SimError("flag: time and level of unequal length or too short")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))) or np.any(np.diff(t) <= 0):
        raise sr.SimError("flag: a value not finite or time not increasing")
    if not (vdd > 0 and t[0] <= t_end - steady and t_end <= t[-1] + 1e-15):
        raise sr.SimError(f"flag: {t_end * 1e9:.3f} ns less {steady * 1e9:.1f} ns lies outside the waveform")
    cross = ms.crossings(t, v, vdd / 2, "both")
    end = float(np.interp(t_end, t, v))
    if 0.1 * vdd < end < 0.9 * vdd:
        raise sr.SimError(f"flag at {end:.3f} V at the end of the trial, between the rails")
    late = [x for x in cross if t_end - steady < x <= t_end]
    if late:
        raise sr.SimError(f"flag crossed vdd/2 {len(late)} time(s) in the trial's last {steady * 1e9:.0f} ns")
    last = [x for x in cross if x <= t_end]
    return int(end > vdd / 2), (float(last[-1]) if last else float("nan"))


def successive_approximation(read, bits=CODE_BITS):
    """The logic's trim search: set each bit from the MSB, keep it where read(code) gives 0.

    Returns the final code (the largest code with AMP_HI = 0, or 0) and the trials [(code, flag)]."""
    code, trials = 0, []
    for k in reversed(range(bits)):
        trial = code | (1 << k)
        flag = read(trial)
        if flag not in (0, 1):
            raise sr.SimError(f"a trial at code {trial} read {flag!r}, not 0 or 1")
        trials.append((trial, flag))
        if flag == 0:
            code = trial
    return code, trials


def startup_ratio(freq, gtank, gm, f):
    """gm x Rp,diff / 2 at f, where Rp,diff = 1 / (gtank + gm / 2) and gtank is the tank's conductance with the
    pair in, read between the .ac points."""
    freq, gtank = np.asarray(freq, dtype=float), np.asarray(gtank, dtype=float)
    if freq.ndim != 1 or freq.shape != gtank.shape or len(freq) < 2 or np.any(np.diff(freq) <= 0):
        raise sr.SimError("start-up ratio: the .ac table is not an increasing list of points")
    if not (np.all(np.isfinite(gtank)) and math.isfinite(gm) and gm > 0):
        raise sr.SimError("start-up ratio: a conductance is not finite or gm is not positive")
    if not (freq[0] <= f <= freq[-1]):
        raise sr.SimError(f"start-up ratio: {f / 1e9:.3f} GHz outside the .ac points")
    loss = float(np.interp(f, freq, gtank)) + gm / 2
    if loss <= 0:
        raise sr.SimError("start-up ratio: the tank's loss conductance is not positive")
    return gm / (2 * loss)


def envelope_peaks(t, v):
    """Peak of |v| in every cycle between rising zero crossings: (time of the cycle's end, peak)."""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.ndim != 1 or t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise sr.SimError("envelope: a waveform of unequal length or not finite")
    up = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    if len(up) < 3:
        raise sr.SimError("envelope: fewer than two whole cycles")
    return (np.array([t[b] for b in up[1:]]),
            np.array([np.abs(v[a:b + 1]).max() for a, b in zip(up[:-1], up[1:])]))


def settle_time(pk_t, pk, t_step, t_end, tol_pct=SETTLE_PCT, final_s=5e-9):
    """Time from t_step after which the envelope stays within tol_pct of its mean over the last final_s. That mean
    may move by no more than a quarter of tol_pct from the final_s before it."""
    pk_t, pk = np.asarray(pk_t, dtype=float), np.asarray(pk, dtype=float)
    seg = (pk_t > t_step) & (pk_t <= t_end)
    if seg.sum() < 10 or (pk_t[seg] > t_end - final_s).sum() < 5:
        raise sr.SimError("settle: too few cycles after the step")
    if not np.all(np.isfinite(pk[seg])):
        raise sr.SimError("settle: an envelope value is not finite")
    x, y = pk_t[seg], pk[seg]
    final = y[x > t_end - final_s].mean()
    before = y[(x > t_end - 2 * final_s) & (x <= t_end - final_s)]
    if len(before) == 0 or abs(final - before.mean()) > tol_pct / 400 * final:
        raise sr.SimError("settle: the envelope is still moving at the end of the dwell")
    out = np.abs(y - final) > tol_pct / 100 * final
    if not out.any():
        return 0.0, float(final)
    return float(x[np.where(out)[0][-1]] - t_step), float(final)


def run_trial(band, tail_en, code, folder):
    """One trial's deck, run: rest values, the tank's .ac table, and the waveform's figures and flag."""
    vdd = sr.corner()["vdd"]
    rest = sr.run(trial_deck(band, tail_en, code, vdd), folder, expect=TRIAL_VALUES)
    LEDGER.sim_s += T_TRIAL
    w = sr.read_wrdata(Path(folder) / "wave.txt", AMPCAL_WAVE)
    ac = sr.read_wrdata(Path(folder) / "ac.txt", ["gtank"])
    r = point_figures(w, T_TRIAL)
    why = unsettled(r)
    if why:
        raise sr.SimError(f"band {band} tail_en {tail_en} code {code}: envelope not settled in the trial: {why}")
    flag, last = flag_level(w["time"], w["v(amp_hi)"], vdd, T_TRIAL)
    t = np.asarray(w["time"])
    late = t > T_TRIAL - 2 * T_HALF
    r.update(rest, flag=flag, flag_last_s=last,
             ratio=startup_ratio(ac["time"], ac["gtank"], rest["gmp"], r["f"]),
             idda_run=-float(np.mean(w["i(vdda)"][late])))
    return r


def ampcal_case(band, tail_en, base):
    """The logic's three trials at one band and mode, then the final code's run."""
    done = {}

    def read(code):
        if code not in done:
            done[code] = run_trial(band, tail_en, code, base / f"b{band}_t{tail_en}_c{code}")
        return done[code]["flag"]

    code, trials = successive_approximation(read)
    if code not in done:
        done[code] = run_trial(band, tail_en, code, base / f"b{band}_t{tail_en}_c{code}")
    return code, trials, done


def ampcal(args):
    global IREF_A
    c = sr.corner()
    if sr.under_signoff() and "ampcal" not in sr.netlist_text(["ampcal"]).lower():
        raise sr.SimError("the run's netlist holds no ampcal")
    IREF_A = args.iref_ua * 1e-6
    base = sr.run_dir("vco_ampcal")
    cases = [(b, te) for te, mode in MODES if mode in args.modes for b in args.bands]
    if not cases:
        raise sr.SimError("no band and mode asked for")
    from concurrent.futures import ThreadPoolExecutor
    def one(bt):
        try:
            return ampcal_case(bt[0], bt[1], base)
        except (sr.SimError, ms.MeasureError) as e:
            return e

    with ThreadPoolExecutor(max_workers=sr.workers()) as ex:
        results = list(ex.map(one, cases))

    fails, rows = [], []
    print(f"| corner | IREF_IN (uA) | mode | band | trials (code: AMP_HI) | code | IREF_OUT (uA) | f (GHz) | 2A (V) "
          f"| Vth (V) | 2A / Vth | gm Rp,diff / 2 | AMP_HI | ampcal (mW) |")
    print("|---|---|---|---|---|---|---|---|---|---|---|---|---|---|")
    for (band, te), result in zip(cases, results):
        mode = dict(MODES)[te]
        if isinstance(result, Exception):
            fails.append(f"{mode} band {band}: {result}")
            print(f"| {c['point']} | {args.iref_ua:.0f} | {mode} | {band} | failed | | | | | | | | | |")
            continue
        code, trials, done = result
        r = done[code]
        ratio = r["amp"] / r["vthp"]
        rows.append(ratio)
        print(f"| {c['point']} | {args.iref_ua:.0f} | {mode} | {band} | "
              + ", ".join(f"{k}: {f}" for k, f in trials)
              + f" | {code} | {r['iref_out'] * 1e6:.1f} | {r['f'] / 1e9:.4f} | {r['amp']:.4f} | {r['vthp']:.4f} "
              f"| {ratio:.3f} | {r['ratio']:.2f} | {r['flag']} | {c['vdd'] * r['idda_run'] * 1e3:.3f} |")
        if not WINDOW_VTH[0] <= ratio <= WINDOW_VTH[1]:
            fails.append(f"{mode} band {band}: 2A = {ratio:.3f} Vth at code {code}, outside "
                         f"{WINDOW_VTH[0]}..{WINDOW_VTH[1]}")
        for k, rk in sorted(done.items()):
            print(f"  {mode} band {band} code {k}: 2A {rk['amp']:.4f} V, Vth {rk['vthp']:.4f} V, IREF_OUT "
                  f"{rk['iref_out'] * 1e6:.1f} uA, AMP_HI {rk['flag']} (last edge "
                  f"{rk['flag_last_s'] * 1e9:.1f} ns), ampcal at rest {rk['idda'] * 1e6:.1f} uA", file=sys.stderr)
    if rows:
        print(f"ampcal_ratio_min = {min(rows):.6g}")
        print(f"ampcal_ratio_max = {max(rows):.6g}")
    print(f"ampcal_sim_ns = {LEDGER.sim_s * 1e9:.6g}")
    print(f"ampcal_core_s = {LEDGER.core_s():.6g}")
    return fails


def ampcal_table(args):
    """IREF_OUT and ampcal's supply current at every code into the vco at rest, and the detector's load on the
    tank at 3.8 GHz."""
    global IREF_A
    vdd = sr.corner()["vdd"]
    IREF_A = args.iref_ua * 1e-6
    codes = "\n".join(f"Va{i} a{i} 0 dc 0" for i in range(CODE_BITS))
    steps = ""
    for code in range(2 ** CODE_BITS):
        a = code_levels(code, vdd)
        steps += "".join(f"alter va{i} dc = {a[i]}\n" for i in range(CODE_BITS))
        steps += (f"op\nlet iout{code} = i(viout)\nlet idda{code} = -i(vdda)\nlet virefv{code} = v(irefv)\n"
                  f"let viref{code} = v(iref)\nprint iout{code} idda{code} virefv{code} viref{code}\n")
    body = bench_sources(3, 1, vdd / 2, vdd, None) + ampcal_circuit(codes, ("dp", "dn")).replace("{vdd}", f"{vdd}") + f"""
* tank to detector through 0 V sources; .ac probes across the tank
Vsp outp dp dc 0
Vsn outn dn dc 0
Iacp 0 outp dc 0 ac 0
Iacn outn 0 dc 0 ac 0
.control
{steps}alter va2 dc = {vdd}
alter va0 dc = 0
alter va1 dc = 0
op
alter iacp acmag = 1
alter iacn acmag = 1
ac lin 1 3.8e9 3.8e9
let yp = i(vsp)/v(outp)
let yn = i(vsn)/v(outn)
let cload_p = imag(yp)/(2*pi*3.8e9)
let cload_n = imag(yn)/(2*pi*3.8e9)
let rload_p = 1/real(yp)
let rload_n = 1/real(yn)
print cload_p cload_n rload_p rload_n
.endc
"""
    names = [f"{k}{c}" for c in range(2 ** CODE_BITS) for k in ("iout", "idda", "virefv", "viref")]
    load = ["cload_p", "cload_n", "rload_p", "rload_n"]
    r = sr.run(sr.deck(body, title="ampcal code table and tank load", cells=AMPCAL_CELLS),
               sr.run_dir("vco_ampcal_table"), expect=names + load)
    gains = [r[f"iout{c}"] / IREF_A for c in range(2 ** CODE_BITS)]
    print("| code | IREF_OUT (uA) | IREF_OUT / IREF_IN | step | IREF_OUT node (V) | IREF_IN node (V) | ampcal supply (uA) |")
    print("|---|---|---|---|---|---|---|")
    for c in range(2 ** CODE_BITS):
        step = f"{gains[c] / gains[c - 1]:.3f}" if c else ""
        print(f"| {c} | {r[f'iout{c}'] * 1e6:.1f} | {gains[c]:.3f} | {step} | {r[f'virefv{c}']:.3f} | "
              f"{r[f'viref{c}']:.3f} | {r[f'idda{c}'] * 1e6:.1f} |")
    steps_ratio = [b / a for a, b in zip(gains, gains[1:])]
    print(f"ampcal_gain_min = {gains[0]:.6g}")
    print(f"ampcal_gain_max = {gains[-1]:.6g}")
    print(f"ampcal_step_min = {min(steps_ratio):.6g}")
    print(f"ampcal_step_max = {max(steps_ratio):.6g}")
    print(f"ampcal_power_code4_mw = {vdd * r['idda4'] * 1e3:.6g}")
    for k in load:
        print(f"{k} = {r[k] * (1e15 if k.startswith('c') else 1e-3):.6g}" + (" fF" if k.startswith("c") else " kOhm"))
    return [] if min(steps_ratio) > 1 else [f"code table not monotonic: steps {steps_ratio}"]


def ampcal_settle(args):
    """The trials of one case in a single transient, each code held for --dwell: envelope settling and AMP_HI."""
    global IREF_A
    c = sr.corner()
    vdd = c["vdd"]
    IREF_A = args.iref_ua * 1e-6
    codes = [int(x) for x in args.codes.split(",")]
    if len(codes) < 2:
        raise sr.SimError("--codes needs the trial codes and the final code")
    dwell, edge = args.dwell * 1e-9, 100e-12
    tstop = dwell * len(codes)
    pwl = []
    for i in range(CODE_BITS):
        pts = [f"0 {code_levels(codes[0], vdd)[i]}"]
        for k in range(1, len(codes)):
            a, b = code_levels(codes[k - 1], vdd)[i], code_levels(codes[k], vdd)[i]
            pts.append(f"{k * dwell:.6g} {a} {k * dwell + edge:.6g} {b}")
        pwl.append(f"Va{i} a{i} 0 pwl({' '.join(pts)})")
    band, te = args.bands[0], {m: t for t, m in MODES}[args.modes[0]]
    body = bench_sources(band, te, vdd / 2, vdd, "preset") + \
        ampcal_circuit("\n".join(pwl)).replace("{vdd}", f"{vdd}") + f"""
.options method=trap klu
.tran {TSTEP} {tstop} 0 {TSTEP}
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(outp) v(outn) v(amp_hi) v(xvco.gt) v(xamp.pk) v(xamp.ref)
.endc
"""
    folder = sr.run_dir("vco_ampcal_settle") / f"b{band}_t{te}"
    sr.run(sr.deck(body, title="vco and ampcal, trials in one run", cells=AMPCAL_CELLS), folder)
    LEDGER.sim_s += tstop
    w = sr.read_wrdata(folder / "wave.txt", ["v(outp)", "v(outn)", "v(amp_hi)"])
    pk_t, pk = envelope_peaks(w["time"], w["v(outp)"] - w["v(outn)"])
    worst = 0.0
    for k, code in enumerate(codes):
        t0, t1 = k * dwell, (k + 1) * dwell
        flag, last = flag_level(w["time"], w["v(amp_hi)"], vdd, t1)
        if k == 0:
            print(f"code {code} from a preset start: AMP_HI {flag}, envelope {pk[(pk_t > t1 - 5e-9) & (pk_t <= t1)].mean():.4f} V")
            continue
        ts, final = settle_time(pk_t, pk, t0, t1)
        flag_s = last - t0 if last == last and last > t0 else 0.0
        worst = max(worst, ts, flag_s)
        print(f"code {codes[k - 1]} -> {code}: envelope {final:.4f} V, within {SETTLE_PCT:.0f} % after {ts * 1e9:.1f} ns, "
              f"AMP_HI {flag}, last AMP_HI edge {flag_s * 1e9:.1f} ns after the step")
    print(f"settle_worst_ns = {worst * 1e9:.6g}")
    print(f"settle_worst_ref_cycles = {worst / T_REF:.6g}")
    print(f"settle_sim_ns = {LEDGER.sim_s * 1e9:.6g}")
    print(f"settle_core_s = {LEDGER.core_s():.6g}")
    return []


# ====================================================================================================================
# Entry
# ====================================================================================================================
def main():
    ap = argparse.ArgumentParser(description="VCO bench and its recorded runs")
    ap.add_argument("--run", choices=["bench", "sweep", "drift", "varactor", "staircase", "timestep", "ampcal",
                                      "ampcal-settle", "ampcal-table"], default="bench")
    ap.add_argument("--plot", help="sweep: tuning-curve plot (PNG)")
    ap.add_argument("--table", help="bench, sweep: copy of the per-band table (markdown)")
    ap.add_argument("--plateau", type=float, default=250e-9, help="staircase: plateau length (s)")
    ap.add_argument("--window", type=float, default=4.0, help="staircase: window (ns)")
    ap.add_argument("--tol", type=float, default=1.0, help="staircase: settled within (MHz)")
    ap.add_argument("--rest-ns", type=float, default=120.0, help="staircase: from-rest run length (ns)")
    ap.add_argument("--iref-ua", type=float, default=100.0, help="ampcal: IREF_IN (uA)")
    ap.add_argument("--bands", type=lambda x: [int(b) for b in x.split(",")], default=[0, 7], help="ampcal: bands")
    ap.add_argument("--modes", type=lambda x: x.split(","), default=["filter", "fallback"], help="ampcal: modes")
    ap.add_argument("--codes", default="4,6,5,4", help="ampcal-settle: codes in turn, the first from a preset start")
    ap.add_argument("--dwell", type=float, default=400.0, help="ampcal-settle: time at each code (ns)")
    args = ap.parse_args()
    runs = dict(bench=bench, sweep=sweep, drift=drift, varactor=varactor_check, staircase=staircase_check,
                timestep=timestep_check, ampcal=ampcal, **{"ampcal-settle": ampcal_settle, "ampcal-table": ampcal_table})
    fails = runs[args.run](args)
    if fails:
        for m in fails:
            print("FAIL: " + m, file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (sr.SimError, ms.MeasureError) as e:
        print(f"FAIL: {e}", file=sys.stderr)
        sys.exit(1)
