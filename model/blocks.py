#!/usr/bin/env python3
# ======================================================================================================================
# blocks.py  Block figures of the phase-domain model at a corner
# ======================================================================================================================
import argparse
import json
import re
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402

# ------------------------------------------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------------------------------------------
FREF          = 125e6
TREF          = 1 / FREF
WINDOW_EDGE   = 0.25          # V from each rail, where VWIN stays low
W_COUNT       = 256           # reference cycles a band-search count
N_VALUES      = (30, 31)
BANDS         = 8
ICP_CODE      = 1
GUESS_BAND    = {31: 2, 30: 5}
KVCO_GUESS    = (380e6, 500e6)  # Hz/V below and above VMID, places the landing-end points before they are measured
BRACKET       = 0.04          # V either side of a landing end
VCO_STEP      = 4.5e-12       # at least 50 steps a cycle up to 4.4 GHz
KICK_A        = 6.5e-3        # 0.65 pC across the tank, near its steady amplitude
VCO_CELLS     = ["vco", "coil", "cmlbuf", "lf"]
PUMP_CELLS    = ["bias", "cp", "lf"]
MODES         = {"filter": 1, "fallback": 0}
CHARGE_POINTS = (0.35, None, 0.85)   # None is VMID

# The tail capacitor's envelope loop rings for about 10 ns after the start, so filter mode runs longer and its
# frequency window spans two periods of that ringing.
VCO_RUN = {1: (14e-9, 6e-9), 0: (10e-9, 3e-9)}


class BlockError(RuntimeError):
    """A block figure that can't be measured."""


def bench(name):
    """A bench module of benches/, imported on first use."""
    import importlib
    return importlib.import_module(name)


def window(vdd):
    return WINDOW_EDGE, vdd - WINDOW_EDGE


def grid(vdd):
    lo, hi = window(vdd)
    return [lo + (hi - lo) * k / 6 for k in range(7)]


# ------------------------------------------------------------------------------------------------------------------
# VCO: frequency against VTUNE, VTUNE behind R3-C3
# ------------------------------------------------------------------------------------------------------------------
def vco_deck(band, tail_en, vcp, vdd):
    # KLU runs these decks in about a fifth less time than the default solver, and the frequencies agree within 1 ppm.
    tstop = VCO_RUN[tail_en][0]
    bits = [(band >> k) & 1 for k in range(3)]
    body = f"""
* supplies and bias stand-ins
Vdd vdd 0 {vdd}
Vddi vddi 0 {vdd}
Iref vddi iref 100u
Ivbn vddi vbn 100u
XMvbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* codes and the pump node
Vb0 b0 0 {bits[0] * vdd}
Vb1 b1 0 {bits[1] * vdd}
Vb2 b2 0 {bits[2] * vdd}
Vten ten 0 {tail_en * vdd}
Vcp vcp 0 {vcp:.5f}

* filter, tank and buffers
Xlf vcp vtune 0 lf
Xvco outp outn ctap vtune iref b0 b1 b2 ten vdd 0 vco
Xcoil outp outn ctap coil
Xbd outp outn dp dn vbn vdd 0 cmlbuf
Xbq outp outn qp qn vbn vdd 0 cmlbuf
Cdp dp 0 15f
Cdn dn 0 15f
Cqp qp 0 15f
Cqn qn 0 15f

* start: one charge kick across the tank, so the run begins near its own amplitude
Ikick outn outp pulse(0 {KICK_A} 50p 10p 10p 100p 1)

.save v(outp) v(outn) v(vtune)
.options method=trap klu
.tran {VCO_STEP} {tstop} 0 {VCO_STEP}
.control
set wr_singlescale
set wr_vecnames
run
wrdata vco.txt v(outp) v(outn) v(vtune)
.endc
"""
    return sr.deck(body, title=f"model vco band {band} tail_en {tail_en} vcp {vcp:.4f}", cells=VCO_CELLS)


def window_mean(t, v, t_from, t_to):
    """Time average of v over [t_from, t_to], trapezoidal, ends interpolated."""
    t, v = ms.samples(t, v)
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise ms.MeasureError("the averaging window lies outside the waveform")
    sel = (t > t_from) & (t < t_to)
    tt = np.concatenate([[t_from], t[sel], [t_to]])
    vv = np.concatenate([[np.interp(t_from, t, v)], v[sel], [np.interp(t_to, t, v)]])
    return float(np.trapezoid(vv, tt) / (t_to - t_from))


def vco_point(w, t_from, min_cycles=15):
    """Tank frequency after t_from and the mean VTUNE over the same whole cycles.

    The start disturbs VTUNE's mean by a few mV for longer than the run, so each frequency is paired with the
    VTUNE actually measured rather than the one set at VCP."""
    t = w["time"]
    v = w["v(outp)"] - w["v(outn)"]
    tc = ms.crossings(t, v, 0.0, "rise")
    tc = tc[tc >= t_from]
    if len(tc) < min_cycles + 1:
        raise ms.MeasureError(f"{len(tc)} tank cycles after {t_from:.3g} s, {min_cycles + 1} needed")
    f = ms.frequency(t, v, 0.0, t_from=t_from, min_cycles=min_cycles)
    return f, window_mean(t, w["v(vtune)"], tc[0], tc[-1])


def code_fill(measured, bands=BANDS):
    """f(VMID) of every band from the measured ones: 1/f^2 is linear in the code (the bank's unit capacitors),
    piecewise between measured bands and along the end segments beyond them."""
    codes = sorted(measured)
    if len(codes) < 2:
        raise BlockError("the band plan needs two measured bands")
    u = np.array([1 / measured[c] ** 2 for c in codes], dtype=float)
    if not np.all(np.isfinite(u)) or np.any(np.diff(u) <= 0):
        raise BlockError(f"measured bands do not fall in frequency with the code: {measured}")
    out = []
    for b in range(bands):
        k = int(np.clip(np.searchsorted(codes, b) - 1, 0, len(codes) - 2))
        c0, c1 = codes[k], codes[k + 1]
        ub = u[k] + (u[k + 1] - u[k]) * (b - c0) / (c1 - c0)
        out.append(float(ub ** -0.5))
    return out


def nearest_band(fmid, target):
    return int(np.argmin(np.abs(np.asarray(fmid) - target)))


def band_step(fmid, band):
    """The larger of the band's steps to its neighbours at VMID (Hz)."""
    steps = [fmid[b] - fmid[b + 1] for b in (band - 1, band) if 0 <= b < len(fmid) - 1]
    if not steps or min(steps) <= 0:
        raise BlockError(f"band {band}: no positive step to a neighbour in {fmid}")
    return max(steps)


def residual(fmid, band, n):
    """Search residual s/2 + q: half the band step and one count (q = N fref / W)."""
    return band_step(fmid, band) / 2 + n * FREF / W_COUNT


def curve_at(v, f, x, reach=0.01):
    """f at VTUNE x from the measured pairs (v, f), piecewise linear; up to `reach` volts beyond the measured
    span along the end segment, which covers the few mV that VTUNE's mean sits off the set VCP."""
    v, f = np.asarray(v, dtype=float), np.asarray(f, dtype=float)
    order = np.argsort(v)
    v, f = v[order], f[order]
    if len(v) < 2 or np.any(np.diff(v) <= 0) or np.any(np.diff(f) <= 0):
        raise BlockError("the tuning curve must rise with VTUNE at distinct points")
    x = np.atleast_1d(np.asarray(x, dtype=float))
    if np.any(x < v[0] - reach) or np.any(x > v[-1] + reach):
        raise BlockError(f"VTUNE {x} lies beyond the measured {v[0]:.4f}..{v[-1]:.4f} V")
    k = np.clip(np.searchsorted(v, x) - 1, 0, len(v) - 2)
    return f[k] + (f[k + 1] - f[k]) * (x - v[k]) / (v[k + 1] - v[k])


def shape_fill(fmid, curves, vgrid, vmid):
    """f on the grid for every band: measured curves where there are, elsewhere f(VMID) of the band moved by the
    change of 1/f^2 with VTUNE of the measured bands (interpolated in code, held beyond them)."""
    codes = sorted(curves)
    du = {}
    for c in codes:
        v, f = curves[c]
        fc = curve_at(v, f, vgrid)
        du[c] = 1 / fc ** 2 - 1 / curve_at(v, f, vmid)[0] ** 2
    table = []
    for b in range(len(fmid)):
        if b in curves:
            table.append([float(x) for x in curve_at(*curves[b], vgrid)])
            continue
        if b <= codes[0]:
            d = du[codes[0]]
        elif b >= codes[-1]:
            d = du[codes[-1]]
        else:
            k = int(np.searchsorted(codes, b)) - 1
            a, c = codes[k], codes[k + 1]
            d = du[a] + (du[c] - du[a]) * (b - a) / (c - a)
        table.append([float(x) for x in (1 / fmid[b] ** 2 + d) ** -0.5])
    return table


def landing_points(fmid, band, n, vdd):
    """VCP points for a landing band: the window edges, VMID, and a pair about each estimated landing end."""
    lo, hi = window(vdd)
    vmid = vdd / 2
    r = residual(fmid, band, n)
    pts = {lo, vmid, hi}
    for end in (vmid - r / KVCO_GUESS[0], vmid + r / KVCO_GUESS[1]):
        pts |= {float(np.clip(end - BRACKET, lo + 0.01, hi - 0.01)), float(np.clip(end + BRACKET, lo + 0.01, hi - 0.01))}
    return sorted(round(p, 4) for p in pts)


def vco_jobs(points, folder):
    vdd = sr.corner()["vdd"]
    return [(vco_deck(b, te, v, vdd), Path(folder) / f"vco_b{b}_t{te}_{round(v * 1e4):05d}", "vco", ())
            for b, te, v in points]


def vco_read(points, jobs):
    out = {}
    for key, job in zip(points, jobs):
        w = sr.read_wrdata(job[1] / "vco.txt", ["v(outp)", "v(outn)", "v(vtune)"])
        try:
            out[key] = vco_point(w, VCO_RUN[key[1]][1])
        except ms.MeasureError as e:
            raise BlockError(f"vco band {key[0]} tail_en {key[1]} VCP {key[2]:.3f} V: {e}")
    return out


def mids_of(got, tail_en, vmid):
    return {b: got[(b, t, v)][0] for (b, t, v) in got if t == tail_en and v == vmid}


def vco_tables(got, plan, vdd):
    """The shared format's vco table and the landing bands' own curves from the measured points."""
    vmid = vdd / 2
    vgrid = grid(vdd)
    vco = {"vtune_v": vgrid, "f_hz": {}}
    landing = {}
    for mode, te in MODES.items():
        mids = mids_of(got, te, vmid)
        curves = {}
        for b in {plan[(mode, n)] for n in N_VALUES}:
            pairs = sorted((got[k][1], got[k][0]) for k in got if k[0] == b and k[1] == te)
            curves[b] = ([p[0] for p in pairs], [p[1] for p in pairs])
            mids[b] = float(curve_at(*curves[b], vmid)[0])
        fmid = code_fill(mids)
        vco["f_hz"][mode] = shape_fill(fmid, curves, vgrid, vmid)
        landing[mode] = {str(n): {"band": plan[(mode, n)], "vtune_v": curves[plan[(mode, n)]][0],
                                  "f_hz": curves[plan[(mode, n)]][1]} for n in N_VALUES}
        landing[mode]["measured_bands"] = sorted({int(b) for b, t, v in got if t == te})
    return vco, landing


SMALL = ("pump_sweep", "pump_charge", "vforce", "divider", "filter", "vtune_load", "z")


# ------------------------------------------------------------------------------------------------------------------
# Pump, PFD, VFORCE, divider
# ------------------------------------------------------------------------------------------------------------------
# Each small measurement is a pair: jobs(folder) gives the decks, read(folder, results) the figures, so that
# every deck of the corner goes through one queue of BENCH_WORKERS runs.
def pump_sweep_jobs(folder):
    pump = bench("pump")
    sub = Path(folder) / "pump_sweep"
    return [(pump.sweep_deck(ICP_CODE, sr.corner()["vdd"], sub), sub, "sweep", ["swept"])]


def pump_sweep_read(folder, results):
    """Icp up and down over the window at ICP_CODE, through the bias block."""
    w = sr.read_wrdata(Path(folder) / "pump_sweep" / "sweep.dat", ["iup", "idn"])
    bench("pump").sweep_figures(w, sr.corner()["vdd"])
    return {"vcp_v": [float(x) for x in w["time"]], "up_a": [float(x) for x in w["iup"]],
            "dn_a": [float(x) for x in w["idn"]]}


def charge_points(vdd):
    return [vdd / 2 if p is None else p for p in CHARGE_POINTS]


CHARGE_CYCLES = (3, 8)   # cycles averaged, counted from the first REF edge
T_FIRST = 2e-9


def charge_deck(vcp, vdd):
    """Bias, PFD and pump with REF and FB aligned, VCP held behind the filter's R1, C2 and R3-C3 (C1 replaced by
    the holding source), and a 0 V meter in the pump's output."""
    cpo = bench("cp_offset")
    shaper = bench("loop").SHAPER
    t_end = T_FIRST + CHARGE_CYCLES[1] * TREF
    ref = f"pulse(0 {vdd} {T_FIRST - 15e-12:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})"
    body = f"""
Vdd vdd 0 {vdd}
Vicp0 icp0 0 {vdd}
Vicp1 icp1 0 0
Ven en 0 {vdd}
Vvfo vfo 0 0
Xb vdd 0 iref ivco vbn vmid bias
XMd ivco ivco 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* REF and FB with the same ideal edges, given real ones by the shapers
Vrefi refi 0 {ref}
Vfbi fbi 0 {ref}
Xsr refi ref vdd 0 bench_shaper
Xsf fbi fb vdd 0 bench_shaper
Cwr ref 0 20f
Cwf fb 0 20f

Xp ref fb up upb dn dnb vdd 0 pfd
Vmeter vcpo vcp 0
Xc up upb dn dnb vcpo iref icp0 icp1 en vfo vmid vw vdd 0 cp
Xlf vcp vt nzh 0 lf_held
Vs nzh 0 {vcp:.4f}

* The flops have no reset pin, so their state at the operating point is arbitrary. Both start low, else the
* first cycles pump a phase error that the PFD never sees.
.ic v(xp.qu)=0 v(xp.qd)=0

.tran 2p {t_end:.6g} 0 20p
.control
option method=trap
run
set wr_singlescale
set wr_vecnames
wrdata charge.txt i(vmeter) v(ref) v(up) v(dn)
.endc
"""
    return sr.deck(shaper + cpo.lf_held() + body, title=f"model pump charge at {vcp:.3f} V", cells=PUMP_CELLS + ["pfd"])


def pump_charge_jobs(folder):
    """Net pump charge per reference cycle at zero phase error (the static offset), at three VCP points."""
    vdd = sr.corner()["vdd"]
    return [(charge_deck(v, vdd), Path(folder) / f"charge_{round(v * 1e3):04d}", "charge", ())
            for v in charge_points(vdd)]


def cycle_charge(w, t_first, cycles):
    """Mean charge a reference cycle of the meter current over cycles [a, b), each cycle starting 1 ns before
    its REF edge. Positive charges VCP up."""
    t = w["time"]
    a, b = cycles
    if t[-1] < t_first + b * TREF - 1e-9 - 1e-15:
        raise ms.MeasureError(f"the run ends before cycle {b}")
    q = []
    for k in range(a, b):
        t0 = t_first + k * TREF - 1e-9
        q.append(window_mean(t, w["i(vmeter)"], t0, t0 + TREF) * TREF)
    return float(np.mean(q))


def pump_charge_read(folder, results):
    vdd = sr.corner()["vdd"]
    pts = charge_points(vdd)
    q, pfd = [], None
    for v in pts:
        w = sr.read_wrdata(Path(folder) / f"charge_{round(v * 1e3):04d}" / "charge.txt",
                           ["i(vmeter)", "v(ref)", "v(up)", "v(dn)"])
        q.append(cycle_charge(w, T_FIRST, CHARGE_CYCLES))
        if v == vdd / 2:
            pfd = pfd_delays(w, vdd, T_FIRST + CHARGE_CYCLES[0] * TREF - 1e-9)
    return {"charge_v": pts, "charge_c": q, "pfd": {"reset_s": pfd[0], "delay_s": pfd[1]}}


def net_current(pump, v):
    """Up less down pump current at VCP v (A), positive when it raises VCP."""
    vcp = np.asarray(pump["vcp_v"], dtype=float)
    up = np.asarray(pump["up_a"], dtype=float)
    dn = np.asarray(pump["dn_a"], dtype=float)
    if not (vcp.shape == up.shape == dn.shape) or len(vcp) < 2:
        raise BlockError("pump sweep arrays of unequal length")
    if np.any(np.diff(vcp) <= 0) or not (vcp[0] <= v <= vcp[-1]):
        raise BlockError(f"VCP {v} lies outside the pump sweep")
    return float(np.interp(v, vcp, up) - np.interp(v, vcp, dn))


def icp_at(pump, v):
    """Mean of the up and down currents at VCP v (A), the pump gain for small phase errors."""
    vcp = np.asarray(pump["vcp_v"], dtype=float)
    if len(vcp) < 2 or np.any(np.diff(vcp) <= 0) or not (vcp[0] <= v <= vcp[-1]):
        raise BlockError(f"VCP {v} lies outside the pump sweep")
    up = np.interp(v, vcp, pump["up_a"])
    dn = np.interp(v, vcp, pump["dn_a"])
    if up <= 0 or dn <= 0:
        raise BlockError(f"pump currents at {v} V are not both positive: up {up}, down {dn}")
    return float((up + dn) / 2)


def pfd_delays(w, vdd, t_from):
    """UP/DN overlap at zero phase error and the REF edge to UP edge delay, averaged over whole cycles."""
    t = w["time"]
    ref = ms.crossings(t, w["v(ref)"], vdd / 2, "rise")
    ref = ref[ref >= t_from]
    up_r = ms.crossings(t, w["v(up)"], vdd / 2, "rise")
    up_f = ms.crossings(t, w["v(up)"], vdd / 2, "fall")
    dn_r = ms.crossings(t, w["v(dn)"], vdd / 2, "rise")
    dn_f = ms.crossings(t, w["v(dn)"], vdd / 2, "fall")
    overlap, delay = [], []
    for r in ref:
        a, c = up_r[up_r >= r], dn_r[dn_r >= r]
        if not len(a) or not len(c) or a[0] - r > TREF / 2 or c[0] - r > TREF / 2:
            continue
        b, d = up_f[up_f > a[0]], dn_f[dn_f > c[0]]
        if not len(b) or not len(d):
            continue
        overlap.append(max(0.0, min(b[0], d[0]) - max(a[0], c[0])))
        delay.append(a[0] - r)
    if len(overlap) < 2:
        raise ms.MeasureError(f"{len(overlap)} whole UP/DN pulse pairs after {t_from:.3g} s")
    return float(np.mean(overlap)), float(np.mean(delay))


def vforce_jobs(folder):
    sub = Path(folder) / "vforce"
    return [(bench("pump").force_deck(sr.corner()["vdd"], sub), sub, "force", ["voff"])]


def vforce_read(folder, results):
    w = sr.read_wrdata(Path(folder) / "vforce" / "force.dat", ["vout", "vm"])
    rth, _, _ = bench("pump").thevenin(w)
    il = w["time"]
    if not (il[0] < 0 < il[-1]):
        raise BlockError("the VFORCE load sweep does not pass through zero")
    return {"v_th_v": float(np.interp(0.0, il, w["vout"])), "r_th_ohm": float(rth)}


# At ss and -40 C the chain takes about 40 ns to fall into step after its supply ramp, so a run may last nine FB
# periods. It is checked at every FB period and stopped once its last three periods count N.
DIVIDER_PERIODS = 9
DIVIDER_COUNTED = 3
DIVIDER_WAVE    = ["v(ckd_p)", "v(ckd_n)", "v(fb)"]


def divider_deck(n, vdd):
    """cmlbuf and the divider chain at ratio N, clocked at N fref from a tank-like source."""
    f = n * FREF
    p = [((n - 16) >> k) & 1 for k in range(4)]
    body = f"""
Vdd vdd 0 {vdd}

* tank stand-in: 0.4 V a side at N fref through 100 ohm, and the VBN stand-in of the VCO decks
Vtp tp 0 sin({vdd} 0.4 {f:.6g} 0 0 0)
Vtn tn 0 sin({vdd} 0.4 {f:.6g} 0 0 180)
Rtp tp outp 100
Rtn tn outn 100
Ivbn vdd vbn 100u
XMvbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* buffer and chain, wired as in pll_top
xbufd outp outn ckd_p ckd_n vbn vdd 0 cmlbuf
xd1 ckd_p ckd_n mod2 p0 fo1 fb vbn vdd 0 div23_cml
xd2 fo1 fo2 mod3 mod2 p1 vddt 0 div23_tspc
xd3 fo2 fo3 mod4 mod3 p2 vddt 0 div23_tspc
xd4 fo3 fo4 vddt mod4 p3 vddt 0 div23_tspc
Cwd1 ckd_p 0 10f
Cwd2 ckd_n 0 10f
Cfb fb 0 30f
Cfo1 fo1 0 4f
Cfo2 fo2 0 4f
Cfo3 fo3 0 4f
Cfo4 fo4 0 1f
Cm2 mod2 0 4f
Cm3 mod3 0 4f
Cm4 mod4 0 4f

* The TSPC cells have no unique DC state, so their supply and codes ramp up after the operating point.
Vddt vddt 0 pwl(0 0 200p {vdd})
Vp0 p0 0 {p[0] * vdd}
Vp1 p1 0 pwl(0 0 200p {p[1] * vdd})
Vp2 p2 0 pwl(0 0 200p {p[2] * vdd})
Vp3 p3 0 pwl(0 0 200p {p[3] * vdd})

.options method=trap gminsteps=0
"""
    return sr.deck(body, title=f"model divider N = {n}", cells=["cmlbuf", "div23_cml", "div23_tspc"])


first_tran = sr.first_tran


def run_in_step(text, folder, vectors, n, step, periods, counted, kind, out="wave.txt"):
    """A deck of the divider chain run FB period by FB period, until its last `counted` periods each count n or
    `periods` have passed. vectors must hold v(ckd_p), v(ckd_n) and v(fb). Their waveforms from the start go to
    `out` in the folder and are returned."""
    vdd = sr.corner()["vdd"]
    wave = None
    with sr.Session(text, folder, "run", kind=kind) as session:
        for k in range(1, periods + 1):
            if k == 1:
                first_tran(session, TREF, f"tran {step:.6g} {periods * TREF + 1e-9:.6g} 0 {step:.6g}", vectors)
            else:
                session.tran_until(k * TREF)
            part = session.fetch(vectors)
            wave = part if wave is None else {key: np.concatenate([wave[key], part[key][1:]]) for key in wave}
            if k > counted and in_step(wave, vdd, n, counted):
                break
    columns = ["time"] + [v.lower() for v in vectors]
    np.savetxt(Path(folder) / out, np.column_stack([wave[c] for c in columns]), fmt="%.12e",
               header=" ".join(columns), comments="")
    return wave


def divider_run(n, folder):
    """The divider deck at ratio N until it is in step; returns the simulated time."""
    text = divider_deck(n, sr.corner()["vdd"])
    wave = run_in_step(text, folder, DIVIDER_WAVE, n, 1 / (50 * n * FREF), DIVIDER_PERIODS, DIVIDER_COUNTED,
                       "divider")
    return float(wave["time"][-1])


def in_step(wave, vdd, n, last=DIVIDER_COUNTED):
    """True once the last `last` FB periods of the waveform each count n clock cycles."""
    try:
        return divider_counts(wave, vdd, last) == [n] * last
    except ms.MeasureError:
        return False


def divider_jobs(folder):
    return [lambda n=n: divider_run(n, Path(folder) / f"divider_{n}") for n in N_VALUES]


def divider_counts(w, vdd, last=DIVIDER_COUNTED):
    """Clock cycles between successive FB rising edges over the last `last` FB periods of the run."""
    t = w["time"]
    ck = ms.crossings(t, w["v(ckd_p)"] - w["v(ckd_n)"], 0.0, "rise")
    fb = ms.crossings(t, w["v(fb)"], vdd / 2, "rise")
    if len(fb) < last + 1:
        raise ms.MeasureError(f"{len(fb)} FB edges, {last + 1} needed")
    return [int(c) for c in ms.cycle_counts(ck, fb[-(last + 1):])]


def divider_read(folder, results):
    vdd = sr.corner()["vdd"]
    got = {}
    for n in N_VALUES:
        w = sr.read_wrdata(Path(folder) / f"divider_{n}" / "wave.txt", ["v(ckd_p)", "v(ckd_n)", "v(fb)"])
        counts = divider_counts(w, vdd)
        if len(set(counts)) != 1:
            raise BlockError(f"the divider's ratio is not steady at N = {n}: {counts}")
        got[str(n)] = counts[0]
    return {"ratio_ok": all(got[str(n)] == n for n in N_VALUES), "n_measured": got}


# ------------------------------------------------------------------------------------------------------------------
# Filter: element values and the VCO's load on VTUNE
# ------------------------------------------------------------------------------------------------------------------
ROLES = {("VCP", "nz"): "r1", ("nz", "VSS"): "c1", ("VCP", "VSS"): "c2", ("VCP", "VTUNE"): "r3",
         ("VTUNE", "VSS"): "c3"}


def lf_elements(text):
    """The lf subcircuit's element lines as (name, node a, node b, rest), nodes in the subcircuit's names."""
    m = re.search(r"^\.subckt\s+lf\s+(.*?)$(.*?)^\.ends", text, re.M | re.S | re.I)
    if not m or m.group(1).split()[:3] != ["VCP", "VTUNE", "VSS"]:
        raise BlockError("subcircuit lf (ports VCP VTUNE VSS) not found in the netlist")
    out = []
    for line in m.group(2).splitlines():
        line = line.split("$")[0].strip()
        if not line or line.startswith("*"):
            continue
        tok = line.split()
        if tok[0][0].upper() not in "XCR" or len(tok) < 4:
            raise BlockError(f"lf: element line not understood: {line}")
        out.append((tok[0], tok[1], tok[2], " ".join(tok[3:])))
    return out


def role(a, b):
    for (x, y), r in ROLES.items():
        if {a, b} == {x, y}:
            return r
    raise BlockError(f"lf: an element between {a} and {b} fits no place of R1, C1, C2, R3, C3")


def element_deck(elements):
    """Each element of lf alone between its own AC source and ground: Y = -I at 1 MHz."""
    lines = []
    for k, (name, a, b, rest) in enumerate(elements):
        dev = rest.replace("VSS", "0")
        lines.append(f"Ve{k} e{k} 0 dc 0 ac 1")
        lines.append(f"{name}_{k} e{k} 0 {dev}")
    lets = "\n".join(f"let y{k} = -i(ve{k})\nprint real(y{k}) imag(y{k})" for k in range(len(elements)))
    body = "\n".join(lines) + f"""
.control
ac lin 1 1e6 1e6
{lets}
.endc
"""
    return sr.deck(body, title="model filter elements", cells=["lf"])


def filter_jobs(folder):
    elements = lf_elements(sr.netlist_text(["lf"]))
    return [(element_deck(elements), Path(folder) / "lf_elements", "elements", ())]


def filter_read(folder, results):
    """R1, C1, C2, R3, C3 of lf at the corner: each element measured alone, the parallel ones summed."""
    elements = lf_elements(sr.netlist_text(["lf"]))
    log = (Path(folder) / "lf_elements" / "elements.log").read_text()
    vals = {}
    for k in range(len(elements)):
        re_k = re.search(rf"^real\(y{k}\)\s*=\s*([-+0-9.eE]+)", log, re.M)
        im_k = re.search(rf"^imag\(y{k}\)\s*=\s*([-+0-9.eE]+)", log, re.M)
        if not re_k or not im_k:
            raise BlockError(f"lf element {elements[k][0]}: no admittance in elements.log")
        vals[k] = complex(float(re_k.group(1)), float(im_k.group(1)))
    return combine_elements(elements, vals)


def combine_elements(elements, admittance, f=1e6):
    """Sum each role's admittances at f; resistors give 1/Re(Y), capacitors Im(Y)/w."""
    y = {}
    for k, (name, a, b, _) in enumerate(elements):
        r = role(a, b)
        y[r] = y.get(r, 0) + admittance[k]
    missing = [r for r in ("r1", "c1", "c2", "r3", "c3") if r not in y]
    if missing:
        raise BlockError(f"lf has no element for {missing}")
    w = 2 * np.pi * f
    out = {}
    for r, v in y.items():
        x = 1 / v.real if r.startswith("r") else v.imag / w
        if not (np.isfinite(x) and x > 0):
            raise BlockError(f"lf {r} measured as {x}")
        out[f"{r}_ohm" if r.startswith("r") else f"{r}_f"] = float(x)
    return out


Y_SPAN = (1e4, 1e8)


def vtune_load_deck(vdd, points):
    """VCO at rest with its buffers, VTUNE driven by a DC + AC source: the admittance the VCO puts on VTUNE,
    20 points a decade, at each VTUNE point."""
    steps = "\n".join(f"alter vt dc = {v:.5f}\nac dec 20 {Y_SPAN[0]:g} {Y_SPAN[1]:g}\nlet yr = real(-i(vt))\n"
                      f"let yi = imag(-i(vt))\nwrdata y{k}.txt yr yi" for k, v in enumerate(points))
    body = f"""
Vdd vdd 0 {vdd}
Vddi vddi 0 {vdd}
Iref vddi iref 100u
Ivbn vddi vbn 100u
XMvbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vten ten 0 {vdd}
Vt vtune 0 dc {points[0]:.5f} ac 1
Xvco outp outn ctap vtune iref b0 b1 b2 ten vdd 0 vco
Xcoil outp outn ctap coil
Xbd outp outn dp dn vbn vdd 0 cmlbuf
Xbq outp outn qp qn vbn vdd 0 cmlbuf
Cdp dp 0 15f
Cdn dn 0 15f
Cqp qp 0 15f
Cqn qn 0 15f
.control
set wr_singlescale
set wr_vecnames
{steps}
.endc
"""
    return sr.deck(body, title="model VCO load on VTUNE", cells=VCO_CELLS)


def vtune_load_jobs(folder):
    vdd = sr.corner()["vdd"]
    return [(vtune_load_deck(vdd, grid(vdd)), Path(folder) / "vtune_load", "y", ())]


def load_table(ws, pts):
    """The VCO's load on VTUNE from one .ac a VTUNE point: conductance and capacitance Im(Y)/w against f, and
    the capacitance at 1 MHz (the loop's band) for the shared format."""
    f = ws[0]["time"]
    g, c = [], []
    for w in ws:
        if len(w["time"]) != len(f) or not np.allclose(w["time"], f, rtol=1e-9):
            raise BlockError("the VTUNE load sweeps do not share one frequency grid")
        g.append([float(x) for x in w["yr"]])
        c.append([float(x) for x in w["yi"] / (2 * np.pi * f)])
    c1m = [float(np.interp(6.0, np.log10(f), row)) for row in c]
    if not all(np.isfinite(x) and x > 0 for x in c1m):
        raise BlockError(f"VCO load on VTUNE not positive: {c1m}")
    return {"vtune_v": list(pts), "c_f": c1m}, {"vtune_v": list(pts), "f_hz": [float(x) for x in f], "g_s": g,
                                                "c_f": c}


def vtune_load_read(folder, results):
    pts = grid(sr.corner()["vdd"])
    ws = [sr.read_wrdata(Path(folder) / "vtune_load" / f"y{k}.txt", ["yr", "yi"]) for k in range(len(pts))]
    return load_table(ws, pts)


def z_deck(vdd, freqs):
    """lf with the VCO on VTUNE at rest: 1 A into VCP, VCP's DC from VMID through a choke."""
    body = f"""
Vdd vdd 0 {vdd}
Vddi vddi 0 {vdd}
Iref vddi iref 100u
Ivbn vddi vbn 100u
XMvbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vten ten 0 {vdd}
* The varactors' gate leakage would pull VCP off VMID through a large feed resistor, so VCP's DC comes through
* a 1 MH choke, which is 60 Gohm at the lowest frequency.
Vmid vmid 0 {vdd / 2}
Lfeed vmid vcp 1e6
Iac 0 vcp dc 0 ac 1
Xlf vcp vtune 0 lf
Xvco outp outn ctap vtune iref b0 b1 b2 ten vdd 0 vco
Xcoil outp outn ctap coil
Xbd outp outn dp dn vbn vdd 0 cmlbuf
Xbq outp outn qp qn vbn vdd 0 cmlbuf
Cdp dp 0 15f
Cdn dn 0 15f
Cqp qp 0 15f
Cqn qn 0 15f
.control
op
ac dec 10 {freqs[0]:.4g} {freqs[1]:.4g}
set wr_singlescale
set wr_vecnames
let zr = real(v(vtune))
let zi = imag(v(vtune))
let vr = real(v(vcp))
let vi = imag(v(vcp))
wrdata z.txt zr zi vr vi
.endc
"""
    return sr.deck(body, title="model filter impedance with the VCO", cells=VCO_CELLS)


def z_jobs(folder):
    return [(z_deck(sr.corner()["vdd"], Y_SPAN), Path(folder) / "z", "z", ())]


def z_read(folder, results):
    """Transimpedance VCP current to VTUNE by .ac, with the choke's share of the current taken out."""
    w = sr.read_wrdata(Path(folder) / "z" / "z.txt", ["zr", "zi", "vr", "vi"])
    s = 2j * np.pi * w["time"]
    zt = (w["zr"] + 1j * w["zi"]) / (1 - (w["vr"] + 1j * w["vi"]) / (s * 1e6))
    return {"f_hz": [float(x) for x in w["time"]], "re_ohm": [float(x) for x in zt.real],
            "im_ohm": [float(x) for x in zt.imag], "vtune_v": sr.corner()["vdd"] / 2}


# ------------------------------------------------------------------------------------------------------------------
# All blocks at the corner
# ------------------------------------------------------------------------------------------------------------------
def sim_seconds(got, divider):
    """Simulated time of the corner's transients: the VCO runs, the pump-charge runs and the divider runs, whose
    own lengths are given."""
    vco = sum(VCO_RUN[te][0] for _, te, _ in got)
    charge = len(CHARGE_POINTS) * (T_FIRST + CHARGE_CYCLES[1] * TREF)
    return vco + charge + sum(divider)


def run_queue(items):
    """Runs a queue side by side on $BENCH_WORKERS: a tuple is a deck for spicerun.run, a callable a run of its
    own. Returns their results in order."""
    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=sr.workers()) as ex:
        futures = [ex.submit(item) if callable(item) else ex.submit(sr.run, *item) for item in items]
        return [f.result() for f in futures]


def measure(folder, command):
    """Every block figure of the shared format, measured at this corner in `folder`."""
    c = sr.corner()
    vdd = c["vdd"]
    vmid = vdd / 2
    folder = Path(folder)
    t0 = time.time()
    got = {}

    # pass 1: the small decks and VMID of the guessed bands in fallback mode, whose runs are the short ones
    points = [(b, 0, vmid) for b in sorted(set(GUESS_BAND.values()))]
    vjobs = vco_jobs(points, folder)
    small = {name: globals()[f"{name}_jobs"](folder) for name in SMALL}
    queue = vjobs + [j for name in SMALL for j in small[name]]
    res = run_queue(queue)
    got.update(vco_read(points, vjobs))
    figs, k = {}, len(vjobs)
    for name in SMALL:
        n = len(small[name])
        figs[name] = globals()[f"{name}_read"](folder, res[k:k + n])
        if name == "divider":
            divider_s = res[k:k + n]
        k += n

    # the nearest band of each N: fallback's band plan places filter mode's first runs, then each mode its own
    for _ in range(3):
        more = set()
        for te in MODES.values():
            mids = mids_of(got, te, vmid)
            fmid = code_fill(mids if len(mids) >= 2 else mids_of(got, 0, vmid))
            more |= {(nearest_band(fmid, n * FREF), te, vmid) for n in N_VALUES}
        more = sorted(more - set(got))
        if not more:
            break
        jobs = vco_jobs(more, folder)
        sr.run_many(jobs)
        got.update(vco_read(more, jobs))

    # pass 2: each landing band over the window and about its landing ends
    plan, more = {}, set()
    for mode, te in MODES.items():
        fmid = code_fill(mids_of(got, te, vmid))
        for n in N_VALUES:
            band = nearest_band(fmid, n * FREF)
            plan[(mode, n)] = band
            more |= {(band, te, p) for p in landing_points(fmid, band, n, vdd)}
    more = sorted(more - set(got))
    jobs = vco_jobs(more, folder)
    sr.run_many(jobs)
    got.update(vco_read(more, jobs))
    vco, landing = vco_tables(got, plan, vdd)

    return {
        "corner": c["point"],
        "source": f"{command} at corner {c['point']} (vdd {vdd:g} V, {c['temp']:g} C); schematic figures",
        "fref_hz": FREF,
        "vdd_v": vdd,
        "vmid_v": vmid,
        "window_v": list(window(vdd)),
        "vco": vco,
        "divider": figs["divider"],
        "pump": dict(icp_code=ICP_CODE, **figs["pump_sweep"], charge_v=figs["pump_charge"]["charge_v"],
                     charge_c=figs["pump_charge"]["charge_c"]),
        "pfd": figs["pump_charge"]["pfd"],
        "filter": dict(**figs["filter"], c_vtune_f=figs["vtune_load"][0]),
        "y_vtune": figs["vtune_load"][1],
        "vforce": figs["vforce"],
        "lock_rules": {"w_count": W_COUNT, "settle_cycles": 32, "lock_windows": 8, "window_cycles": 32},
        "landing": landing,
        "z_vtune": figs["z"],
        "vco_runs": len(got),
        "vco_points": [[b, te, v, got[(b, te, v)][0], got[(b, te, v)][1]] for b, te, v in sorted(got)],
        "sim_ns": round(sim_seconds(got, divider_s) * 1e9, 1),
        "measure_seconds": round(time.time() - t0, 1),
    }


def main():
    ap = argparse.ArgumentParser(description="block figures for the phase-domain model at one corner")
    ap.add_argument("--out", help="write the JSON here as well as in the run folder")
    a = ap.parse_args()
    folder = sr.run_dir("model")
    fig = measure(folder, "python3 model/blocks.py")
    text = json.dumps(fig, indent=1)
    (folder / "blocks.json").write_text(text)
    if a.out:
        Path(a.out).write_text(text)
    print(text)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.SimError, ms.MeasureError, BlockError) as e:
        print(f"blocks failed: {e}", file=sys.stderr)
        sys.exit(1)
