#!/usr/bin/env python3
# ======================================================================================================================
# spur.py  Reference spur from the locked VTUNE ripple and Kvco
# ======================================================================================================================
import math
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402
from cp_offset import offset_fit  # noqa: E402
from loop import SHAPER, place_band  # noqa: E402
from model import blocks  # noqa: E402

# ====================================================================================================================
# Settings
# ====================================================================================================================
FREF          = 125e6
TREF          = 1 / FREF
N_SPUR        = 31            # the 3.875 GHz channel
ICP_CODE      = 1
MODES         = {"filter": 1, "fallback": 0}
OUT_DIVIDE    = 2             # quadrature outputs at f0 / 2
T_FIRST       = 2e-9          # first REF edge
WINDOW_LEAD   = 1e-9          # a cycle's window opens this long before its REF edge

# pump offset runs
OFFSET_DELAYS = (-20e-12, 20e-12)
OFFSET_CYCLES = 4
OFFSET_MEAN   = (2, 4)        # cycles averaged, from the first REF edge
OFFSET_SPAN   = 40e-12        # a bracket this narrow is taken as linear
OFFSET_CLOSE  = 1e-12
OFFSET_RUNS   = 6             # further runs allowed in the search
# FB may trail REF by up to a period less the PFD's reset, and lead it by half a period
PFD_RANGE     = (-4e-9, 7e-9)
OFFSET_REACH  = (-3.6e-9, 6.6e-9)   # furthest FB delays measured
OFFSET_STEP   = 20e-12        # no tank here, so the step control takes the edges

# lock run with the VCO
LOCK_CYCLES   = 7
LOCK_WINDOWS  = ((3, 5), (5, 7))
SETTLE_DB     = 1.5           # the two windows' spurs must agree this well
HARMONICS     = 8             # fitted with the trend; the first three are printed
GRID          = 256           # samples a reference cycle for the fit
VCO_STEP      = 5e-12         # 50 steps a cycle at 3.875 GHz
LOCK_RESIDUAL = 5e-12         # largest FB error left by the pump's own net charge
LOCK_RUNS     = 4             # lock runs allowed, each with FB moved by the last one's error

# Kvco at the landing point
BRACKET_MIN   = 0.06          # V between the two points of the landing band
KVCO_GUESS    = 450e6         # places the second point only
CLK_LOAD      = "15f"         # next stage's clock pair on each cmlbuf output

# nets of the spur decks that pll_top gives a wire load
TOP_NETS      = ("ref", "fb", "vcp", "vtune", "iref_cp", "iref_vco", "vbn", "vmid", "up", "upb", "dn", "dnb")
CLOCK_NETS    = ("ckq_p", "ckq_n", "ckd_p", "ckd_n")
CELLS         = ["bias", "pfd", "cp", "lf", "vco", "coil", "cmlbuf"]


def say(*args):
    print(*args, flush=True)


# ====================================================================================================================
# Measurements
# ====================================================================================================================
def moving_average(t, y, width):
    """y averaged over a sliding window of `width` seconds, at the samples that have a whole window."""
    t, y = ms.samples(t, y)
    if not width > 0:
        raise ms.MeasureError(f"averaging width {width} is not positive")
    area = np.concatenate([[0.0], np.cumsum(0.5 * (y[1:] + y[:-1]) * np.diff(t))])
    keep = (t >= t[0] + width / 2) & (t <= t[-1] - width / 2)
    if keep.sum() < 2:
        raise ms.MeasureError("the waveform is shorter than the averaging width")
    tc = t[keep]
    return tc, (np.interp(tc + width / 2, t, area) - np.interp(tc - width / 2, t, area)) / width


def ripple(t, v, t_from, cycles, fref=FREF, harmonics=HARMONICS, grid=GRID):
    """Amplitudes (peak) of v at fref and its harmonics over `cycles` whole reference cycles from t_from.

    A quadratic trend is fitted together with the harmonics, so the filter's slow settling does not leak into
    them. Returns (mean, [amplitude of harmonic 1, 2, ...])."""
    t, v = ms.samples(t, v)
    if cycles < 2:
        raise ms.MeasureError("the trend needs a window of two reference cycles or more")
    t_to = t_from + cycles / fref
    if t_from < t[0] or t_to > t[-1]:
        raise ms.MeasureError(f"window {t_from * 1e9:.3f}..{t_to * 1e9:.3f} ns lies outside the waveform "
                              f"({t[0] * 1e9:.3f}..{t[-1] * 1e9:.3f} ns)")
    tg = t_from + np.arange(cycles * grid) / (grid * fref)
    phase = 2 * np.pi * fref * (tg - t_from)
    u = (tg - tg.mean()) * fref
    columns = [np.ones_like(u), u, u * u]
    for k in range(1, harmonics + 1):
        columns += [np.cos(k * phase), np.sin(k * phase)]
    coef, *_ = np.linalg.lstsq(np.column_stack(columns), np.interp(tg, t, v), rcond=None)
    return float(coef[0]), [float(a) for a in np.hypot(coef[3::2], coef[4::2])]


def fm_spur_dbc(kvco, amplitude, fref=FREF, divide=1):
    """Sideband of narrowband FM relative to the carrier (dBc): beta = Kvco V / fref, J1/J0 = beta / 2.
    divide: a divider after the VCO scales beta by 1/divide."""
    values = (kvco, amplitude, fref, divide)
    if not all(np.isfinite(x) for x in values):
        raise ms.MeasureError(f"spur inputs not finite: {values}")
    if kvco <= 0 or amplitude <= 0 or fref <= 0 or divide < 1:
        raise ms.MeasureError(f"spur needs a rising VCO, a ripple and a reference: {values}")
    beta = kvco * amplitude / fref / divide
    return float(20 * math.log10(beta / 2))


def landing(points, target):
    """Landing VTUNE and Kvco of a band from two (vtune, f) points: the line through them.
    With the points either side of the landing, the slope is the gain at their middle."""
    if len(points) != 2:
        raise ms.MeasureError(f"the landing needs two points, not {len(points)}")
    (v1, f1), (v2, f2) = sorted(points)
    if not all(np.isfinite(x) for x in (v1, f1, v2, f2, target)):
        raise ms.MeasureError("a landing point is not finite")
    if v2 - v1 < 1e-3:
        raise ms.MeasureError(f"the landing points {v1:.4f} and {v2:.4f} V are too close")
    kvco = (f2 - f1) / (v2 - v1)
    if kvco <= 0:
        raise ms.MeasureError(f"f falls with VTUNE ({kvco / 1e6:.1f} MHz/V)")
    return float(v1 + (target - f1) / kvco), float(kvco)


def larger(figures):
    """(name, value) of the largest value in {name: value}; a value that is not finite fails."""
    if not figures:
        raise ms.MeasureError("nothing to compare")
    for name, value in figures.items():
        if not np.isfinite(value):
            raise ms.MeasureError(f"{name}: {value} is not finite")
    name = max(figures, key=lambda k: figures[k])
    return name, float(figures[name])


def window_start(cycle):
    return T_FIRST + cycle * TREF - WINDOW_LEAD


def tone_ripple(t, v, f0, t_from, cycles, fref=FREF):
    """ripple() of v after a moving average over one VCO period, which takes out the varactors' ripple at
    2 f0 and its harmonics. The average's own loss at k fref, sinc(k fref / f0), is divided out."""
    tv, vv = moving_average(t, v, 1 / f0)
    mean, amps = ripple(tv, vv, t_from, cycles, fref)
    return mean, [a / np.sinc(k * fref / f0) for k, a in enumerate(amps, start=1)]


def lock_figures(w, kvco, windows=LOCK_WINDOWS):
    """Ripple, spur and mean currents of each window of a lock run's waveforms."""
    t = w["time"]
    f0 = ms.frequency(t, w["v(outp)"] - w["v(outn)"], 0.0, t_from=window_start(windows[0][0]))
    currents = {name: moving_average(t, w[name], 1 / f0) for name in ("i(vpump)", "i(vvco)")}
    out = []
    for first, last in windows:
        a, b = window_start(first), window_start(last)
        mean, h = tone_ripple(t, w["v(vtune)"], f0, a, last - first)
        _, hc = tone_ripple(t, w["v(vcp)"], f0, a, last - first)
        out.append(dict(
            cycles=(first, last), vtune_mean=mean, vtune=h, vcp=hc,
            spur_vco=fm_spur_dbc(kvco, h[0]), spur_out=fm_spur_dbc(kvco, h[0], divide=OUT_DIVIDE),
            i_pump=ms_mean(*currents["i(vpump)"], a, b), i_vco=ms_mean(*currents["i(vvco)"], a, b)))
    return f0, out


def ms_mean(t, y, a, b):
    """Mean of y over [a, b] (trapezoid rule, ends interpolated)."""
    t, y = ms.samples(t, y)
    if not (t[0] <= a < b <= t[-1]):
        raise ms.MeasureError("the averaging window lies outside the waveform")
    sel = (t > a) & (t < b)
    tt = np.concatenate([[a], t[sel], [b]])
    yy = np.concatenate([[np.interp(a, t, y)], y[sel], [np.interp(b, t, y)]])
    return float(np.trapezoid(yy, tt) / (b - a))


def mode_spurs(gain, amplitude, divide=OUT_DIVIDE):
    """Spur of each mode from one VTUNE ripple amplitude and the modes' own Kvco (dBc)."""
    if not gain:
        raise ms.MeasureError("no mode to judge")
    return {mode: fm_spur_dbc(g["kvco"], amplitude, divide=divide) for mode, g in gain.items()}


def settle_db(results):
    """Spread of the windows' spurs (dB)."""
    spurs = [r["spur_out"] for r in results]
    return float(max(spurs) - min(spurs))


# ====================================================================================================================
# Decks
# ====================================================================================================================
def top_wire_loads(nets):
    """pll_top's wire-load estimates on the given nets, with VSS as node 0."""
    text = (ROOT / "spice" / "pll_top.sp").read_text()
    found = {}
    for name, net, value in re.findall(r"^(Cw_\w+)\s+(\S+)\s+VSS\s+(\S+)", text, re.M):
        if net.lower() in nets:
            found[net.lower()] = f"{name} {net.lower()} 0 {value}"
    missing = sorted(set(nets) - set(found))
    if missing:
        raise sr.SimError(f"spice/pll_top.sp gives no wire load on {missing}")
    return "\n".join(found[n] for n in nets)


def edge_source(name, node, delay, vdd):
    return (f"{name} {node} 0 pulse(0 {vdd} {T_FIRST + delay - 15e-12:.6g} 30p 30p "
            f"{TREF / 2 - 30e-12:.6g} {TREF:.6g})")


def spur_deck(vdd, v_lock, delay, cycles, vco=None, measure_from=None):
    """bias, pfd, cp and lf with REF and FB from shaped bench edges, FB `delay` after REF, the filter started at
    v_lock; vco = (band, tail_en) adds the VCO, coil and both cmlbufs on VTUNE. Without the VCO the run prints the
    pump's mean current over measure_from (cycles); with it, the waveforms go to lock.txt."""
    t_stop = window_start(cycles) + 0.2e-9
    nets = TOP_NETS + (CLOCK_NETS if vco else ())
    body = [SHAPER, f"""
* supply, pump code 1, enabled, force off
Vdd vdd 0 {vdd}
Vicp0 icp0 0 {vdd if ICP_CODE & 1 else 0}
Vicp1 icp1 0 {vdd if ICP_CODE & 2 else 0}
Ven en 0 {vdd}
Vforce vforce 0 0
Xbias vdd 0 iref_cp iref_vco vbn vmid bias

* REF and FB through the shapers
{edge_source("Vref_in", "ref_in", 0.0, vdd)}
{edge_source("Vfb_in", "fb_in", delay, vdd)}
Xref_shaper ref_in ref vdd 0 bench_shaper
Xfb_shaper fb_in fb vdd 0 bench_shaper

* pfd, pump and filter; the probes read the pump's and the VCO's currents
Xpfd ref fb up upb dn dnb vdd 0 pfd
Xcp up upb dn dnb cp_out iref_cp icp0 icp1 en vforce vmid vwin vdd 0 cp
Vpump cp_out vcp 0
Xlf vcp vtune 0 lf
{top_wire_loads(nets)}
"""]
    if vco:
        band, tail_en = vco
        bits = [(band >> k) & 1 for k in range(3)]
        body.append(f"""
* VCO on VTUNE, its buffers into their next stages
Vvco vtune vco_tune 0
Vb0 b0 0 {bits[0] * vdd}
Vb1 b1 0 {bits[1] * vdd}
Vb2 b2 0 {bits[2] * vdd}
Vtail tail_en 0 {tail_en * vdd}
Xvco outp outn ctap vco_tune iref_vco b0 b1 b2 tail_en vdd 0 vco
Xcoil outp outn ctap coil
Xbufq outp outn ckq_p ckq_n vbn vdd 0 cmlbuf
Xbufd outp outn ckd_p ckd_n vbn vdd 0 cmlbuf
Cckq_p ckq_p 0 {CLK_LOAD}
Cckq_n ckq_n 0 {CLK_LOAD}
Cckd_p ckd_p 0 {CLK_LOAD}
Cckd_n ckd_n 0 {CLK_LOAD}
* charge kick: the tank starts near its own amplitude
Ikick outn outp pulse(0 {blocks.KICK_A} 50p 10p 10p 100p 1)
""")
    else:
        body.append("""
* IREF_VCO into a copy of the VCO's tail diode, VTUNE left on the filter
XMd iref_vco iref_vco 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u
""")
    # KLU takes the same time points as the default solver in these decks, in a fifth less time with the VCO
    save_from = window_start(LOCK_WINDOWS[0][0]) - 0.5e-9
    step = VCO_STEP if vco else OFFSET_STEP
    body.append(f"""
.ic v(xlf.nz)={v_lock:.5f} v(vcp)={v_lock:.5f} v(cp_out)={v_lock:.5f} v(vtune)={v_lock:.5f}
.options method=trap klu
.tran 2p {t_stop:.6g} {save_from if vco else 0:.6g} {step:.6g}
.control
run
""")
    if vco:
        body.append("set wr_singlescale\nset wr_vecnames\n"
                    "wrdata lock.txt v(vtune) v(vcp) i(vpump) i(vvco) v(outp) v(outn)\n")
    else:
        a, b = (window_start(c) for c in measure_from)
        body.append(f"meas tran ipump avg i(vpump) from={a:.6g} to={b:.6g}\n")
    body.append(".endc\n")
    return "".join(body), t_stop


# ====================================================================================================================
# Runs
# ====================================================================================================================
def vco_run(band, tail_en, vcp, folder):
    """One short VCO run of model/blocks.py: (mean VTUNE, f)."""
    vdd = sr.corner()["vdd"]
    name = f"b{band}_t{tail_en}_{round(vcp * 1e4):05d}"
    sr.run_timed(blocks.vco_deck(band, tail_en, vcp, vdd), folder / name, "vco", kind="vco",
                 sim_s=blocks.VCO_RUN[tail_en][0])
    w = sr.read_wrdata(folder / name / "vco.txt", ["v(outp)", "v(outn)", "v(vtune)"])
    f, vtune = blocks.vco_point(w, blocks.VCO_RUN[tail_en][1])
    return vtune, f


def mode_gain(mode, folder):
    """Band, landing VTUNE and Kvco of one mode on the N = 31 channel."""
    vdd = sr.corner()["vdd"]
    vmid = vdd / 2
    lo, hi = blocks.window(vdd)
    tail_en = MODES[mode]
    target = N_SPUR * FREF
    points = {}

    def at_vmid(band):
        points[band] = vco_run(band, tail_en, vmid, folder)
        return points[band][1]

    band, _ = place_band(at_vmid, target, blocks.GUESS_BAND[N_SPUR])
    v_mid, f_mid = points[band]
    v_guess = v_mid + (target - f_mid) / KVCO_GUESS
    reach = max(abs(v_guess - vmid), BRACKET_MIN / 2)
    v_second = float(np.clip(vmid + 2 * math.copysign(reach, v_guess - vmid), lo, hi))
    second = vco_run(band, tail_en, v_second, folder)
    v_land, kvco = landing([points[band], second], target)
    if not lo <= v_land <= hi:
        raise ms.MeasureError(f"{mode}: band {band} lands at {v_land:.3f} V, outside the window")
    return dict(band=band, v_land=v_land, kvco=kvco, fmid={b: p[1] for b, p in points.items()},
                points=[points[band], second])


def find_offset(measure, delays=OFFSET_DELAYS, span=OFFSET_SPAN, close=OFFSET_CLOSE, runs=OFFSET_RUNS):
    """Zero-charge FB delay from measure(delays) -> mean pump currents, by secant steps.

    The line through the two points of smallest current gives the estimate. It stands once those two points
    have currents of opposite sign within `span` of each other, or a point lies within `close` of it; until then
    the estimate is measured as the next point. A pump far from balance needs this, because its charge is not
    linear in the delay over nanoseconds. An estimate outside PFD_RANGE is measured at OFFSET_REACH first, and
    fails only if the line still points past it. Returns (delay, effective Icp, {delay: current})."""
    points = dict(zip(delays, measure(list(delays))))
    for _ in range(runs + 1):
        pair = sorted(sorted(points, key=lambda d: abs(points[d]))[:2])
        _, icp, d0, _ = offset_fit(pair, [points[d] for d in pair])
        if not PFD_RANGE[0] < d0 < PFD_RANGE[1]:
            edge = OFFSET_REACH[0] if d0 < 0 else OFFSET_REACH[1]
            if edge in points:
                raise ms.MeasureError(f"the pump balances at {d0 * 1e12:.0f} ps, outside the PFD's range")
            d0 = edge
        else:
            bracket = points[pair[0]] * points[pair[1]] <= 0 and pair[1] - pair[0] <= span
            if bracket or min(abs(d - d0) for d in points) <= close:
                return float(d0), float(icp), points
        points[d0] = measure([d0])[0]
    raise ms.MeasureError(f"no zero-charge delay after {len(points)} offset runs: {points}")


def pump_offset(v_lock, folder):
    """FB delay at which the pump's net charge per reference cycle is zero, at VCP = v_lock (no VCO)."""
    vdd = sr.corner()["vdd"]

    def measure(delays):
        jobs = []
        for d in delays:
            text, t_stop = spur_deck(vdd, v_lock, d, OFFSET_CYCLES, measure_from=OFFSET_MEAN)
            jobs.append((sr.deck(text, "spur bench: pump offset", CELLS, op_aid=True),
                         folder / f"offset_{d * 1e12:+.1f}ps", "offset", ["ipump"], t_stop))
        with ThreadPoolExecutor(max_workers=min(len(jobs), sr.workers())) as ex:
            return [r["ipump"] for r in ex.map(lambda j: sr.run_timed(*j[:4], kind="offset", sim_s=j[4]), jobs)]

    d0, icp, points = find_offset(measure)
    return dict(delay=d0, icp=icp, points=points)


def lock_run(v_lock, delay, band, tail_en, kvco, folder):
    vdd = sr.corner()["vdd"]
    text, t_stop = spur_deck(vdd, v_lock, delay, LOCK_CYCLES, vco=(band, tail_en))
    sr.run_timed(sr.deck(text, "spur bench: lock with the VCO", CELLS, op_aid=True), folder, "lock", kind="lock",
                 sim_s=t_stop)
    w = sr.read_wrdata(folder / "lock.txt", ["v(vtune)", "v(vcp)", "i(vpump)", "i(vvco)", "v(outp)", "v(outn)"])
    return lock_figures(w, kvco)


# ====================================================================================================================
# Bench
# ====================================================================================================================
def main():
    t0 = time.time()
    c = sr.corner()
    vdd = c["vdd"]
    base = sr.run_dir("spur")
    say(f"run: spur bench, corner {c['point']} (vdd {vdd:g} V, {c['temp']:g} C), N = {N_SPUR}, pump code {ICP_CODE}; "
        + ", ".join(f"{cell} {sr.netlist_kind(cell)}" for cell in CELLS))

    # Kvco in both modes
    with ThreadPoolExecutor(max_workers=min(2, sr.workers())) as ex:
        futures = {m: ex.submit(mode_gain, m, base / f"vco_{m}") for m in MODES}
        gain = {m: f.result() for m, f in futures.items()}
    for m, g in gain.items():
        say(f"run: {m}, VCO alone (model/blocks.py deck), f(VMID) by band: "
            + ", ".join(f"{b}: {f / 1e9:.4f} GHz" for b, f in sorted(g["fmid"].items()))
            + f"; landing band {g['band']}, points "
            + ", ".join(f"{v:.4f} V {f / 1e9:.4f} GHz" for v, f in g["points"]))
    mode, kvco = larger({m: g["kvco"] for m, g in gain.items()})
    band, v_lock, tail_en = gain[mode]["band"], gain[mode]["v_land"], MODES[mode]
    say(f"run: the lock run takes the mode of the larger Kvco ({mode})")

    # pump offset at the landing VCP
    off = pump_offset(v_lock, base / "offset")
    say("run: pump offset, VCP held at the landing by C1, no VCO; mean pump current at each FB delay: "
        + ", ".join(f"{d * 1e12:+.1f} ps {i * 1e9:+.1f} nA" for d, i in sorted(off["points"].items())))

    # lock with the VCO on VTUNE
    # FB is moved by each lock run's error and the run repeated, because the offset decks hold no VCO and a
    # pump whose charge follows the VCP ripple can balance at another delay in lock.
    next_delay = off["delay"]
    for attempt in range(LOCK_RUNS):
        delay = next_delay
        folder = base / ("lock" if attempt == 0 else f"lock_{attempt + 1}")
        f0, results = lock_run(v_lock, delay, band, tail_en, kvco, folder)
        last = results[-1]
        residual_ps = last["i_pump"] * TREF / off["icp"] * 1e12
        say(f"run: lock run {attempt + 1} at FB {delay * 1e12:+.2f} ps: net charge {residual_ps:+.2f} ps of FB delay")
        if abs(residual_ps) <= LOCK_RESIDUAL * 1e12:
            break
        next_delay = delay - residual_ps * 1e-12
    vco_shift_ps = last["i_vco"] * TREF / off["icp"] * 1e12
    spread = settle_db(results)
    for r in results:
        say(f"run: cycles {r['cycles'][0]}..{r['cycles'][1] - 1}: VTUNE ripple "
            + " / ".join(f"{x * 1e6:.2f}" for x in r["vtune"][:3]) + " uV at 1, 2, 3 x fref, VCP "
            + " / ".join(f"{x * 1e6:.2f}" for x in r["vcp"][:3]) + f" uV; spur {r['spur_out']:.2f} dBc")

    spurs = mode_spurs(gain, last["vtune"][0], divide=1)
    spurs_out = mode_spurs(gain, last["vtune"][0])
    _, worst = larger(spurs)
    _, worst_out = larger(spurs_out)

    figures = [
        ("kvco_filter_mhz_per_v", gain["filter"]["kvco"] / 1e6),
        ("kvco_fallback_mhz_per_v", gain["fallback"]["kvco"] / 1e6),
        ("vtune_land_filter_v", gain["filter"]["v_land"]),
        ("vtune_land_fallback_v", gain["fallback"]["v_land"]),
        ("kvco_mhz_per_v", kvco / 1e6),
        ("tail_en", tail_en),
        ("band", band),
        ("vtune_lock_v", v_lock),
        ("fb_offset_ps", off["delay"] * 1e12),
        ("fb_lock_ps", delay * 1e12),
        ("lock_runs", attempt + 1),
        ("pump_icp_ua", off["icp"] * 1e6),
        ("lock_residual_ps", residual_ps),
        ("vco_current_na", -last["i_vco"] * 1e9),
        ("vco_offset_shift_ps", vco_shift_ps),
        ("f0_ghz", f0 / 1e9),
        ("vtune_mean_v", last["vtune_mean"]),
        ("vtune_ripple_uv", last["vtune"][0] * 1e6),
        ("vtune_ripple_h2_uv", last["vtune"][1] * 1e6),
        ("vtune_ripple_h3_uv", last["vtune"][2] * 1e6),
        ("vcp_ripple_uv", last["vcp"][0] * 1e6),
        ("ripple_settle_db", spread),
        ("ref_spur_vco_dbc", last["spur_vco"]),
    ]
    for name, value in figures:
        say(f"{name} = {value:.6g}")
    say("run: ref_spur_dbc is a transistor-level estimate at the VCO: the VTUNE ripple at fref from the "
        "schematic lock run, narrowband FM with the Kvco measured on the VCO alone; ref_spur_out_dbc is the same "
        "at the quadrature outputs, 6 dB lower for the divide-by-two")
    say(f"run: both modes take the ripple of the one lock run ({mode}); the pump and filter are the same in "
        "both, so the mode with the larger Kvco has the larger spur")

    # judged after printing, so that a failed run still shows its figures
    if abs(residual_ps) > LOCK_RESIDUAL * 1e12:
        raise ms.MeasureError(f"the lock run is {residual_ps:.2f} ps from zero net charge, over "
                              f"{LOCK_RESIDUAL * 1e12:.0f} ps")
    if spread > SETTLE_DB:
        raise ms.MeasureError(f"the windows' spurs differ by {spread:.2f} dB, over {SETTLE_DB} dB: "
                              "not in periodic steady state")
    say(f"ref_spur_filter_dbc = {spurs['filter']:.6g}")
    say(f"ref_spur_fallback_dbc = {spurs['fallback']:.6g}")
    say(f"ref_spur_dbc = {worst:.6g}")
    say(f"ref_spur_out_filter_dbc = {spurs_out['filter']:.6g}")
    say(f"ref_spur_out_fallback_dbc = {spurs_out['fallback']:.6g}")
    say(f"ref_spur_out_dbc = {worst_out:.6g}")

    total = sum(r["cpu_s"] for r in sr.ledger_by_kind().values())
    for kind, r in sr.ledger_by_kind().items():
        say(f"run: cost, {kind}: {r['runs']} run(s), {r['sim_s'] * 1e9:.0f} ns simulated, {r['cpu_s']:.0f} core-s")
    say(f"spur_core_s = {total:.1f}")
    say(f"spur_wall_s = {time.time() - t0:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (sr.SimError, ms.MeasureError, blocks.BlockError) as e:
        print(f"spur bench FAILED: {e}", file=sys.stderr)
        sys.exit(1)
