#!/usr/bin/env python3
# ======================================================================================================================
# loop.py  Closed-loop benches loop_filter and loop_fallback
# ======================================================================================================================
import argparse
import json
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402
from decks import PUMP_CELLS, SHAPER, offset_deck  # noqa: E402

# ==================================================================================================================== #
# Constants
# ==================================================================================================================== #
FREF          = 125e6
TREF          = 1.0 / FREF
ICP_CODE      = 1             # 150 uA, the loop plan's pump current
LOCK_TOL      = 25e-12        # the specification's edge error in lock
HOLD_TOL      = 20e-12        # settling run: stops once the error has held within this for T_HOLD, so that the
                              # judged microsecond shows the loop in lock and not the end of its settling
PHASE_STEP    = 1e-9          # FB late at the settling run's first edge
PHASE_TEN     = 100e-12       # FB late at the first compared edge of the ten cycles
T_HOLD        = 1e-6          # judged lock window
T_CAP         = 4e-6          # settling run after release at most: the lock-time plan's 3 us, then the judged 1 us
T_CHUNK       = 0.1e-6        # settling run: stretch between checks
SETTLE_STEP   = "2p"          # settling run: first step
SETTLE_MAX    = "40p"         # settling run: largest step (150 ps moved the edge errors by up to 35 ps)
LOGIC_RAMPS   = (200e-12, 300e-12, 150e-12)  # settling run: pll_ctrl's output ramps, in the order tried
F_BAND0       = 4.0e9         # f(VMID) of band 0, first guess of the band walk only
F_STEP        = 50e6          # band step, the walk's jumps only
KVCO_GUESS    = 450e6         # staircase placement only
STAIR_START   = 12e-9         # staircase: VCO started, first window opens
STAIR_WIN     = 6e-9          # staircase: frequency window
STAIR_WAIT    = 3e-9          # staircase: after the overdrive, before the window
STAIR_SPAN    = 0.05          # staircase: beyond VMID and the expected lock point, each side
STAIR_TAIL    = 0.6e-9        # staircase: run on after the last window
OVERDRIVE     = 3.0           # staircase: VCP overshoot as a multiple of the step
TEN_PREROLL   = 12e-9         # ten cycles: VCO and divider running before REF is placed
VTUNE_AC_F    = 1e6           # VTUNE load: .ac frequency
START_TOL_V   = 3e-3          # ten cycles: VTUNE at the first compared edge against the fitted lock voltage
START_TOL_S   = 20e-12        # ten cycles: first compared edge error against PHASE_TEN
REPEAT_TOL    = 2e-12         # whole-transistor run: its first FB edge against the placement run's
CHARGE_CYCLES = (6, 10)       # pump charge: averaged from cycle 6 to cycle 10
CHARGE_STEP   = "10p"         # pump charge: largest step
MODES         = {1: "filter", 0: "fallback"}
T_OPEN        = 44e-9         # open-loop run of benches/top_op.py
BAND_CHECK    = 0.4           # staircase: the neighbour band is measured beyond this share of a band step
BAND_WAIT     = 4e-9          # staircase: after a band switch, before the window
T_RESET       = 12e-9         # settling run: the logic's reset released
T_WRITE       = 36e-9         # settling run: first register word placed, one REF cycle a word
T_PHASE       = 49.5e-9       # settling run: bench path delay read and FB's phase placed
RELEASE_MAX   = 2e-6          # settling run: the logic must have enabled the pump by then
FLAG_HOLD     = 0.1e-6        # settling run: the lock flag seen up this long before the run may stop
BIAS_WAIT     = 16            # settling run: pll_ctrl's BIAS wait (REF cycles), built for the bench; 125 in the
                              # product, for a bias block starting from power-on, which this run starts at its DC point

# Transient decks use KLU: on pll_top it took a third less time than the default solver, and on the settling run
# a sixth less, with VCO and FB edges within 1 ps of the default's. Operating points and .ac keep the default.
KLU = ".options klu\n"

TOP = ("xtop {ref} vdd 0 b0 b1 b2 tailen icp0 icp1 cpen vforce p0 p1 p2 p3 fb fbc vcp vtune vwin outp outn "
       "ip in qp qn pll_top")

PHY_LOADS = "Cip ip 0 20f\nCin in 0 20f\nCqp qp 0 20f\nCqn qn 0 20f\n"


class Missing(RuntimeError):
    """A part the bench needs is not in this tree, so its figure is not printed."""


def say(*args):
    print(*args, flush=True)


# ==================================================================================================================== #
# Deck pieces
# ==================================================================================================================== #
def logic(name, value, vdd):
    return f"V{name} {name} 0 {vdd if value else 0}\n"


def controls(vdd, n, tail_en, band, icp_code, cpen, vforce):
    p = n - 16
    if not 0 <= p <= 15:
        raise sr.SimError(f"N = {n} is outside 16..31")
    if not 0 <= band <= 7:
        raise sr.SimError(f"band {band} is outside 0..7")
    s = ""
    for i in range(4):
        s += logic(f"p{i}", (p >> i) & 1, vdd)
    s += band_sources(vdd, [(0.0, band)])
    s += logic("tailen", tail_en, vdd)
    s += logic("icp0", icp_code & 1, vdd) + logic("icp1", (icp_code >> 1) & 1, vdd)
    s += f"Vcpen cpen 0 {cpen}\n" if isinstance(cpen, str) else logic("cpen", cpen, vdd)
    s += f"Vvforce vforce 0 {vforce}\n" if isinstance(vforce, str) else logic("vforce", vforce, vdd)
    return s


def band_sources(vdd, history, ramp=20e-12):
    """The band bits as PWL sources, so that a run can switch the band. history: [(t, band), ...] from t = 0,
    each change ramped over `ramp`."""
    return "".join(f"Vb{i} b{i} 0 pwl({band_pwl(vdd, history, i, ramp)})\n" for i in range(3))


def step_pwl(steps, ramp):
    """PWL text of a level held from each (t, level) of `steps` to the next, each change ramped over `ramp`.
    The steps start at 0 s and move forward in time."""
    if not steps or steps[0][0] != 0.0:
        raise sr.SimError(f"level steps {steps} do not start at 0 s")
    times = [t for t, _ in steps]
    if any(b - a <= ramp for a, b in zip(times, times[1:])):
        raise sr.SimError(f"level steps {steps} do not move forward in time")
    points = [(0.0, steps[0][1])]
    for t, level in steps[1:]:
        if level != points[-1][1]:
            points += [(t, points[-1][1]), (t + ramp, level)]
    points.append((1.0 if points[-1][0] < 1.0 else 2 * points[-1][0], points[-1][1]))
    return " ".join(f"{t:.12g} {v:g}" for t, v in points)


def band_pwl(vdd, history, bit, ramp=20e-12):
    if not history or history[0][0] != 0.0 or any(not 0 <= b <= 7 for _, b in history):
        raise sr.SimError(f"band history {history} does not start at 0 s with codes 0..7")
    return step_pwl([(t, vdd if (b >> bit) & 1 else 0.0) for t, b in history], ramp)


PORT_NETS = ("fb", "fbc", "vcp", "vtune", "vwin", "outp", "outn", "ip", "in", "qp", "qn")


def nodeset_lines(nodes, skip=()):
    """.nodeset lines for pll_top's nets from an operating point (device-internal nodes left out)."""
    keep = [k for k in nodes if (k.startswith("xtop.") or k in PORT_NETS) and k not in skip]
    return "\n".join(f".nodeset v({k})={nodes[k]:.6g}" for k in keep) + "\n"


def vco_step(n):
    """Largest time step of a whole-chip run: 50 steps a VCO cycle."""
    return 1.0 / (50 * n * FREF)


start_tran = sr.first_tran


# ==================================================================================================================== #
# Band placement on the VCO alone
# ==================================================================================================================== #
def place_band(measure, target, first, step=F_STEP):
    """The band nearest the target frequency, found as the band search finds it: the code whose f(VMID) is
    nearest, with f falling as the code rises. measure(band) -> f(VMID). Each band is measured once, jumping
    by the nominal step from the last one, until two adjacent codes bracket the target (or an end code is
    passed). Returns (band, {band: f})."""
    fmid = {}
    above, below = -1, 8           # highest code measured at or above the target, lowest code below it
    b = int(np.clip(first, 0, 7))
    while below - above > 1:
        f = float(measure(b))
        if not np.isfinite(f) or f <= 0:
            raise ms.MeasureError(f"band {b}: f(VMID) {f} is not a frequency")
        fmid[b] = f
        if f >= target:
            above = max(above, b)
        else:
            below = min(below, b)
        if below - above <= 1:
            break
        jump = int(round((f - target) / step))
        jump = jump if jump != 0 else (1 if f >= target else -1)
        b = int(np.clip(b + jump, above + 1, below - 1))
    codes = sorted(fmid)
    if any(fmid[a] <= fmid[c] for a, c in zip(codes, codes[1:])):
        raise ms.MeasureError(f"f(VMID) does not fall with the band code: {fmid}")
    near = [c for c in (above, below) if c in fmid]
    band = min(near, key=lambda c: (abs(fmid[c] - target), c))
    return band, fmid


def simulated_in(folders):
    """Simulated time of every transient deck under the folders (from its tran line), in seconds."""
    total = 0.0
    for deck in (d for folder in folders for d in Path(folder).rglob("*.sp")):
        m = re.search(r"^\s*\.?tran\s+\S+\s+(\S+)", deck.read_text(), re.M | re.I)
        if m:
            total += spice_number(m.group(1))
    return total


def spice_number(text):
    """A SPICE number with its scale suffix (4.4e-8, 44n, 50ns)."""
    m = re.match(r"^([-+]?[0-9.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?", text.strip().lower())
    if not m:
        raise ms.MeasureError(f"{text!r} is not a SPICE number")
    scale = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}
    return float(m.group(1)) * scale.get(m.group(2), 1.0)


def choose_band(tail_en, n, folder):
    """Band placement with benches/vco.py's measure_fv at VMID (the VCO alone, its own bench circuit)."""
    import vco
    vmid = sr.corner()["vdd"] / 2
    first = int(round((F_BAND0 - n * FREF) / F_STEP))
    return place_band(lambda b: vco.measure_fv(b, tail_en, [vmid], Path(folder) / f"band{b}")[0], n * FREF, first)


# ==================================================================================================================== #
# Whole-chip operating point and the load on VTUNE
# ==================================================================================================================== #
def open_loop_body(vdd, n, tail_en, band, vcp):
    """pll_top with the pump off, REF low and VCP held by a bench source (VTUNE behind R3-C3 as in lock).
    vcp: the source's value or function."""
    return (f"VDD vdd 0 {vdd}\n{TOP.format(ref='ref')}\n{controls(vdd, n, tail_en, band, ICP_CODE, 0, 0)}"
            f"Vref ref 0 0\nVvcp vcp 0 {vcp}\n{PHY_LOADS}")


def open_loop_deck(band, tail_en, n, vcp):
    """The open-loop body with a transient of T_OPEN that writes the tank and FB to open.dat."""
    vdd = sr.corner()["vdd"]
    step = vco_step(n)
    return open_loop_body(vdd, n, tail_en, band, f"{vcp:.5f}") + f"""
.ic v(outp)={vdd + 0.05:.4f} v(outn)={vdd - 0.05:.4f}
.control
set wr_singlescale
set wr_vecnames
tran {step / 5:.4g} {T_OPEN:.4g} 0 {step:.4g}
wrdata open.dat v(outp) v(outn) v(fb)
.endc
"""


def parse_nodes(text):
    """Node voltages of ngspice's `print all` after an op; device-internal nodes and branch currents left out."""
    nodes = {}
    for line in text.splitlines():
        m = re.match(r"^\s*([^\s=]+)\s*=\s*([-+0-9.eE]+)\s*$", line)
        if not m or "#" in m.group(1) or m.group(1).startswith(("@", "v(")):
            continue
        nodes[m.group(1).lower()] = float(m.group(2))
    return nodes


def operating_point(band, tail_en, n, folder):
    """The whole chip's DC point at VCP = VMID, once a bench; later runs start their op from it (.nodeset)."""
    vdd = sr.corner()["vdd"]
    body = open_loop_body(vdd, n, tail_en, band, vdd / 2) + """
.control
op
print all > nodes.txt
.endc
"""
    text = sr.deck(body, "whole-chip operating point", sr.CELLS, pll_top=True, op_aid=True)
    sr.run_timed(text, folder, "op", kind="operating point")
    nodes = parse_nodes((Path(folder) / "nodes.txt").read_text())
    for k in ("vtune", "vcp", "xtop.vmid"):
        if k not in nodes:
            raise sr.SimError(f"operating point: node {k} missing in {folder}/nodes.txt")
    return nodes


def vtune_load_points(vdd, count=9):
    lo, hi = 0.25, vdd - 0.25
    return [lo + (hi - lo) * i / (count - 1) for i in range(count)]


def vtune_load(band, tail_en, n, nodes, folder):
    """Admittance at VTUNE by .ac at the DC point (tank at rest), VCP held, over the window: the chip's
    (filter, route and VCO) and a lone lf's; the VCO's load is their difference, R3 the real part."""
    vdd = sr.corner()["vdd"]
    pts = vtune_load_points(vdd)
    w = 2 * np.pi * VTUNE_AC_F
    lines = []
    for i, v in enumerate(pts):
        lines += [f"alter vvcp dc = {v:.5f}", f"ac lin 1 {VTUNE_AC_F:g} {VTUNE_AC_F:g}",
                  f"let gt{i} = real(1/v(vtune))", f"let ct{i} = imag(1/v(vtune))/{w:.10g}",
                  f"let cl{i} = imag(1/v(vtune2))/{w:.10g}", f"print gt{i} ct{i} cl{i}"]
    body = (open_loop_body(vdd, n, tail_en, band, vdd / 2) + "xlf2 vcp vtune2 0 lf\n"
            "Iact 0 vtune dc 0 ac 1\nIacl 0 vtune2 dc 0 ac 1\n" + nodeset_lines(nodes)
            + ".control\n" + "\n".join(lines) + "\n.endc\n")
    names = [f"{p}{i}" for i in range(len(pts)) for p in ("gt", "ct", "cl")]
    text = sr.deck(body, "VTUNE load by .ac", sr.CELLS, pll_top=True, op_aid=True)
    r = sr.run_timed(text, folder, "ac", expect=names, kind="VTUNE load")
    return load_figures(pts, [r[f"gt{i}"] for i in range(len(pts))], [r[f"ct{i}"] for i in range(len(pts))],
                        [r[f"cl{i}"] for i in range(len(pts))])


def load_figures(vtune, g_total, c_total, c_filter, deg=4):
    """VTUNE load from the .ac points: the VCO's C(VTUNE) (chip less lone filter) and its quartic fit, the
    whole C at VTUNE, and R3 (1/G, mean over the points)."""
    v, g, ct, cf = (np.asarray(x, dtype=float) for x in (vtune, g_total, c_total, c_filter))
    if not (v.shape == g.shape == ct.shape == cf.shape) or len(v) < deg + 1:
        raise ms.MeasureError(f"{len(v)} VTUNE load points for a fit of degree {deg}")
    if not all(np.all(np.isfinite(x)) for x in (v, g, ct, cf)):
        raise ms.MeasureError("a VTUNE load point is not finite")
    c_vco = ct - cf
    if np.any(c_vco <= 0) or np.any(cf <= 0) or np.any(g <= 0):
        raise ms.MeasureError(f"VTUNE load not a capacitance: chip {ct}, filter {cf}, G {g}")
    coef = np.polyfit(v, c_vco, deg)
    resid = float(np.max(np.abs(np.polyval(coef, v) - c_vco)))
    return dict(vtune=v, c_vco=c_vco, c_total=ct, c_filter=cf, coef=coef, resid=resid, r3=float(np.mean(1 / g)))


def charge_coefficients(c_coef):
    """Q(v) = integral of C(v) from 0 (polynomial coefficients, highest power first)."""
    return np.polyint(np.asarray(c_coef, dtype=float))


def poly_text(coef, var):
    """A polynomial as an ngspice expression, Horner form."""
    text = f"({coef[0]:.10e})"
    for a in coef[1:]:
        text = f"({text}*{var}+({a:.10e}))"
    return text


# ==================================================================================================================== #
# Landing band's f(VTUNE) on pll_top: one staircase
# ==================================================================================================================== #
def overdrive(v0, v1, tau, lo, hi, gain=OVERDRIVE):
    """VCP level and time that bring a single-pole VTUNE (time constant tau) from v0 to v1: VCP is set to
    v1 + g (v1 - v0) for tau ln((1 + g)/g), then to v1. g is cut so that the level stays in [lo, hi]."""
    dv = v1 - v0
    if dv == 0 or tau <= 0:
        return v1, 0.0
    level = min(max(v1 + gain * dv, lo), hi)
    g = (level - v1) / dv
    if g <= 0:
        raise ms.MeasureError(f"no overdrive room from {v0:.3f} V to {v1:.3f} V within {lo}..{hi} V")
    return level, float(tau * np.log((1 + g) / g))


def window_point(w, t_from, t_to):
    """Mean VTUNE and the VCO's frequency (line through the rising zero crossings) in one window."""
    t = w["time"]
    sel = (t >= t_from) & (t <= t_to)
    if sel.sum() < 10:
        raise ms.MeasureError(f"window {t_from:.4g}..{t_to:.4g} s holds {sel.sum()} samples")
    tc = ms.crossings(t, w["v(outp)"] - w["v(outn)"], 0.0, "rise")
    tc = tc[(tc >= t_from) & (tc <= t_to)]
    if len(tc) < 11:
        raise ms.MeasureError(f"{len(tc)} VCO cycles in the window {t_from:.4g}..{t_to:.4g} s")
    period = np.polyfit(np.arange(len(tc)), tc, 1)[0]
    if tc[-1] < t_to - 2.0 * period or tc[0] > t_from + 2.0 * period:
        raise ms.MeasureError(f"the VCO does not run through the window {t_from:.4g}..{t_to:.4g} s")
    f = 1.0 / period
    tt, vt = t[sel], w["v(vtune)"][sel]
    vmean = float(np.trapezoid(vt, tt) / (tt[-1] - tt[0]))
    return vmean, f


def stair_levels(vmid, v_guess, lo, hi, span=STAIR_SPAN):
    """VCP levels after VMID: both sides of VMID and of the expected lock point by `span`, and the lock
    point itself when it lies more than `span` from VMID; nearest first."""
    a, b = min(vmid, v_guess) - span, max(vmid, v_guess) + span
    levels = [min(max(a, lo), hi), min(max(b, lo), hi)]
    if abs(v_guess - vmid) > span:
        levels.append(min(max(v_guess, lo), hi))
    levels = sorted(set(round(x, 4) for x in levels), key=lambda x: abs(x - vmid))
    return [x for x in levels if abs(x - vmid) > 1e-3]


def band_step(fmid, default=F_STEP):
    """Mean band step (Hz per code) of the bands measured on the VCO alone."""
    codes = sorted(fmid)
    steps = [(fmid[a] - fmid[c]) / (c - a) for a, c in zip(codes, codes[1:])]
    if not steps:
        return default
    step = float(np.mean(steps))
    if not step > 0:
        raise ms.MeasureError(f"f(VMID) does not fall with the band code: {fmid}")
    return step


def at_vmid(point, vmid, kvco=KVCO_GUESS):
    """A window's frequency referred to VTUNE = VMID."""
    v, f = point
    return f - kvco * (v - vmid)


def band_neighbour(band, point, vmid, target, step, share=BAND_CHECK):
    """The band on the target's far side of `band`, when the window at VMID lies more than `share` of a band
    step from the target (else `band` is the nearest and None is returned)."""
    off = at_vmid(point, vmid) - target
    if abs(off) <= share * step:
        return None
    other = band + 1 if off > 0 else band - 1
    return other if 0 <= other <= 7 else None


def nearest_band(points, vmid, target):
    """The code whose f(VMID) is nearest the target, the lower code on a tie. points: {band: (VTUNE, f)}."""
    if not points:
        raise ms.MeasureError("no band measured on pll_top")
    return min(sorted(points), key=lambda b: abs(at_vmid(points[b], vmid) - target))


def fbc_timing(t, vdiff, fb, fbc, vdd, t_from):
    """FBC's rise ahead of FB's and its high time, in VCO cycles (the VCO's phase interpolated between its
    rising zero crossings), over the FB edges after t_from."""
    tv = ms.crossings(t, vdiff, 0.0, "rise")
    fb_up = ms.crossings(t, fb, vdd / 2, "rise")
    up, down = ms.crossings(t, fbc, vdd / 2, "rise"), ms.crossings(t, fbc, vdd / 2, "fall")
    cycles = lambda x: np.interp(x, tv, np.arange(len(tv)))
    leads, highs = [], []
    for e in fb_up[fb_up > t_from]:
        before = up[up < e]
        if len(before) == 0 or before[-1] < tv[0]:
            continue
        after = down[down > before[-1]]
        if len(after) == 0 or after[0] > tv[-1]:
            continue
        leads.append(cycles(e) - cycles(before[-1]))
        highs.append(cycles(after[0]) - cycles(before[-1]))
    if len(leads) < 3:
        raise ms.MeasureError(f"{len(leads)} FB edges with an FBC pulse before them after {t_from:.4g} s")
    leads, highs = np.array(leads), np.array(highs)
    if np.ptp(leads) > 0.5 or np.ptp(highs) > 0.5:
        raise ms.MeasureError(f"FBC moves against FB: leads {leads}, high times {highs} VCO cycles")
    return dict(lead=float(np.mean(leads)), high=float(np.mean(highs)))


def staircase(band, tail_en, n, nodes, load, step_hz, folder, offset=0):
    """f(VTUNE) of the landing band on pll_top in one run. The band placed on the VCO alone is checked first:
    when its f(VMID) lies off the target, the neighbour on the target's side is switched in and measured, and
    the nearest of the two is kept (then `offset` codes from it). VCP is then held by the bench source and
    stepped, with overdrive through R3 into the VTUNE load, and f is paired with the VTUNE of each window."""
    vdd = sr.corner()["vdd"]
    vmid = vdd / 2
    target = n * FREF
    step = vco_step(n)
    vectors = ["v(outp)", "v(outn)", "v(vtune)", "v(fb)", "v(fbc)"]
    body = (KLU + open_loop_body(vdd, n, tail_en, band, f"pwl(0 {vmid:.5f} 1 {vmid:.5f})")
            + nodeset_lines(nodes, skip=("outp", "outn"))
            + f".ic v(outp)={vdd + 0.05:.4f} v(outn)={vdd - 0.05:.4f}\n.save {' '.join(vectors)}\n")
    tau = lambda v: load["r3"] * float(np.interp(v, load["vtune"], load["c_total"]))
    pwl, history = [(0.0, vmid)], [(0.0, band)]
    t_end = STAIR_START + STAIR_WIN
    text = sr.deck(body, "staircase", sr.CELLS, pll_top=True, op_aid=True)
    with sr.Session(text, folder, "stair", kind="staircase") as s:
        start_tran(s, t_end, f"tran {step / 5:.4g} 1u 0 {step:.4g}", vectors)
        w = s.fetch(vectors)
        first = window_point(w, STAIR_START, t_end)
        checked = {band: first}

        def switch(code, measure):
            nonlocal w
            t0 = s.now() + 20e-12
            history.append((t0, code))
            for i in range(3):
                s.cmd(f"alter @vb{i}[pwl] = [ {band_pwl(vdd, history, i)} ]")
            if not measure:
                return None
            t_from = t0 + 20e-12 + BAND_WAIT
            s.tran_until(t_from + STAIR_WIN)
            part = s.fetch(vectors)
            w = {k: np.concatenate([w[k], part[k][1:]]) for k in w}
            return window_point(w, t_from, t_from + STAIR_WIN)

        # band check
        other = band_neighbour(band, first, vmid, target, step_hz)
        if other is not None:
            checked[other] = switch(other, True)
        nearest = nearest_band(checked, vmid, target)
        final = nearest + offset
        if not 0 <= final <= 7:
            raise ms.MeasureError(f"band {nearest} {offset:+d} is outside 0..7")
        if final not in checked:
            checked[final] = switch(final, True)
        elif final != history[-1][1]:
            switch(final, False)

        # staircase in the final band
        points = [checked[final]]
        v_guess = points[0][0] + (target - points[0][1]) / KVCO_GUESS
        v_now = points[0][0]
        for v1 in stair_levels(vmid, v_guess, 0.25, vdd - 0.25):
            level, t_od = overdrive(v_now, v1, tau(0.5 * (v_now + v1)), 0.05, vdd - 0.05)
            t0 = s.now() + 20e-12
            pwl += [(t0, v_now), (t0 + 20e-12, level), (t0 + 20e-12 + t_od, level), (t0 + 40e-12 + t_od, v1)]
            s.cmd("alter @vvcp[pwl] = [ " + " ".join(f"{t:.6g} {v:.5f}" for t, v in pwl + [(1.0, v1)]) + " ]")
            t_from = t0 + 40e-12 + t_od + STAIR_WAIT
            s.tran_until(t_from + STAIR_WIN)
            part = s.fetch(vectors)
            w = {k: np.concatenate([w[k], part[k][1:]]) for k in w}
            points.append(window_point(w, t_from, t_from + STAIR_WIN))
            v_now = v1

        # A short tail gives the last window's FB edge a VCO edge after it, so that its period is counted.
        s.tran_until(s.now() + STAIR_TAIL)
        part = s.fetch(vectors)
        w = {k: np.concatenate([w[k], part[k][1:]]) for k in w}
    vdiff = w["v(outp)"] - w["v(outn)"]
    counts = stair_counts(ms.crossings(w["time"], vdiff, 0.0, "rise"),
                          ms.crossings(w["time"], w["v(fb)"], vdd / 2, "rise"))
    push = start_push(first[0] - vmid, STAIR_START + STAIR_WIN / 2, tau(first[0]))
    fbc = fbc_timing(w["time"], vdiff, w["v(fb)"], w["v(fbc)"], vdd, STAIR_START)
    return dict(points=points, counts=counts, sim_s=float(w["time"][-1]), push=push, band=final, nearest=nearest,
                checked=checked, fbc=fbc)


def stair_counts(vco_edges, fb_edges):
    """VCO cycles between the staircase's FB edges. The first two FB edges are left out (the divider's start),
    and so is an FB edge after the last VCO edge, which falls at the end of the run one divider delay late."""
    vco = np.asarray(vco_edges, dtype=float)
    fb = np.asarray(fb_edges, dtype=float)[2:]
    if len(vco):
        fb = fb[fb < vco[-1]]
    return ms.cycle_counts(vco, fb)


def start_push(offset, t_mid, tau):
    """VTUNE's rise from the VCO's start-up: the varactors' mean charge changes with the amplitude and leaves
    VTUNE above the held VCP, relaxing through R3 (time constant tau). From the offset seen at t_mid, back to
    the start."""
    if not (tau > 0 and t_mid >= 0 and np.isfinite(offset)):
        raise ms.MeasureError(f"start push from offset {offset}, t {t_mid}, tau {tau}")
    return float(offset * np.exp(t_mid / tau))


def fit_landing(points, n, deg=2):
    """Quadratic f(VTUNE) through the staircase points; the lock voltage (f = N fref) and gain there. The lock
    voltage must lie within the points' span."""
    v = np.array([p[0] for p in points])
    f = np.array([p[1] for p in points])
    order = np.argsort(v)
    v, f = v[order], f[order]
    coef, _ = ms.kvco_fit(v, f, deg=min(deg, len(v) - 1))
    if np.any(np.polyval(np.polyder(coef), np.linspace(v[0], v[-1], 21)) <= 0):
        raise ms.MeasureError(f"f(VTUNE) does not rise over the staircase: {list(zip(v, f))}")
    v_lock = ms.invert(coef, n * FREF, v[0], v[-1])
    kv = float(np.polyval(np.polyder(coef), v_lock))
    resid = float(np.max(np.abs(np.polyval(coef, v) - f)))
    return dict(vts=v, f=f, coef=coef, lo=float(v[0]), hi=float(v[-1]), v_lock=v_lock, kvco=kv, resid=resid)


def accumulator_f(fit, v):
    """f(VTUNE) of the phase accumulator: the fit within the staircase's span, continued on its end tangents."""
    v = np.asarray(v, dtype=float)
    vc = np.clip(v, fit["lo"], fit["hi"])
    return np.polyval(fit["coef"], vc) + np.polyval(np.polyder(fit["coef"]), vc) * (v - vc)


def accumulator_f_text(fit, var="v(vtune)"):
    vc = f"min(max({var},{fit['lo']:.6f}),{fit['hi']:.6f})"
    return f"({poly_text(fit['coef'], vc)}+{poly_text(np.polyder(fit['coef']), vc)}*({var}-{vc}))"


# ==================================================================================================================== #
# Settling run: transistor bias, pfd, cp and lf; VCO and dividers as a phase accumulator
# ==================================================================================================================== #
LOGIC_IN = ["ref_p", "rst_n", "fbc_p", "fb_p", "vwin", "we", "a2", "a1", "a0",
            "w7", "w6", "w5", "w4", "w3", "w2", "w1", "w0"]
LOGIC_OUT = ["p3", "p2", "p1", "p0", "b2", "b1", "b0", "i1", "i0", "tail", "cpen", "vforce", "locked", "lol",
             "calfail"]
WRITE_PINS = ["we", "a2", "a1", "a0", "w7", "w6", "w5", "w4", "w3", "w2", "w1", "w0"]
SETTLE_VECTORS = ["v(ref_p)", "v(fb_p)", "v(vtune)", "v(vcp)", "v(xlf.nz)", "v(up)", "v(dn)", "v(cpen)",
                  "v(l_locked)"]
SETTLE_SAVED = (SETTLE_VECTORS + ["v(fbc_p)", "v(vwin)"]
                + [f"v(l_{x})" for x in LOGIC_OUT if x not in ("cpen", "locked")])
AMP_WORD = 0b0100  # AMP: code 4, auto_amp 0


def register_words(n, tail_en, band):
    """(address, data) written after reset: CTRL with the band search off, DIV, BAND, and AMP at its reset code
    with the amplitude search off. pll_top holds no ampcal, so the search would only add 150 REF cycles."""
    if not 16 <= n <= 31 or not 0 <= band <= 7 or tail_en not in (0, 1):
        raise sr.SimError(f"no register words for N = {n}, TAIL_EN = {tail_en}, band {band}")
    return [(0, 0b1001 | tail_en << 2), (1, n), (2, band), (7, AMP_WORD)]


def write_levels(words):
    """Level of every write-port pin in each word's REF cycle: {pin: [0/1, ...]}."""
    levels = {pin: [] for pin in WRITE_PINS}
    for addr, data in words:
        levels["we"].append(1)
        for i in range(3):
            levels[f"a{i}"].append((addr >> i) & 1)
        for i in range(8):
            levels[f"w{i}"].append((data >> i) & 1)
    return levels


def slot_pwl(levels, t0, period, vdd, ramp=100e-12):
    """PWL text of a pin held at levels[k] from t0 + k period, low before and after."""
    if any(level not in (0, 1) for level in levels):
        raise sr.SimError(f"pin levels {list(levels)} are not all 0 or 1")
    steps = [(0.0, 0.0)] + [(t0 + k * period, level * vdd) for k, level in enumerate(list(levels) + [0])]
    return step_pwl(steps, ramp)


def logic_part(vdd, words, ramp=200e-12):
    """pll_ctrl by d_cosim, its reset and write port, and the outputs that drive the pump."""
    lines = [f"Vrst rst_s 0 pwl(0 0 {T_RESET:.6g} 0 {T_RESET + 100e-12:.6g} {vdd} 1 {vdd})",
             "Rrst rst_s rst_n 50", "Crst rst_n 0 5f"]
    for pin, levels in write_levels(words).items():
        lines += [f"V{pin} {pin}_s 0 pwl({slot_pwl(levels, T_WRITE, TREF, vdd)})", f"R{pin} {pin}_s {pin} 50",
                  f"C{pin} {pin} 0 5f"]

    # Equal bridge thresholds: an unknown between two reaches Verilog as a second rising edge. Every bridge
    # and the d_cosim model get explicit delays, because their default is 1 ns. Icarus can't step back, so a
    # time step that ngspice rejects after the logic has moved on ends the run (a time reversal). The deck
    # keeps the trtol of 1 that XSPICE sets, and the outputs ramp over 200 ps: with 50 ps the pump's enable
    # at ss caused such a rejection (note logic-04). settling_run takes another ramp where one still occurs.
    lines += [f".model logic_in adc_bridge in_low={vdd / 2:g} in_high={vdd / 2:g} rise_delay=10p fall_delay=10p",
              f".model logic_out dac_bridge out_low=0 out_high={vdd:g} t_rise={ramp:.4g} t_fall={ramp:.4g}",
              '.model pll_ctrl d_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p',
              f"ain [{' '.join(LOGIC_IN)}] [{' '.join('d_' + x for x in LOGIC_IN)}] logic_in",
              f"actrl [{' '.join('d_' + x for x in LOGIC_IN)}] [{' '.join('o_' + x for x in LOGIC_OUT)}] pll_ctrl",
              f"aout [{' '.join('o_' + x for x in LOGIC_OUT)}] [{' '.join('l_' + x for x in LOGIC_OUT)}] logic_out"]
    lines += [f"Cl_{x} l_{x} 0 5f" for x in LOGIC_OUT]
    for out, net in (("cpen", "cpen"), ("vforce", "vforce"), ("i1", "icp1"), ("i0", "icp0")):
        lines.append(f"xs_{out} l_{out} {net} vdd 0 bench_shaper")
    return "\n".join(lines) + "\n"


def settling_deck(fit, load, n_meas, fbc, tail_en, n, band, jump, vmid, ramp=200e-12):
    """The settling run's deck. fbc: FBC's lead on FB and its high time in VCO cycles; jump: the accumulator's
    phase step (cycles) once the pump is enabled; vmid: VCP, C1 and VTUNE at the start, as VFORCE holds them."""
    vdd = sr.corner()["vdd"]
    q = charge_coefficients(load["coef"])
    lead, high = fbc["lead"] / n_meas, fbc["high"] / n_meas
    if not (0 < lead < 0.5 and 0 < high < 0.5):
        raise ms.MeasureError(f"FBC {fbc} VCO cycles ahead of FB: not a feedback clock for N = {n_meas}")
    sharp = 12.0 / np.sin(np.pi * high)
    phase = f"({FREF}*time + v(x) + v(xc) + {jump:.10g}*v(run))"
    return SHAPER + KLU + f"""
VDD vdd 0 {vdd}
xbias vdd 0 iref_cp iref_vco vbn vmid bias
XMd iref_vco iref_vco 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpfd ref_p fb_p up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vcp iref_cp icp0 icp1 cpen vforce vmid vwin vdd 0 cp
xlf vcp vtune 0 lf
Vref refi 0 pulse(0 {vdd} {TREF - 15e-12:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})
xsr refi ref_p vdd 0 bench_shaper
Cwr ref_p 0 20f
{logic_part(vdd, register_words(n, tail_en, band), ramp)}
* phase accumulator, held until the pump is enabled: x = integral of (f(VTUNE)/N - fref) dt, in cycles
Cx x 0 1n
Bx 0 x I = 1n*(v(run)*({accumulator_f_text(fit)}/{n_meas} - {FREF}))

* The accumulator starts and takes its phase step 2.4 ns after the logic enables the pump, within FB's high
* half: the REF edge that enabled the pump sees the loop in lock, and the step crosses no FB or FBC edge.
Rrun cpen cpd 10k
Crun cpd 0 0.35p
Brun run 0 V = 0.5*(1+tanh(40*(v(cpd)/{vdd} - 0.5)))

* the VCO's load on VTUNE: its fitted charge Q(VTUNE), differentiated by a 1 pF copy
Bq qv 0 V = {poly_text(q, 'v(vtune)')}/1p
Vq qv qc 0
Cq qc 0 1p
Fq vtune 0 Vq 1

* FB rises at whole cycles of the phase, FBC `lead` cycles earlier. Both wait for a moment of FB's low half.
* Vxc takes out the difference of the bench paths while the logic holds the pump off.
Vfbon fbon 0 pwl(0 0 {0.75 * TREF:.4g} 0 {0.75 * TREF + 20e-12:.4g} 1)
Bfb fbi 0 V = {vdd}*0.5*(1+tanh(12*sin(2*pi*{phase})))*v(fbon)
Bfbc fbci 0 V = {vdd}*0.5*(1+tanh({sharp:.6g}*(sin(2*pi*({phase} + {lead + 0.25 - high / 2:.8g})) - {np.cos(np.pi * high):.8g})))*v(fbon)
Vxc xc 0 dc 0
xsf fbi fb_p vdd 0 bench_shaper
Cwf fb_p 0 30f
xsc fbci fbc_p vdd 0 bench_shaper
Cwc fbc_p 0 40f
.ic v(x)=0 v(vcp)={vmid:.5f} v(xlf.nz)={vmid:.5f} v(vtune)={vmid:.5f}
.save {' '.join(SETTLE_SAVED)}
.options method=trap
"""


def path_offset(w, vdd, x0):
    """FB-minus-REF delay of the bench paths before release: the last edge pair's error less the held
    accumulator's own (-x0 / fref)."""
    tr = ms.crossings(w["time"], w["v(ref_p)"], vdd / 2, "rise")
    tf = ms.crossings(w["time"], w["v(fb_p)"], vdd / 2, "rise")
    if len(tr) < 2 or len(tf) < 2:
        raise ms.MeasureError(f"{len(tr)} reference and {len(tf)} feedback edges before release")
    err = ms.edge_errors(tr[-2:], tf)
    return float(err[-1] + x0 / FREF)


def settled_from(t_ref, err, tol=LOCK_TOL):
    """Time of the first reference edge after which every edge error stays within tol (nan: the last is
    outside)."""
    t_ref, err = np.asarray(t_ref, dtype=float), np.asarray(err, dtype=float)
    if len(t_ref) != len(err) or len(t_ref) == 0 or not np.all(np.isfinite(err)):
        raise ms.MeasureError("edge errors and reference edges do not match or are not finite")
    big = np.nonzero(np.abs(err) > tol)[0]
    if len(big) == 0:
        return float(t_ref[0])
    if big[-1] == len(err) - 1:
        return float("nan")
    return float(t_ref[big[-1] + 1])


def held(t_ref, err, hold=T_HOLD, tol=LOCK_TOL):
    """True once the edge error has stayed within tol for at least `hold` up to the last edge."""
    since = settled_from(t_ref, err, tol)
    return bool(np.isfinite(since) and t_ref[-1] - since >= hold)


def error_sequence(w, vdd, t_rel):
    """FB-minus-REF edge error at every reference edge after the release (FB late positive)."""
    tr = ms.crossings(w["time"], w["v(ref_p)"], vdd / 2, "rise")
    tf = ms.crossings(w["time"], w["v(fb_p)"], vdd / 2, "rise")
    tr = tr[tr > t_rel]
    if len(tr) < 2:
        raise ms.MeasureError("fewer than two reference edges after the release")
    return tr, ms.edge_errors(tr, tf, slips=True)


def release_time(w, vdd):
    """The pump's enable (the logic's cp_en at the pump) rising: the loop is closed. None before it."""
    up = ms.crossings(w["time"], w["v(cpen)"], vdd / 2, "rise")
    return float(up[0]) if len(up) else None


def lock_flag(t, flag, vdd, t_from):
    """The logic's lock flag after t_from: (1, time it rose) when it rose and never fell after, (0, time or
    nan) otherwise."""
    t, flag = ms.samples(t, flag)
    rises = ms.crossings(t, flag, vdd / 2, "rise")
    falls = ms.crossings(t, flag, vdd / 2, "fall")
    rises, falls = rises[rises > t_from], falls[falls > t_from]
    if flag[t > t_from].size == 0:
        raise ms.MeasureError(f"no lock flag samples after {t_from:.4g} s")
    if len(rises) == 0:
        return 0, float("nan")
    up = bool(flag[-1] > vdd / 2) and not np.any(falls > rises[0])
    return int(up), float(rises[0])


def logic_levels(session, names):
    """The logic's outputs (l_ nodes) at the run's last point, as 0 or 1."""
    lets = [f"let lv_{x} = v(l_{x})[length(time)-1]" for x in names]
    for line in lets:
        session.cmd(line)
    out = session.cmd("print " + " ".join(f"lv_{x}" for x in names))
    vals = sr.printed_values(out)
    vdd = sr.corner()["vdd"]
    missing = [x for x in names if f"lv_{x}" not in vals]
    if missing:
        raise sr.SimError(f"logic outputs {missing} not printed")
    levels = {}
    for x in names:
        v = vals[f"lv_{x}"]
        if 0.1 * vdd < v < 0.9 * vdd:
            raise ms.MeasureError(f"logic output {x} ends at {v:.3f} V, neither 0 nor 1")
        levels[x] = int(v > vdd / 2)
    return levels


def check_codes(levels, n, tail_en, band, icp_code=ICP_CODE):
    """The logic's codes at the end must be those that the accumulator and the pump were set up for."""
    got = dict(p=sum(levels[f"p{i}"] << i for i in range(4)), band=sum(levels[f"b{i}"] << i for i in range(3)),
               tail=levels["tail"], icp=levels["i0"] | levels["i1"] << 1, calfail=levels["calfail"])
    want = dict(p=n - 16, band=band, tail=tail_en, icp=icp_code, calfail=0)
    wrong = {k: (got[k], want[k]) for k in want if got[k] != want[k]}
    if wrong:
        raise ms.MeasureError("the logic's codes at the end differ from the run's (got, set): "
                              + ", ".join(f"{k} {g} against {w}" for k, (g, w) in wrong.items()))
    return got


def cosim_module():
    """tb/cosim/cosim.py, which compiles pll_ctrl for d_cosim; its absence fails the bench."""
    folder = sr.ROOT / "tb" / "cosim"
    if not (folder / "cosim.py").exists() or not (folder / "pll_ctrl_cosim.sv").exists():
        raise sr.SimError(f"locked: the logic's d_cosim wrapper is not in {folder.relative_to(sr.ROOT)}")
    if str(folder) not in sys.path:
        sys.path.insert(0, str(folder))
    import cosim
    return cosim


def settling_run(fit, load, n_meas, fbc, tail_en, n, band, vmid, folder, cap=T_CAP):
    """pll_ctrl from reset with manual band drives the pump through BIAS into ACQUIRE. The filter starts at
    VMID and pll_ctrl is built with a BIAS wait of BIAS_WAIT cycles. The run goes on until the edge error has
    held within HOLD_TOL for the judged microsecond and the lock flag is up, checking every T_CHUNK, or to its
    cap. A run that never held within the specification's 25 ps for a microsecond is no pass.

    Icarus can't step back, so a time step that ngspice rejects just after a logic event ends a run with a
    time reversal. Such a run is made again with the next of LOGIC_RAMPS, from the start; any other error,
    and a reversal with the last ramp, ends the bench."""
    for k, ramp in enumerate(LOGIC_RAMPS):
        name = "settle" if k == 0 else f"settle_ramp{ramp * 1e12:.0f}p"
        try:
            res = settling_attempt(fit, load, n_meas, fbc, tail_en, n, band, vmid, folder, cap, ramp, name)
        except sr.SimError as e:
            if "time reversal" not in str(e) or k == len(LOGIC_RAMPS) - 1:
                raise
            say(f"run: settling run with {ramp * 1e12:.0f} ps logic output ramps ended in a d_cosim time "
                f"reversal ({e}); made again with {LOGIC_RAMPS[k + 1] * 1e12:.0f} ps")
            continue
        res["ramp"] = ramp
        return res


def settling_attempt(fit, load, n_meas, fbc, tail_en, n, band, vmid, folder, cap, ramp, name):
    cosim = cosim_module()
    vdd = sr.corner()["vdd"]
    f0 = float(accumulator_f(fit, vdd / 2))
    jump = -PHASE_STEP * FREF - (f0 / n_meas - FREF) * (TREF - 2.4e-9)
    vectors = SETTLE_VECTORS
    text = sr.deck(settling_deck(fit, load, n_meas, fbc, tail_en, n, band, jump, vmid, ramp), "settling run",
                   ["bias", "pfd", "cp", "lf"], op_aid=True)
    try:
        cosim.build(folder, bias_cycles=BIAS_WAIT)
    except (cosim.CosimError, OSError) as e:
        raise sr.SimError(f"pll_ctrl for d_cosim could not be built: {e}")
    t, t_rel, capped = T_PHASE, None, False
    with sr.Session(text, folder, name, kind="settling run") as s:
        start_tran(s, t, f"tran {SETTLE_STEP} {RELEASE_MAX + cap:.6g} 0 {SETTLE_MAX}", SETTLE_SAVED)
        w = s.fetch(vectors)
        s.cmd(f"alter vxc dc = {path_offset(w, vdd, 0.0) * FREF:.8g}")
        while True:
            t = min(t + T_CHUNK, (t_rel if t_rel else RELEASE_MAX) + (cap if t_rel else 0.0))
            s.tran_until(t)
            part = s.fetch(vectors)
            w = {k: np.concatenate([w[k], part[k][1:]]) for k in w}
            if t_rel is None:
                t_rel = release_time(w, vdd)
                if t_rel is None:
                    if t >= RELEASE_MAX - 1e-12:
                        raise ms.MeasureError(f"the logic had not enabled the pump {RELEASE_MAX * 1e6:g} us "
                                              f"after the start")
                    continue
            if t - t_rel < 3 * TREF:
                continue
            t_ref, err = error_sequence(w, vdd, t_rel)
            flag, t_flag = lock_flag(w["time"], w["v(l_locked)"], vdd, t_rel)
            if t - t_rel > T_HOLD and held(t_ref, err, tol=HOLD_TOL) and flag and t - t_flag >= FLAG_HOLD:
                break
            if t >= t_rel + cap - 1e-12:
                capped = True
                break
        codes = check_codes(logic_levels(s, [x for x in LOGIC_OUT if x not in ("cpen", "vforce", "locked")]),
                            n, tail_en, band)
    res = analyse_settling(w, vdd, t_rel, float(t_ref[-1]))
    res.update(capped=capped, held=held(t_ref, err), t_ref_all=t_ref, err_all=err, t_rel=t_rel, locked=flag,
               t_flag=t_flag - t_rel,
               codes=codes, vtune0=float(ms.sample_at(w["time"], w["v(vtune)"], t_rel)[0]),
               v_c1=float(ms.sample_at(w["time"], w["v(xlf.nz)"], t_rel)[0]))
    return res


def analyse_settling(w, vdd, t_rel, t_end):
    tr = ms.crossings(w["time"], w["v(ref_p)"], vdd / 2, "rise")
    tf = ms.crossings(w["time"], w["v(fb_p)"], vdd / 2, "rise")
    tr = tr[tr > t_rel + TREF]
    err = ms.edge_errors(tr, tf, slips=True)
    lock_err = ms.lock_error(tr, tf, t_end, T_HOLD)
    big = np.nonzero(np.abs(err) > LOCK_TOL)[0]
    t_settled = (tr[big[-1] + 1] - t_rel) if len(big) and big[-1] + 1 < len(tr) else (
        float("nan") if len(big) else 0.0)
    return dict(lock_err=lock_err, t_ref=tr, err=err, t_settled=t_settled,
                vtune_end=float(ms.sample_at(w["time"], w["v(vtune)"], tr[-1] - 0.5e-9)[0]), w=w)


def pfd_timing(w, vdd, t_from):
    """UP/DN overlap (both high, from the later rise to the earlier fall) and REF-to-UP delay, averaged over
    the reference cycles after t_from."""
    t = w["time"]
    refs = ms.crossings(t, w["v(ref_p)"], vdd / 2, "rise")
    refs = refs[refs >= t_from]
    ur, uf = ms.crossings(t, w["v(up)"], vdd / 2, "rise"), ms.crossings(t, w["v(up)"], vdd / 2, "fall")
    dr, df = ms.crossings(t, w["v(dn)"], vdd / 2, "rise"), ms.crossings(t, w["v(dn)"], vdd / 2, "fall")
    overlap, delay = [], []
    for r in refs:
        pick = lambda e: e[(e > r - 0.25 * TREF) & (e < r + 0.5 * TREF)]
        a, b, c, d = pick(ur), pick(uf), pick(dr), pick(df)
        if not (len(a) == len(b) == len(c) == len(d) == 1) or b[0] < a[0] or d[0] < c[0]:
            continue
        overlap.append(min(b[0], d[0]) - max(a[0], c[0]))
        delay.append(a[0] - r)
    if len(overlap) < 3:
        raise ms.MeasureError(f"{len(overlap)} reference cycles with one UP and one DN pulse after {t_from:.4g} s")
    return float(np.mean(overlap)), float(np.mean(delay))


# ==================================================================================================================== #
# Whole-chip runs started in lock: the ten cycles, and the whole-transistor settling run
# ==================================================================================================================== #
def chip_deck(band, tail_en, n, nodes, v_tune, v_caps, vectors, ref_delay=1.0, cpen="pwl(0 0 1 0)"):
    vdd = sr.corner()["vdd"]
    skip = ("outp", "outn", "vcp", "vtune", "xtop.xlf.nz")
    return SHAPER + KLU + f"""
VDD vdd 0 {vdd}
{TOP.format(ref='ref_p')}
{controls(vdd, n, tail_en, band, ICP_CODE, cpen, 0)}
{PHY_LOADS}
Vref refi 0 pulse(0 {vdd} {ref_delay:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})
xsr refi ref_p vdd 0 bench_shaper
Vprobe probei 0 pulse(0 {vdd} 1n 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})
xsp probei probe vdd 0 bench_shaper
Cwp probe 0 20f
{nodeset_lines(nodes, skip=skip)}
.ic v(vtune)={v_tune:.6f} v(vcp)={v_caps:.6f} v(xtop.xlf.nz)={v_caps:.6f} v(outp)={vdd + 0.05:.4f} v(outn)={vdd - 0.05:.4f}
.save {' '.join(vectors)}
"""


def place_ref(fb_edges, vco_period, n, t_now, phase_err, t_shaper):
    """REF's first edge (the ideal source's delay) and the pump enable for a run whose compared cycles start
    at REF's second edge, phase_err ahead of a feedback edge. The next feedback edges are the last one plus
    whole multiples of N VCO periods. REF's first edge clears the PFD (earlier FB edges left DN set) and the
    pump is enabled half a period later."""
    fb_edges = np.asarray(fb_edges, dtype=float)
    if len(fb_edges) == 0 or not (vco_period > 0) or not np.all(np.isfinite(fb_edges)):
        raise ms.MeasureError("no feedback edge or no VCO period to place REF by")
    period = n * vco_period
    k = 1
    while fb_edges[-1] + k * period - TREF - phase_err - t_shaper < t_now + 0.5e-9:
        k += 1
    t_fb = fb_edges[-1] + k * period
    t_ref1 = t_fb - TREF - phase_err - t_shaper
    return t_ref1 - 15e-12, t_ref1 + TREF / 2, t_fb


def check_start(vtune_at, v_lock, err0, phase_err):
    """The compared cycles must start in lock: VTUNE at the fitted lock voltage, FB phase_err late."""
    if abs(vtune_at - v_lock) > START_TOL_V:
        raise ms.MeasureError(f"VTUNE {vtune_at:.4f} V at the first compared edge, fitted lock voltage "
                              f"{v_lock:.4f} V: not started in lock")
    if abs(err0 - phase_err) > START_TOL_S:
        raise ms.MeasureError(f"first compared edge error {err0 * 1e12:.1f} ps, placed at {phase_err * 1e12:.0f} ps")


def preroll(s, n, phase_err, vectors):
    """The pre-roll of a whole-chip run in session s, pump off and REF low: REF's delay and the pump enable that
    place REF phase_err ahead of a coming FB edge (place_ref), from the VCO's measured period and the shaper
    probe's delay."""
    vdd = sr.corner()["vdd"]
    step = vco_step(n)
    start_tran(s, TEN_PREROLL, f"tran {step / 5:.4g} 20u 0 {step:.4g}", vectors)
    w = s.fetch(vectors)
    t = w["time"]
    tv = ms.crossings(t, w["v(outp)"] - w["v(outn)"], 0.0, "rise")
    tv = tv[tv > TEN_PREROLL - 4e-9]
    if len(tv) < 8:
        raise ms.MeasureError(f"the VCO has not started by {TEN_PREROLL * 1e9:.0f} ns")
    t_fb = ms.crossings(t, w["v(fb)"], vdd / 2, "rise")
    t_probe = ms.crossings(t, w["v(probe)"], vdd / 2, "rise")
    if len(t_probe) < 1:
        raise ms.MeasureError("the shaper probe gave no edge")
    t_shaper = t_probe[0] - 1e-9 - 15e-12
    ref_delay, t_en, t_fb_first = place_ref(t_fb, float(np.mean(np.diff(tv))), n, s.now(), phase_err, t_shaper)
    return w, dict(ref_delay=ref_delay, t_en=t_en, t_fb_first=t_fb_first, fb_edges=t_fb,
                   fb_period=n * float(np.mean(np.diff(tv))))


def ref_pulse(vdd, delay):
    return f"0 {vdd} {delay:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g}"


def cpen_pwl(vdd, t_en):
    return f"0 0 {t_en:.6g} 0 {t_en + 20e-12:.6g} {vdd} 1 {vdd}"


PREROLL_VECTORS = ["v(outp)", "v(outn)", "v(fb)", "v(probe)"]


def aligned_run(band, tail_en, n, nodes, v_start, push, phase_err, t_run, folder, vectors, kind):
    """pll_top from its DC point with VTUNE at v_start, pump off: after a pre-roll the run is stopped, REF is
    placed phase_err ahead of a coming FB edge from the VCO's measured period, the pump enable is set, and the
    run resumes for t_run after REF's second edge. VTUNE starts `push` below VCP and C1, so that the VCO's
    start-up brings it to v_start and leaves no relaxation through R3 in the compared cycles.

    Every alter in a paused transient makes ngspice grow without bound (note loop-12), so this form is kept
    for short runs only."""
    vdd = sr.corner()["vdd"]
    vectors = list(dict.fromkeys(PREROLL_VECTORS + list(vectors)))
    text = sr.deck(chip_deck(band, tail_en, n, nodes, v_start - push, v_start, vectors), kind, sr.CELLS,
                   pll_top=True, op_aid=True)
    with sr.Session(text, folder, "chip", kind=kind) as s:
        w, place = preroll(s, n, phase_err, vectors)
        s.cmd(f"alter @vref[pulse] = [ {ref_pulse(vdd, place['ref_delay'])} ]")
        s.cmd(f"alter @vcpen[pwl] = [ {cpen_pwl(vdd, place['t_en'])} ]")
        s.tran_until(place["t_fb_first"] + t_run)
        part = s.fetch(vectors)
    w = {k: np.concatenate([w[k], part[k][1:]]) for k in w}
    return w, place["t_en"], place["fb_period"]


def ten_cycles(band, tail_en, n, nodes, v_lock, push, fit, folder):
    vdd = sr.corner()["vdd"]
    w, t_en, fb_period = aligned_run(band, tail_en, n, nodes, v_lock, push, PHASE_TEN, 10 * TREF + 0.5e-9,
                                     folder, ["v(ref_p)", "v(vtune)", "i(vdd)"], "ten cycles")
    res = analyse_ten(w, vdd, n, t_en, fit)
    check_start(res["v_at"][0], v_lock, res["errs"][0], PHASE_TEN)
    res.update(fb_period=fb_period, sim_s=float(w["time"][-1]))
    return res


def mean_before(t, v, times, width):
    """Mean of v over [x - width, x] for each x of times (the 2 f0 ripple on VTUNE averaged out)."""
    t, v = ms.samples(t, v)
    out = []
    for x in np.atleast_1d(np.asarray(times, dtype=float)):
        if not (width > 0) or x - width < t[0] or x > t[-1]:
            raise ms.MeasureError(f"no {width:.3g} s of waveform before {x:.4g} s")
        sel = (t > x - width) & (t < x)
        tt = np.concatenate([[x - width], t[sel], [x]])
        vv = np.concatenate([[np.interp(x - width, t, v)], v[sel], [np.interp(x, t, v)]])
        out.append(np.trapezoid(vv, tt) / width)
    return np.array(out)


def analyse_ten(w, vdd, n, t_en, fit):
    t = w["time"]
    vdiff = w["v(outp)"] - w["v(outn)"]
    tv = ms.crossings(t, vdiff, 0.0, "rise")
    tf = ms.crossings(t, w["v(fb)"], vdd / 2, "rise")
    tr = ms.crossings(t, w["v(ref_p)"], vdd / 2, "rise")
    tr = tr[tr > t_en]
    tf = tf[tf > t_en]
    if len(tr) < 11 or len(tf) < 11:
        raise ms.MeasureError(f"{len(tr)} reference and {len(tf)} feedback edges after the pump is enabled")
    tr, tf = tr[:11], tf[:11]
    errs = ms.edge_errors(tr, tf)
    counts = ms.cycle_counts(tv, tf)
    cnt_err = ms.count_error(counts, n)
    kv = float(np.polyval(np.polyder(fit["coef"]), w["v(vtune)"][0]))
    sign = ms.cancel_sign(errs[0] > 0, kv)
    cycles = len(tv[(tv > tr[0]) & (tv <= tr[-1])])
    v_at = mean_before(t, w["v(vtune)"], tr - 0.5e-9, 2 * (tr[-1] - tr[0]) / cycles)
    corr = ms.correction(v_at[0], v_at[-1], sign)
    p = ms.average_power(t, w["i(vdd)"], vdd, tr[0], tr[-1])
    return dict(count_err=cnt_err, counts=counts, correction=corr, power=p, errs=errs, v_at=v_at)


FULL_VECTORS = ["v(ref_p)", "v(fb)", "v(vtune)"]


def full_deck(band, tail_en, n, nodes, push, place, t_end, vectors=FULL_VECTORS):
    """The whole-transistor run's deck: the placement run's deck with REF and the pump enable defined from the
    start, and its transient to t_end."""
    vdd = sr.corner()["vdd"]
    step = vco_step(n)
    body = chip_deck(band, tail_en, n, nodes, vdd / 2 - push, vdd / 2, vectors,
                     ref_delay=place["ref_delay"], cpen=f"pwl({cpen_pwl(vdd, place['t_en'])})")
    return sr.deck(body + f".tran {step / 5:.4g} {t_end:.6g} 0 {step:.4g}\n", "whole-transistor settling run",
                   sr.CELLS, pll_top=True, op_aid=True)


def placement_run(band, tail_en, n, nodes, push, folder):
    """The short first run of the whole-transistor settling run: pre-roll from VTUNE = VMID, FB 1 ns late."""
    vdd = sr.corner()["vdd"]
    text = sr.deck(chip_deck(band, tail_en, n, nodes, vdd / 2 - push, vdd / 2, PREROLL_VECTORS), "REF placement",
                   sr.CELLS, pll_top=True, op_aid=True)
    with sr.Session(text, folder, "place", kind="REF placement") as s:
        _, place = preroll(s, n, PHASE_STEP, PREROLL_VECTORS)
    return place


def check_repeat(fb_first, fb_again, tol=REPEAT_TOL):
    """The fresh run starts from the same DC point and deck, so its first FB edge must be the placement run's."""
    fb_first, fb_again = np.asarray(fb_first, dtype=float), np.asarray(fb_again, dtype=float)
    if len(fb_first) == 0 or len(fb_again) == 0:
        raise ms.MeasureError("no FB edge in the placement run or in the whole-transistor run")
    diff = float(abs(fb_again[0] - fb_first[0]))
    if diff > tol:
        raise ms.MeasureError(f"first FB edge at {fb_again[0] * 1e9:.4f} ns in the whole-transistor run, "
                              f"{fb_first[0] * 1e9:.4f} ns in the placement run: the runs differ")
    return diff


def full_run(band, tail_en, n, nodes, push, folder, t_settle):
    """The whole-transistor settling run: every block, VTUNE at VMID, FB 1 ns late, 50 steps a VCO cycle. A
    placement run places REF, then one batch run with every source in its deck writes its vectors to disk."""
    vdd = sr.corner()["vdd"]
    folder = Path(folder)
    t0 = time.time()
    place = placement_run(band, tail_en, n, nodes, push, folder / "place")
    t_end = place["t_fb_first"] + t_settle
    say(f"run: REF placed at {place['ref_delay'] * 1e9:.4f} ns, pump enabled at {place['t_en'] * 1e9:.4f} ns; "
        f"whole-transistor run to {t_end * 1e6:.4f} us")
    sr.run_timed(full_deck(band, tail_en, n, nodes, push, place, t_end), folder / "run", "full",
                 kind="whole-transistor settling run", sim_s=t_end, raw="full.raw")
    w = sr.read_raw(folder / "run" / "full.raw", FULL_VECTORS)
    if w["time"][-1] < t_end - 1e-12:
        raise ms.MeasureError(f"the whole-transistor run ended at {w['time'][-1]:.4g} s, before {t_end:.4g} s")
    tr = ms.crossings(w["time"], w["v(ref_p)"], vdd / 2, "rise")
    tf = ms.crossings(w["time"], w["v(fb)"], vdd / 2, "rise")
    repeat = check_repeat(place["fb_edges"], tf)
    tr = tr[tr > place["t_en"]]
    err = ms.edge_errors(tr, tf, slips=True)
    since = settled_from(tr, err)
    np.savetxt(folder / "errors.txt", np.column_stack([tr, err]), header="REF edge (s), FB - REF (s)")
    return dict(lock_err=ms.lock_error(tr, tf, tr[-1], T_HOLD), wall=time.time() - t0, t_end=float(w["time"][-1]),
                t_settled=since - place["t_en"], held=held(tr, err), repeat=repeat, t_ref=tr, err=err,
                t_en=place["t_en"], w=w)


def plot_full(res, band, tail, n, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    w = res["w"]
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    k = max(1, len(w["time"]) // 20000)
    ax[0].plot(w["time"][::k] * 1e6, w["v(vtune)"][::k], lw=0.7)
    ax[0].set_ylabel("VTUNE (V)")
    ax[1].plot(res["t_ref"] * 1e6, res["err"] * 1e12, ".", ms=2)
    ax[1].axhline(25, color="r", lw=0.6)
    ax[1].axhline(-25, color="r", lw=0.6)
    ax[1].set_ylabel("FB - REF edge (ps)")
    ax[1].set_xlabel("time (us)")
    ax[1].set_ylim(min(-300.0, 1.1e12 * float(np.min(res["err"]))), 1100)
    for axis in ax:
        axis.axvline(res["t_en"] * 1e6, color="g", lw=0.6)
    fig.suptitle(f"whole-transistor settling run, {sr.corner()['point']}, tail {tail}, N = {n}, band {band} "
                 f"(benches/loop.py --full): lock_err {res['lock_err'] * 1e12:.1f} ps\ngreen: pump enabled",
                 fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


# ==================================================================================================================== #
# Block figures for the phase-domain model, measured in this bench
# ==================================================================================================================== #
LF_GROUPS = ("R1", "C1", "C2", "R3", "C3")


def lf_devices(netlist):
    """The lf subcircuit's R1, C1, C2, R3, C3 device lines, grouped: parts of a name (XC1A, XC1B, ...) are
    parallel capacitors or series resistors. Any group missing is an error."""
    m = re.search(r"^\.subckt\s+lf\s+(.*?)$(.*?)^\.ends", netlist, re.M | re.S | re.I)
    if not m:
        raise sr.SimError("subcircuit lf not found in the netlist")
    groups = {g: [] for g in LF_GROUPS}
    for line in m.group(2).splitlines():
        d = re.match(r"^X(R1|C1|C2|R3|C3)[A-Za-z]?\s+\S+\s+\S+\s+(?:\S+\s+)?((?:rppd|rhigh|rsil|cap_cmim)\b[^$;\n]*)",
                     line.strip(), re.I)
        if d:
            groups[d.group(1).upper()].append(d.group(2).strip())
    empty = [g for g, v in groups.items() if not v]
    if empty:
        raise sr.SimError(f"subcircuit lf has no device for {empty}")
    return groups


def filter_values(folder):
    """R1, C1, C2, R3, C3 of the filter at the corner: each device alone by .ac (R at 1 kHz, C at 1 MHz)."""
    groups = lf_devices(sr.netlist_text(["lf"]))
    lines, names = [], []
    for g, parts in groups.items():
        for i, model in enumerate(parts):
            node = f"n{g.lower()}_{i}"
            inst = (f"X{g}_{i} {node} 0 0 {model}" if model.lower().startswith("r") else f"X{g}_{i} {node} 0 {model}")
            lines += [f"V{g}_{i} {node} 0 dc 0 ac 1", inst]
            names.append((g, i))
    ctl = []
    for f_ac, kind in ((1e3, "r"), (1e6, "c")):
        ctl.append(f"ac lin 1 {f_ac:g} {f_ac:g}")
        for g, i in names:
            if g[0].lower() == kind:
                expr = (f"real(-1/i(v{g}_{i}))" if kind == "r" else
                        f"imag(-i(v{g}_{i}))/{2 * np.pi * f_ac:.10g}")
                ctl += [f"let {g}_{i} = {expr}", f"print {g}_{i}"]
    body = "\n".join(lines) + "\n.control\n" + "\n".join(ctl) + "\n.endc\n"
    r = sr.run_timed(sr.deck(body, "filter devices at the corner", ["lf"], op_aid=True), folder, "lf",
                     expect=[f"{g}_{i}" for g, i in names], kind="block figures")
    out = {}
    for g in LF_GROUPS:
        vals = [r[f"{g}_{i}".lower()] for gg, i in names if gg == g]
        out[g] = float(sum(vals))
    return out


def aided(text):
    """A finished deck of another bench with the solver aid after its title line."""
    title, rest = text.split("\n", 1)
    if sr.OP_AID in rest:
        return text
    return f"{title}\n{sr.OP_AID}\n{rest}"


def pump_figures(vdd, folder):
    """Icp up and down over the window (through the bias block) and the net charge per reference cycle at
    zero phase error at 0.35 V, VMID and 0.85 V (pfd driving cp, VCP behind the filter)."""
    import pump
    folder = Path(folder)
    sweep = folder / "sweep"
    sr.run_timed(aided(pump.sweep_deck(ICP_CODE, vdd, sweep)), sweep, "sweep", ["swept"], kind="block figures")
    w = sr.read_wrdata(sweep / "sweep.dat", ["iup", "idn"])
    pts = [0.35, vdd / 2, 0.85]
    # Cycles 6 to 10 are averaged in place of 8 to 20 to halve the cost: the charge reads about 10 % low
    # (1.07 against 1.17 fC at VMID, tt), which moves the model's static offset by under 1 ps. A largest step of
    # 10 ps in place of the pump bench's 5 ps halves it again and left the loop bench's figures at tt as they
    # were, but for step_err (7.02 to 7.03 %, note loop-15).
    decks = [KLU + offset_deck(v, 0.0, vdd, False, "filter", cycles=CHARGE_CYCLES, max_step=CHARGE_STEP)
             for v in pts]
    jobs = [(sr.deck(text, "pump charge at zero error", PUMP_CELLS, op_aid=True), folder / f"charge{i}", "off",
             ["iavg"]) for i, text in enumerate(decks)]
    with ThreadPoolExecutor(max_workers=max(1, min(sr.workers() - 2, 3))) as ex:
        got = list(ex.map(lambda j: sr.run_timed(*j, kind="block figures"), jobs))
    charge = [r["iavg"] * TREF for r in got]
    force = folder / "force"
    sr.run_timed(aided(pump.force_deck(vdd, force)), force, "force", ["voff"], kind="block figures")
    wf = sr.read_wrdata(force / "force.dat", ["vout", "vm"])
    r_th, _, _ = pump.thevenin(wf)
    v_th = float(wf["vout"][int(np.argmin(np.abs(wf["time"])))])
    return dict(vcp_v=list(map(float, w["time"])), up_a=list(map(float, w["iup"])), dn_a=list(map(float, w["idn"])),
                charge_v=pts, charge_c=charge, v_th=v_th, r_th=float(r_th))


BLOCK_KEYS = ("corner", "source", "fref_hz", "vdd_v", "vmid_v", "window_v", "vco", "divider", "pump", "pfd",
              "filter", "vforce")


def block_figures(corner, source, vdd, vmid, tail, band, fit, load, n, n_meas, counts_ok, pump, pfd, lf):
    """The block figures in the shared format. The VCO's f(VTUNE) is the phase accumulator's own (the fit
    through the staircase, continued on its end tangents) on a 10 mV grid over the window, in the landing
    band and mode alone; every other band is null."""
    lo, hi = 0.25, vdd - 0.25
    grid = np.round(np.arange(lo, hi + 1e-9, 0.01), 4)
    f_band = [float(x) for x in accumulator_f(fit, grid)]
    bands = {m: [None] * 8 for m in MODES.values()}
    bands[tail][band] = f_band
    v = np.asarray(load["vtune"], dtype=float)
    return dict(
        corner=corner, source=source, fref_hz=FREF, vdd_v=vdd, vmid_v=vmid, window_v=[lo, hi],
        vco={"vtune_v": [float(x) for x in grid], "f_hz": bands, "band": band, "mode": tail,
             "staircase_vtune_v": [float(x) for x in fit["vts"]], "staircase_f_hz": [float(x) for x in fit["f"]]},
        divider={"ratio_ok": bool(counts_ok), "n_measured": {str(n): int(n_meas)}},
        pump={"icp_code": ICP_CODE, "vcp_v": pump["vcp_v"], "up_a": pump["up_a"], "dn_a": pump["dn_a"],
              "charge_v": [float(x) for x in pump["charge_v"]], "charge_c": [float(x) for x in pump["charge_c"]]},
        pfd={"reset_s": pfd[0], "delay_s": pfd[1]},
        filter={"r1_ohm": lf["R1"], "c1_f": lf["C1"], "c2_f": lf["C2"], "r3_ohm": lf["R3"], "c3_f": lf["C3"],
                "c_vtune_f": {"vtune_v": [float(x) for x in v],
                              "c_f": [float(x) for x in np.polyval(load["coef"], v)]}},
        vforce={"v_th_v": pump["v_th"], "r_th_ohm": pump["r_th"]},
    )


def check_block_figures(params):
    missing = [k for k in BLOCK_KEYS if k not in params]
    if missing:
        raise ms.MeasureError(f"block figures lack {missing}")
    return params


# ==================================================================================================================== #
# Step response against the model, and the logic's lock flag
# ==================================================================================================================== #
def step_error_pct(sim_err, model_err, step=PHASE_STEP):
    """Largest model-to-simulation difference of the error sequence per reference edge, in % of the step."""
    a = np.asarray(sim_err, dtype=float)
    b = np.asarray(model_err, dtype=float)
    if a.ndim != 1 or a.shape != b.shape or len(a) < 2:
        raise ms.MeasureError(f"error sequences of {a.shape} and {b.shape} edges can't be compared")
    if not (np.all(np.isfinite(a)) and np.all(np.isfinite(b))):
        raise ms.MeasureError("an error sequence holds a value that is not finite")
    if not step > 0:
        raise ms.MeasureError("the phase step must be positive")
    return float(100.0 * np.max(np.abs(a - b)) / step)


def model_step_response(params, tail, n, band, vtune0, step, edges, v_c1):
    """model.lock.step_response, imported only when needed; its absence is a failure of the bench."""
    if str(sr.ROOT) not in sys.path:
        sys.path.insert(0, str(sr.ROOT))
    try:
        from model import lock
    except ImportError as e:
        raise Missing(f"step_err_pct: model/lock.py can't be imported ({e})")
    if not hasattr(lock, "step_response"):
        raise Missing("step_err_pct: model/lock.py has no step_response")
    try:
        out = np.asarray(lock.step_response(params, tail, n, band, vtune0, step, edges, v_c1), dtype=float)
    except Exception as e:      # a refusal by the model (its block check) leaves step_err without a figure
        raise Missing(f"step_err_pct: model/lock.py's step_response failed: {type(e).__name__}: {e}")
    if out.shape != (edges,):
        raise ms.MeasureError(f"model step response of shape {out.shape}, {edges} edges asked for")
    return out


# ==================================================================================================================== #
# Report
# ==================================================================================================================== #
def plot_settling(res, band, tail, n, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    w = res["w"]
    c = sr.corner()
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    k = max(1, len(w["time"]) // 20000)
    ax[0].plot(w["time"][::k] * 1e6, w["v(vtune)"][::k], lw=0.7)
    ax[0].set_ylabel("VTUNE (V)")
    for axis in ax:
        axis.axvline(res["t_rel"] * 1e6, color="g", lw=0.6)
        if np.isfinite(res["t_flag"]):
            axis.axvline((res["t_rel"] + res["t_flag"]) * 1e6, color="m", lw=0.6)
    ax[1].plot(res["t_ref_all"] * 1e6, res["err_all"] * 1e12, ".", ms=2, label="settling run")
    if res.get("model") is not None:
        ax[1].plot(res["t_ref_all"] * 1e6, res["model"] * 1e12, "-", lw=0.7, label="model")
        ax[1].legend(fontsize=7)
    ax[1].axhline(25, color="r", lw=0.6)
    ax[1].axhline(-25, color="r", lw=0.6)
    ax[1].set_ylabel("FB - REF edge (ps)")
    ax[1].set_xlabel("time (us)")
    ax[1].set_ylim(min(-300.0, 1.1e12 * float(np.min(res["err_all"]))), 1100)
    fig.suptitle(f"settling run, {c['point']}, tail {tail}, N = {n}, band {band} (benches/loop.py, schematic): "
                 f"lock_err {res['lock_err'] * 1e12:.1f} ps, locked {res['locked']}\n"
                 f"green: pump enabled by pll_ctrl, magenta: lock flag up", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def cost_lines(ledger, extra=None):
    rows = dict(ledger)
    if extra:
        rows.update(extra)
    out = []
    for kind, r in rows.items():
        ns = f"{r['sim_s'] * 1e9:.0f} ns" if r["sim_s"] else "-"
        out.append(f"run: cost, {kind}: {r['runs']} run(s), {ns} simulated, {r['cpu_s']:.0f} core-s, "
                   f"{r['wall_s']:.0f} s wall")
    total = sum(r["cpu_s"] for r in rows.values())
    out.append(f"run: cost, all runs: {total:.0f} core-s ({total / 60:.1f} core-minutes)")
    return out


def main():
    ap = argparse.ArgumentParser(description="closed-loop bench on pll_top")
    ap.add_argument("--tail", choices=["filter", "fallback"], required=True)
    ap.add_argument("--n", type=int, required=True)
    ap.add_argument("--full", action="store_true", help="whole-transistor settling run instead")
    ap.add_argument("--plot", help="write the settling run's PNG here")
    ap.add_argument("--band-offset", type=int, default=0, help="preset this many codes off the chosen band")
    ap.add_argument("--cap-us", type=float, default=T_CAP * 1e6, help="settling run length after release at most")
    ap.add_argument("--full-us", type=float, default=4.0, help="whole-transistor settling run length")
    ap.add_argument("--blocks", help="write the block figures (JSON) here")
    a = ap.parse_args()
    tail_en = 1 if a.tail == "filter" else 0
    c = sr.corner()
    vdd = c["vdd"]
    root = sr.run_dir()
    t_start = time.time()
    missing = []
    say(f"run: loop bench, corner {c['point']}, tail {a.tail}, N = {a.n}; every block is its schematic but "
        f"quadgen, which is its {sr.netlist_kind('quadgen')} netlist")

    # band placement
    cpu0, wall0 = sr.children_cpu(), time.time()
    placed, fmid = choose_band(tail_en, a.n, root / "bands")
    sr.charge(f"band placement ({len(fmid)} bands, vco bench circuit)", sr.children_cpu() - cpu0,
              time.time() - wall0, simulated_in(root / "bands" / f"band{b}" for b in fmid))
    say("run: band placement, VCO alone (benches/vco.py measure_fv), f(VMID): "
        + ", ".join(f"band {b}: {f / 1e9:.4f} GHz" for b, f in sorted(fmid.items())) + f"; nearest band {placed}")

    # operating point, VTUNE load
    nodes = operating_point(placed, tail_en, a.n, root / "op")
    load = vtune_load(placed, tail_en, a.n, nodes, root / "ac")
    say("run: VTUNE load by .ac at the DC point (tank at rest), VCO's part: " + ", ".join(
        f"{v:.3f} V: {cv * 1e12:.3f} pF" for v, cv in zip(load["vtune"], load["c_vco"]))
        + f"; quartic fit within {load['resid'] * 1e15:.1f} fF")
    imid = int(np.argmin(np.abs(load["vtune"] - vdd / 2)))
    say(f"c_vtune_vco_pf = {load['c_vco'][imid] * 1e12:.4f}")
    say(f"c_vtune_total_pf = {load['c_total'][imid] * 1e12:.4f}")
    say(f"r3_ohm = {load['r3']:.1f}")

    # band check and staircase
    stair = staircase(placed, tail_en, a.n, nodes, load, band_step(fmid), root / "stair", a.band_offset)
    band = stair["band"]
    say(f"run: band check on pll_top, VCP at VMID, f referred to VMID at {KVCO_GUESS / 1e6:.0f} MHz/V: " + ", ".join(
        f"band {b}: {at_vmid(pt, vdd / 2) / 1e9:.5f} GHz (VTUNE {pt[0]:.4f} V)" for b, pt in sorted(stair["checked"].items()))
        + f"; nearest band on pll_top {stair['nearest']}, on the VCO alone {placed}")
    say(f"band_shift = {stair['nearest'] - placed}")
    if a.band_offset:
        say(f"run: band preset {a.band_offset:+d} from pll_top's nearest band {stair['nearest']}")
    say(f"landing_band = {band}")
    fit = fit_landing(stair["points"], a.n)
    say("run: staircase on pll_top, VCP held, f paired with the measured VTUNE: " + ", ".join(
        f"{v:.4f} V: {f / 1e9:.5f} GHz" for v, f in stair["points"])
        + f"; quadratic fit within {fit['resid'] / 1e6:.2f} MHz")
    say(f"run: FBC rises {stair['fbc']['lead']:.2f} VCO cycles before FB and is high for {stair['fbc']['high']:.2f}")
    say(f"vtune_lock_v = {fit['v_lock']:.4f}")
    say(f"kvco_lock_mhz_per_v = {fit['kvco'] / 1e6:.2f}")
    counts = stair["counts"]
    if len(counts) < 2 or np.any(counts != counts[0]):
        raise ms.MeasureError(f"the divider's ratio is not steady in the staircase: {list(counts)}")
    n_meas = int(counts[0])
    say(f"run: divider on transistors, staircase run: {len(counts)} feedback periods of {n_meas} VCO cycles")
    say(f"divider_ratio = {n_meas}")

    if a.full:
        res = full_run(band, tail_en, a.n, nodes, stair["push"], root / "full", a.full_us * 1e-6)
        say(f"run: whole-transistor settling run (every block, {a.full_us:g} us, 50 steps a VCO cycle); its first "
            f"FB edge {res['repeat'] * 1e15:.0f} fs from the placement run's")
        say(f"lock_err_ps = {res['lock_err'] * 1e12:.2f}")
        if not res["held"]:
            say(f"run: the edge error did not hold within {LOCK_TOL * 1e12:.0f} ps for {T_HOLD * 1e6:g} us")
        if np.isfinite(res["t_settled"]):
            say(f"settle_us = {res['t_settled'] * 1e6:.3f}")
        plot_full(res, band, a.tail, a.n, a.plot or root / "full" / f"lock_full_{c['point']}_{a.tail}.png")
        say(f"full_run_minutes = {res['wall'] / 60:.1f}")
        for line in cost_lines(sr.ledger_by_kind()):
            say(line)
        return 0

    # settling run, ten cycles and block figures side by side
    with ThreadPoolExecutor(max_workers=min(sr.workers(), 3)) as ex:
        f_settle = ex.submit(settling_run, fit, load, n_meas, stair["fbc"], tail_en, a.n, band,
                             float(nodes["xtop.vmid"]), root / "settle",
                             a.cap_us * 1e-6)
        f_ten = ex.submit(ten_cycles, band, tail_en, a.n, nodes, fit["v_lock"], stair["push"], fit,
                          root / "ten")
        f_pump = ex.submit(pump_figures, vdd, root / "blocks")
        f_lf = ex.submit(filter_values, root / "blocks")
        res = f_settle.result()
        ten = f_ten.result()
        pump = f_pump.result()
        lf = f_lf.result()

    t_run = res["t_ref_all"][-1] - res["t_rel"]
    say(f"run: settling run (transistor bias, pfd, cp, lf; pll_ctrl by d_cosim from reset with manual band "
        f"and a BIAS wait of {BIAS_WAIT} REF cycles, outputs ramped over {res['ramp'] * 1e12:.0f} ps, filter from VMID; "
        f"phase accumulator from the staircase fit, VTUNE loaded by the fitted C(VTUNE); FB "
        f"{PHASE_STEP * 1e9:.0f} ns late), pump enabled by the logic at {res['t_rel'] * 1e6:.3f} us, stopped "
        f"{t_run * 1e6:.2f} us later, once the edge error had held within {HOLD_TOL * 1e12:.0f} ps for "
        f"{T_HOLD * 1e6:g} us with the lock flag up, or at its cap")
    if np.isfinite(res["t_flag"]):
        say(f"run: lock flag up {res['t_flag'] * 1e6:.3f} us after the pump was enabled")
    if res["capped"]:
        say(f"run: settling run reached its cap of {a.cap_us:.1f} us "
            + ("with the edge error held within 25 ps for 1 us" if res["held"] else
               "without holding within 25 ps for 1 us"))
    if not res["held"] and res["lock_err"] <= LOCK_TOL:
        missing.append(f"lock_err_ps: the settling run never held within 25 ps for 1 us, so its "
                       f"{res['lock_err'] * 1e12:.2f} ps is no pass")
    else:
        say(f"lock_err_ps = {res['lock_err'] * 1e12:.2f}")
    if np.isfinite(res["t_settled"]):
        say(f"settle_us = {res['t_settled'] * 1e6:.3f}")
    say(f"locked = {res['locked']}")
    say(f"vtune_settled_v = {res['vtune_end']:.4f}")
    say(f"run: at release VTUNE {res['vtune0']:.4f} V and C1 {res['v_c1']:.4f} V (the model starts from both)")
    say(f"run: ten reference cycles on transistors alone (spice/pll_top.sp), started in lock at VTUNE "
        f"{ten['v_at'][0]:.4f} V, FB {ten['errs'][0] * 1e12:.1f} ps late, FB period in the pre-roll "
        f"{(ten['fb_period'] / TREF - 1) * 1e6:+.0f} ppm from 8 ns")
    say(f"run: ten cycles, counts {[int(x) for x in ten['counts']]}, FB-REF errors (ps) "
        + " ".join(f"{e * 1e12:.1f}" for e in ten["errs"]))
    say(f"count_err = {ten['count_err']:.0f}")
    say(f"correction_mv = {ten['correction'] * 1e3:.3f}")
    say(f"power_mw = {ten['power'] * 1e3:.3f}")

    # block figures and the model's step response
    pfd = pfd_timing(res["w"], vdd, res["t_ref_all"][-1] - 0.2e-6)
    source = (f"python3 benches/loop.py --tail {a.tail} --n {a.n}"
              + (f" --band-offset {a.band_offset}" if a.band_offset else "")
              + f", corner {c['point']}; schematic figures measured in that run")
    params = check_block_figures(block_figures(c["point"], source, vdd, float(nodes["xtop.vmid"]), a.tail, band, fit,
                                               load, a.n, n_meas, True, pump, pfd, lf))
    (root / f"blocks_{a.tail}.json").write_text(json.dumps(params, indent=1))
    if a.blocks:
        Path(a.blocks).write_text(json.dumps(params, indent=1))
    say(f"run: block figures written to {root / f'blocks_{a.tail}.json'}")
    res["model"] = None
    try:
        model = model_step_response(params, a.tail, a.n, band, res["vtune0"], float(res["err_all"][0]),
                                    len(res["err_all"]), res["v_c1"])
        res["model"] = model
        say(f"step_err_pct = {step_error_pct(res['err_all'], model):.2f}")
    except Missing as e:
        missing.append(str(e))
    np.savetxt(root / f"settle_errors_{a.tail}.txt",
               np.column_stack([res["t_ref_all"], res["err_all"],
                                res["model"] if res["model"] is not None else np.full(len(res["err_all"]), np.nan)]),
               header="REF edge (s), FB - REF settling run (s), FB - REF model (s)")

    say(f"run: loop bench took {(time.time() - t_start) / 60:.1f} minutes")
    for line in cost_lines(sr.ledger_by_kind()):
        say(line)
    if a.plot:
        plot_settling(res, band, a.tail, a.n, a.plot)
    if missing:
        for m in missing:
            print(f"loop bench failed: {m}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.SimError, ms.MeasureError) as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)
