"""vco bench: vco + coil + two cmlbuf loads, 8 bands x 7 VTUNE points x both tail modes, each run from rest.

Run: CORNER=tt|ss|ff BENCH_WORKERS=2 python3 benches/vco.py [--plot doc/plots/vco_tuning.png] [--table FILE.md]
(under signoff the corner, header and netlist come from $SIGNOFF_*; see benches/spicerun.py).

Test circuit (tank_circuit()): spice/vco.sp, spice/coil.sp on OUTP/OUTN/CTAP, and two spice/cmlbuf.sp on the tank
(one stands for the div23_cml driver, one for the quadgen driver), each buffer output loaded by 15 fF a side as a
stand-in of the next stage's clock-pair input. Bench-only sources: VDD (separate sources for the vco and the
buffers, so the vco's power is read alone), IREF = 100 uA into the vco's IREF pin (the bias block's job),
VBN from a unit-tail diode (W = 2 um, L = 0.5 um) fed 100 uA (the bias block's replica), VTUNE, B2..B0 and
TAIL_EN as ideal DC levels (0 or vdd).

Method. Every point is its own transient that starts from rest: the DC operating point at that VTUNE, band and
mode is a balanced, non-oscillating state (the circuit is symmetric), and a 20 uA, 50 ps current kick into
OUTP at 0.1 ns is the tiny deliberate asymmetry that lets the oscillation grow from noise level, exactly as the
supply-up start does but without the 60 ns of the mirror's gate filter. The kick is 1 fC, about 1e-4 of the
tank's charge swing. Trap integration, max step 4 ps (>= 58 steps a cycle at 4.3 GHz).
Runs: points off VMID last 50 ns, the VMID point of every band 80 ns (squegging check with room for a slow
envelope mode of the 66 pF tail capacitor); frequency from the linear-interpolated rising zero crossings of
v(OUTP) - v(OUTN) over the last 8 ns, after the envelope has settled (checked below). One start-up per point
rather than a VTUNE staircase, because the varactor slices' AC-coupled gates recover from a VTUNE step through
their 30 kOhm bias resistors in about 50 ns; the two methods agree once that has settled (checked once, see
doc/runs/vco_tt.md).

Figures (name = value):
  fmin_<mode>_ghz   lowest frequency of band 7 over the window 0.25 V .. vdd - 0.25 V
  fmax_<mode>_ghz   highest frequency of band 0 over the window
  overlap_<mode>_pct least over adjacent bands of (top of the lower band - bottom of the higher band) / step,
                    step = f_VMID(lower code) - f_VMID(higher code)
  kvco_spread_<mode>_pct  worst band of (Kmax - Kmin)/(Kmax + Kmin) x 100 over the band's landing range, i.e.
                    Kvco is within +- this figure of its mid value there. Kvco: finite differences between the
                    7 window points (segment slopes); landing range: the VTUNE interval where f lies within
                    f(VMID) +- (s/2 + q), the residual that band search leaves (s = the band's step, the larger
                    of its neighbours' steps; q = 30 MHz, one count at W = 128); every segment that overlaps the
                    landing range counts.
  reach_margin_<mode>_mhz  least over bands and both directions of |f(window edge) - f(VMID)| - (s/2 + q + 20 MHz)
                    (architecture, R3): >= 0 means each band reaches far enough either side of f(VMID).
  alpha_<mode>      1 - exp(-T0/tau), tau = C_tail/(gm1 + gm2 + gmb1 + gmb2): conductances averaged over one
                    simulated cycle (band 3, VMID) by evaluating the pair devices at 32 bias points of that cycle
                    at this corner; C_tail = the tail node's capacitance from an .ac at the rest point (at 10 MHz
                    in filter mode: CT itself; at 1 GHz in fallback, above the corner of the 100 kOhm that holds
                    CT's floating plate); T0 = the cycle's period.
  amp_<mode>_v      largest differential tank amplitude (peak of v(OUTP) - v(OUTN)) over all bands and points;
                    2A of the review (R9) is this figure, to hold against vth_pair_v
  vth_pair_v        threshold voltage of a pair device at its rest point (tail at the source), this corner
  amp_min_<mode>_v  smallest differential amplitude over all runs
  gmrp_coil_ratio   gm x Rp,diff/2 at the rest point (band 3, VMID, filter), gm of one pair device, Rp,diff of
                    the coil alone at 3.8 GHz by .ac (the architecture's definition, coil Rp,diff about 240 ohm)
  gmrp_tank_ratio   the same with Rp,diff = the whole tank's loss at 3.8 GHz by .ac at the rest point (coil,
                    varactor, bank, buffers and the pair's own gds; the pair's -gm/2 added back)
  rp_coil_ohm, rp_diff_ohm  those two resistances
  tail_ripple_ratio peak-to-peak ripple of the tail node, filter / fallback (band 3, VMID): a direct look at
                    how stiff CT (with its damping resistor) holds the tail at 2 f0
  itail_ma          tail current (Mt and its band legs, 2.4 mA + 75 uA x BAND by design) at the rest point of
                    band 3, VMID, filter mode
  viref_v, vtail_rest_v  IREF pin and tail node voltages at that rest point
  tank_cm_v         mean of (v(OUTP) + v(OUTN))/2 while oscillating (band 3, VMID, filter)
  power_vco_mw      vdd x (mean current of the vco's VDD pin + IREF), band 3, VMID, filter mode
  power_cmlbuf_mw   vdd x mean current of the two buffers / 2 (one buffer)
  squeg_<mode>_pct  largest envelope modulation over the last 10 ns of any run, %: > 5 fails (exit 1)
  cml_cm_v, cml_swing_v  buffer output common mode and single-ended peak swing (band 3, VMID, filter)
Exit status 1 if any simulation fails, a measure is missing or unparsable, or the envelope squegs / does not
settle.

Importable: measure_fv(band, tail_en, vtunes, folder) -> [Hz]; tank_circuit(), bench_sources(...); the
measurements analyse_wave, envelope_figures, window_frequency, band_figures, alpha_from (tested in
tests/test_vco_measure.py; zero crossings and the Kvco spread come from benches/measure.py).
"""
import argparse
import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402

CELLS = ["vco", "coil", "cmlbuf"]
Q_COUNT_HZ = 30e6            # one count of the band search (q = N fref / W, W = 128)
TSTEP = 4e-12                # max time step (>= 58 steps a cycle at 4.3 GHz)
T_SHORT = 50e-9              # run length of points off VMID
T_LONG = 80e-9               # run length of the VMID point (squegging check)
T_MEAS = 8e-9                # frequency window at the end of a run
T_ENV = 10e-9                # envelope window at the end of a run
SQUEG_PCT = 5.0
C_LOAD = "15f"               # stand-in of the next stage's clock-pair input, each side


def tank_circuit():
    """The test circuit: vco + coil + two cmlbuf loads, nodes vtune iref b0 b1 b2 ten vddv vddb vbn, ground 0."""
    return """* --- test circuit: vco + coil + two cmlbuf loads (benches/vco.py tank_circuit)
Xvco outp outn ctap vtune iref b0 b1 b2 ten vddv 0 vco
Xcoil outp outn ctap coil
* buffer a (drives div23_cml), buffer b (drives quadgen); 15 fF a side: stand-in of the next clock pair
Xba outp outn oap oan vbn vddb 0 cmlbuf
Xbb outp outn obp obn vbn vddb 0 cmlbuf
Cla1 oap 0 {cl}
Cla2 oan 0 {cl}
Clb1 obp 0 {cl}
Clb2 obn 0 {cl}
""".format(cl=C_LOAD)


def bench_sources(band, tail_en, vtune, vdd, kick=True):
    """Bench-only sources: supplies, IREF, VBN stand-in, codes, VTUNE and the start-up kick."""
    b = [(band >> i) & 1 for i in range(3)]
    s = f"""* --- bench sources (test-bench only)
Vddv vddv 0 dc {vdd}
Vddb vddb 0 dc {vdd}
Vddi vddi 0 dc {vdd}
* IREF_VCO: 100 uA into the vco's IREF pin (from its own supply source, so Vddv reads the vco alone)
Iref vddi iref dc 100u
* VBN_CML stand-in: the bias block's unit-tail replica, W = 2 um, L = 0.5 um at 100 uA
Ivbn vddi vbn dc 100u
XMvbn vbn vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vtune vtune 0 dc {vtune}
Vb0 b0 0 dc {b[0] * vdd}
Vb1 b1 0 dc {b[1] * vdd}
Vb2 b2 0 dc {b[2] * vdd}
Vten ten 0 dc {tail_en * vdd}
"""
    if kick:
        s += ("* start from rest: tiny deliberate asymmetry, 20 uA for 50 ps (1 fC) into OUTP at 0.1 ns\n"
              "Ikick 0 outp pulse(0 20u 0.1n 10p 10p 50p 1)\n")
    return s


def window(vdd):
    return 0.25, vdd - 0.25


def vtune_points(vdd):
    lo, hi = window(vdd)
    return [lo + (hi - lo) * i / 6 for i in range(7)]


def _tran_deck(band, tail_en, vtune, vdd, tstop, extra_save=""):
    body = bench_sources(band, tail_en, vtune, vdd) + tank_circuit() + f"""
.options method=trap
.tran {TSTEP} {tstop} 0 {TSTEP}
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(outp) v(outn) v(xvco.tailn) v(oap) v(oan) i(vddv) i(vddb) {extra_save}
.endc
"""
    return sr.deck(body, title=f"vco bench band {band} tail_en {tail_en} vtune {vtune:.4f}", cells=CELLS)


def envelope_figures(t, v, tstop):
    """Envelope of v: the peak of |v| in each cycle, from the sample before one rising zero crossing to the
    sample before the next, timed at the latter sample. Returns (mod_pct, drift_pct): the envelope's
    modulation (max - min) / mean over the last T_ENV before tstop, and the move of its mean from the T_ENV
    before, both in % of the last window's mean. (measure.envelope times a cycle at its middle and takes the
    samples between the crossing times; the bench keeps its own windows, so its figures stay as they were.)"""
    t, v = np.asarray(t, dtype=float), np.asarray(v, dtype=float)
    if t.shape != v.shape or not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise sr.SimError("envelope: a waveform of unequal length or not finite")
    up = np.where((v[:-1] < 0) & (v[1:] >= 0))[0]
    pk_t, pk = [], []
    for a, b in zip(up[:-1], up[1:]):
        seg = np.abs(v[a:b + 1])
        pk_t.append(t[b])
        pk.append(seg.max())
    pk_t, pk = np.array(pk_t), np.array(pk)
    last = pk_t > tstop - T_ENV
    prev = (pk_t > tstop - 2 * T_ENV) & ~last
    if last.sum() < 10 or prev.sum() < 10:
        raise sr.SimError("too few cycles in the envelope windows")
    env = pk[last]
    mod_pct = 100 * (env.max() - env.min()) / env.mean()
    drift_pct = 100 * abs(env.mean() - pk[prev].mean()) / env.mean()
    return float(mod_pct), float(drift_pct)


def window_frequency(tc, t_from, min_crossings=10):
    """Mean frequency from rising-crossing times tc after t_from: (count - 1) / (last - first).
    (measure.frequency fits a line to the crossings instead; on this bench's waveforms the two differ by
    < 3e-7, which would still move the last printed digits, so the bench keeps its own.)"""
    tc = np.asarray(tc, dtype=float)
    tt = tc[tc > t_from]
    if len(tt) < min_crossings:
        raise sr.SimError(f"too few crossings in the frequency window: {len(tt)}")
    if not np.all(np.isfinite(tt)) or tt[-1] <= tt[0]:
        raise sr.SimError("crossing times not finite or not increasing")
    return float((len(tt) - 1) / (tt[-1] - tt[0]))


def analyse(path, tstop):
    """Frequency, amplitude and envelope figures of one run's waveform file."""
    w = sr.read_wrdata(path, ["v(outp)", "v(outn)", "v(xvco.tailn)", "v(oap)", "v(oan)", "i(vddv)", "i(vddb)"])
    return analyse_wave(w, tstop, path), w


def analyse_wave(w, tstop, path=""):
    """analyse() on waveforms w (read_wrdata's dict)."""
    t = w["time"]
    v = w["v(outp)"] - w["v(outn)"]
    tc = ms.crossings(t, v, 0.0, "rise")
    if len(tc) < 20:
        raise sr.SimError(f"{path}: only {len(tc)} rising zero crossings: the VCO did not start")
    try:
        mod_pct, drift_pct = envelope_figures(t, v, tstop)
        f = window_frequency(tc, tstop - T_MEAS)
    except sr.SimError as e:
        raise sr.SimError(f"{path}: {e}")
    steps = np.diff(t[t > tstop - T_MEAS]).mean()
    m = t > tstop - T_MEAS
    out = dict(f=f, amp=float(np.abs(v[m]).max()), mod_pct=float(mod_pct), drift_pct=float(drift_pct),
               steps_per_cycle=1 / (f * steps), ivddv=float(-w["i(vddv)"][m].mean()),
               ivddb=float(-w["i(vddb)"][m].mean()),
               cml_cm=float(((w["v(oap)"] + w["v(oan)"]) / 2)[m].mean()),
               cml_swing=float((w["v(oap)"][m].max() - w["v(oap)"][m].min()) / 2),
               tail_mean=float(w["v(xvco.tailn)"][m].mean()),
               tail_pp=float(np.ptp(w["v(xvco.tailn)"][m])),
               tank_cm=float(((w["v(outp)"] + w["v(outn)"]) / 2)[m].mean()))
    return out


def _job(band, tail_en, vtune, vdd, folder, tstop):
    name = f"b{band}_t{tail_en}_v{int(round(vtune * 1e4)):05d}"
    return (_tran_deck(band, tail_en, vtune, vdd, tstop), Path(folder) / name, "run", ()), tstop


def measure_fv(band, tail_en, vtunes, folder):
    """Frequencies (Hz) of `band` at the VTUNE values, this corner, same circuit and method as the bench."""
    vdd = sr.corner()["vdd"]
    jobs = [_job(band, tail_en, v, vdd, folder, T_SHORT) for v in vtunes]
    sr.run_many([j for j, _ in jobs])
    return [analyse(j[1] / "wave.txt", ts)[0]["f"] for j, ts in jobs]


def _rest_deck(vdd, tail_en):
    """Rest point of band 3 at VMID: tail current, pair threshold, tail capacitance and tank loss by .ac."""
    body = bench_sources(3, tail_en, vdd / 2, vdd, kick=False) + tank_circuit() + f"""
* .ac probes on internal nodes (bench only): 1 A into the tail node, differential 1 A into the tank
Iact 0 xvco.tailn dc 0 ac 0
Iacp 0 outp dc 0 ac 0
Iacn outn 0 dc 0 ac 0
* a lone coil instance, for its own Rp,diff at 3.8 GHz
Vcc2 cc2 0 dc {vdd}
Xcoil2 cp2 cn2 cc2 coil
Iac2p 0 cp2 dc 0 ac 1
Iac2n cn2 0 dc 0 ac 1
.control
op
let itail = @n.xvco.xmt.nsg13_lv_nmos[ids] + @n.xvco.xmt0.nsg13_lv_nmos[ids] + @n.xvco.xmt1.nsg13_lv_nmos[ids] + @n.xvco.xmt2.nsg13_lv_nmos[ids]
let viref = v(iref)
let vtailrest = v(xvco.tailn)
print viref vtailrest
let vthp = @n.xvco.xm1.nsg13_lv_nmos[vth]
let gmp = @n.xvco.xm1.nsg13_lv_nmos[gm]
print itail vthp gmp
alter iact acmag = 1
ac lin 1 {{fct}} {{fct}}
let ctail = imag(1/v(xvco.tailn))/(2*pi*{{fct}})
print ctail
alter iact acmag = 0
alter iacp acmag = 1
alter iacn acmag = 1
ac lin 1 3.8e9 3.8e9
let ydiff = 1/(v(outp) - v(outn))
let gtank = real(ydiff)
let rpcoil = 1/real(1/(v(cp2) - v(cn2)))
print gtank rpcoil
.endc
"""
    return sr.deck(body.replace("{fct}", "10e6" if tail_en else "1e9"),
                   title=f"vco bench rest point tail_en {tail_en}", cells=CELLS)


def _pair_params():
    """W, L, ng and junction geometry of the pair device XM1 from the vco netlist in use."""
    text = sr.netlist_text(["vco"])
    m = re.search(r"^\s*XM1\s+\S+\s+\S+\s+\S+\s+\S+\s+sg13_lv_nmos\s+(.*)$", text, re.M | re.I)
    if not m:
        raise sr.SimError("pair device XM1 not found in the vco netlist")
    return m.group(1).strip()


def _gm_deck(samples, params):
    """Both pair devices at each sampled bias point of the cycle: gm and gmb by .op."""
    lines = []
    for i, (vp, vn, vt) in enumerate(samples):
        lines.append(f"Vp{i} p{i} 0 dc {vp:.6f}\nVn{i} n{i} 0 dc {vn:.6f}\nVt{i} t{i} 0 dc {vt:.6f}")
        lines.append(f"XA{i} p{i} n{i} t{i} 0 sg13_lv_nmos {params}")
        lines.append(f"XB{i} n{i} p{i} t{i} 0 sg13_lv_nmos {params}")
    prints = " ".join(f"@n.xa{i}.nsg13_lv_nmos[gm] @n.xa{i}.nsg13_lv_nmos[gmb] "
                      f"@n.xb{i}.nsg13_lv_nmos[gm] @n.xb{i}.nsg13_lv_nmos[gmb]" for i in range(len(samples)))
    body = "\n".join(lines) + f"""
.control
op
let gsum = 0
""" + "".join(f"let gsum = gsum + @n.xa{i}.nsg13_lv_nmos[gm] + @n.xa{i}.nsg13_lv_nmos[gmb] + "
              f"@n.xb{i}.nsg13_lv_nmos[gm] + @n.xb{i}.nsg13_lv_nmos[gmb]\n" for i in range(len(samples))) + f"""
let gavg = gsum/{len(samples)}
print gavg
.endc
"""
    return sr.deck(body, title="vco bench: pair conductances over one cycle", cells=[])


def cycle_samples(w, f, tstop, n=32):
    """n evenly spaced samples (outp, outn, tail) over the last full cycle."""
    t = w["time"]
    T = 1 / f
    ts = tstop - 2 * T + np.arange(n) * T / n
    return [(float(np.interp(x, t, w["v(outp)"])), float(np.interp(x, t, w["v(outn)"])),
             float(np.interp(x, t, w["v(xvco.tailn)"]))) for x in ts]


def band_figures(f, pts, imid):
    """Band figures from the tuning table f[band][point] (Hz) at the VTUNE points pts (V), VMID = pts[imid].

    steps[b]    f_VMID(b) - f_VMID(b + 1) (higher code = lower f)
    overlap_pct least over adjacent bands of (top of band b+1 - bottom of band b) / steps[b] x 100
    spread[b]   Kvco spread of band b over its landing range, % (see the module's doc; the segment slopes'
                (max - min) / (max + min), measure.spread_pct)
    reach[b]    least of f(window top) - f_VMID and f_VMID - f(window bottom), less (s/2 + q + 20 MHz), Hz
    """
    f = np.asarray(f, dtype=float)
    pts = np.asarray(pts, dtype=float)
    nb, npt = f.shape
    if nb < 2 or npt != len(pts) or not 0 < imid < npt - 1 or not np.all(np.isfinite(f)):
        raise sr.SimError(f"band table of shape {f.shape} against {len(pts)} points, VMID index {imid}")
    if np.any(np.diff(pts) <= 0):
        raise sr.SimError("VTUNE points not increasing")
    fvm = f[:, imid]
    steps = fvm[:-1] - fvm[1:]
    ov = [(f[b + 1].max() - f[b].min()) / steps[b] * 100 for b in range(nb - 1)]
    spread, reach = [], []
    for b in range(nb):
        s_b = max(steps[max(b - 1, 0)], steps[min(b, nb - 2)])
        land = s_b / 2 + Q_COUNT_HZ
        k = np.diff(f[b]) / np.diff(pts)
        lo = np.interp(fvm[b] - land, f[b], pts)     # f rises with VTUNE
        hi = np.interp(fvm[b] + land, f[b], pts)
        seg = [i for i in range(npt - 1) if pts[i + 1] > lo and pts[i] < hi]
        spread.append(ms.spread_pct(k[seg]))
        need = s_b / 2 + Q_COUNT_HZ + 20e6
        reach.append(min(f[b].max() - fvm[b], fvm[b] - f[b].min()) - need)
    return dict(steps=steps, overlap_pct=min(ov), spread=spread, reach=reach)


def alpha_from(t0, c_tail, g_sum):
    """alpha = 1 - exp(-T0/tau), tau = C_tail / (gm1 + gm2 + gmb1 + gmb2) (seconds, farads, siemens)."""
    if not (t0 > 0 and c_tail > 0 and g_sum > 0):
        raise sr.SimError(f"alpha: T0 {t0}, C_tail {c_tail}, conductance {g_sum} must all be positive")
    return 1 - math.exp(-t0 * g_sum / c_tail)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--plot", help="write the tuning-curve plot (all bands, both modes) to this PNG")
    ap.add_argument("--table", help="also write the per-band table (markdown) to this file")
    args = ap.parse_args()

    c = sr.corner()
    vdd = c["vdd"]
    vmid = vdd / 2
    pts = vtune_points(vdd)
    imid = 3
    base = sr.run_dir("vco")

    # ---- all transients: 8 bands x 7 points x 2 modes, every run from rest
    jobs, keys = [], []
    for te in (1, 0):
        for band in range(8):
            for i, v in enumerate(pts):
                ts = T_LONG if i == imid else T_SHORT
                j, _ = _job(band, te, v, vdd, base, ts)
                jobs.append(j)
                keys.append((te, band, i, ts))
    rest_jobs = [(_rest_deck(vdd, te), base / f"rest_t{te}", "run", ["itail", "vthp", "gmp", "ctail", "gtank", "rpcoil",
                                                                  "viref", "vtailrest"])
                 for te in (1, 0)]
    results = sr.run_many(jobs + rest_jobs)
    rest = {1: results[-2], 0: results[-1]}

    res, waves = {}, {}
    for (te, band, i, ts), j in zip(keys, jobs):
        r, w = analyse(j[1] / "wave.txt", ts)
        res[(te, band, i)] = r
        if band == 3 and i == imid:
            waves[te] = (w, r, ts)

    # ---- alpha from the simulated cycle's conductances (band 3, VMID), each mode
    params = _pair_params()
    gm_jobs = []
    for te in (1, 0):
        w, r, ts = waves[te]
        gm_jobs.append((_gm_deck(cycle_samples(w, r["f"], ts), params), base / f"gm_t{te}", "run", ["gavg"]))
    gmr = sr.run_many(gm_jobs)
    alpha = {}
    for te, g in zip((1, 0), gmr):
        alpha[te] = alpha_from(1 / waves[te][1]["f"], rest[te]["ctail"], g["gavg"])

    figs = {}
    fails = []
    table = {}
    for te, mode in ((1, "filter"), (0, "fallback")):
        f = np.array([[res[(te, b, i)]["f"] for i in range(7)] for b in range(8)])
        table[mode] = f
        fvm = f[:, imid]
        bf = band_figures(f, pts, imid)
        if np.any(bf["steps"] <= 0):
            fails.append(f"{mode}: band frequencies at VMID not decreasing with code: {fvm / 1e9}")
        figs[f"fmin_{mode}_ghz"] = f[7].min() / 1e9
        figs[f"fmax_{mode}_ghz"] = f[0].max() / 1e9
        figs[f"overlap_{mode}_pct"] = bf["overlap_pct"]
        spread, reach = bf["spread"], bf["reach"]
        figs[f"kvco_spread_{mode}_pct"] = max(spread)
        figs[f"reach_margin_{mode}_mhz"] = min(reach) / 1e6
        figs[f"alpha_{mode}"] = alpha[te]
        amps = [res[(te, b, i)]["amp"] for b in range(8) for i in range(7)]
        figs[f"amp_{mode}_v"] = max(amps)
        figs[f"amp_min_{mode}_v"] = min(amps)
        mods = [res[(te, b, i)]["mod_pct"] for b in range(8) for i in range(7)]
        drifts = [res[(te, b, i)]["drift_pct"] for b in range(8) for i in range(7)]
        figs[f"squeg_{mode}_pct"] = max(mods)
        figs[f"env_drift_{mode}_pct"] = max(drifts)
        for b in range(8):
            for i in range(7):
                r = res[(te, b, i)]
                if r["mod_pct"] > SQUEG_PCT:
                    fails.append(f"squegging: {mode} band {b} VTUNE {pts[i]:.3f}: envelope modulated by "
                                 f"{r['mod_pct']:.1f} % over the last {T_ENV * 1e9:.0f} ns")
                if r["drift_pct"] > SQUEG_PCT:
                    fails.append(f"envelope not settled: {mode} band {b} VTUNE {pts[i]:.3f}: mean amplitude "
                                 f"moved {r['drift_pct']:.1f} % between the last two {T_ENV * 1e9:.0f} ns windows")
                if r["steps_per_cycle"] < 50:
                    fails.append(f"{mode} band {b}: only {r['steps_per_cycle']:.0f} time steps a cycle")
        table[mode + "_amp"] = np.array([[res[(te, b, i)]["amp"] for i in range(7)] for b in range(8)])
        table[mode + "_fvm"] = fvm
        table[mode + "_spread"] = spread
        table[mode + "_reach"] = reach
    r3 = waves[1][1]
    rp_other = 1 / (rest[1]["gtank"] + rest[1]["gmp"] / 2)   # pair's -gm/2 added back
    figs["vth_pair_v"] = rest[1]["vthp"]
    figs["rp_diff_ohm"] = rp_other
    figs["rp_coil_ohm"] = rest[1]["rpcoil"]
    figs["gmrp_coil_ratio"] = rest[1]["gmp"] * rest[1]["rpcoil"] / 2
    figs["gmrp_tank_ratio"] = rest[1]["gmp"] * rp_other / 2
    figs["tail_ripple_ratio"] = waves[1][1]["tail_pp"] / waves[0][1]["tail_pp"]
    figs["itail_ma"] = rest[1]["itail"] * 1e3
    figs["itail_fallback_ma"] = rest[0]["itail"] * 1e3
    figs["ctail_filter_pf"] = rest[1]["ctail"] * 1e12
    figs["ctail_fallback_pf"] = rest[0]["ctail"] * 1e12
    figs["power_vco_mw"] = vdd * (r3["ivddv"] + 100e-6) * 1e3
    figs["power_cmlbuf_mw"] = vdd * r3["ivddb"] / 2 * 1e3
    figs["viref_v"] = rest[1]["viref"]
    figs["vtail_rest_v"] = rest[1]["vtailrest"]
    figs["tank_cm_v"] = r3["tank_cm"]
    figs["cml_cm_v"] = r3["cml_cm"]
    figs["cml_swing_v"] = r3["cml_swing"]
    figs["steps_per_cycle_min"] = min(r["steps_per_cycle"] for r in res.values())

    for k, v in figs.items():
        if not np.isfinite(v):
            fails.append(f"figure {k} is not a number")
        print(f"{k} = {v:.6g}")

    if True:   # the per-band table always goes to the run folder; --table copies it
        md = [f"corner {c['name']} (vdd {vdd} V, {c['temp']} C), VMID = {vmid:.3f} V; "
              f"VTUNE points (V): " + ", ".join(f"{p:.3f}" for p in pts), ""]
        for te, mode in ((1, "filter"), (0, "fallback")):
            f = table[mode]
            md.append(f"### {mode} mode (TAIL_EN = {te})")
            md.append("")
            md.append("| band | " + " | ".join(f"f@{p:.3f}" for p in pts) +
                      " | Kvco@VMID MHz/V | Kvco segs MHz/V | spread % | reach margin MHz | amp max V |")
            md.append("|---|" + "---|" * 12)
            for b in range(8):
                k = np.diff(f[b]) / np.diff(pts) / 1e6
                kv = (f[b][imid + 1] - f[b][imid - 1]) / (pts[imid + 1] - pts[imid - 1]) / 1e6
                md.append(f"| {b} | " + " | ".join(f"{x / 1e9:.4f}" for x in f[b]) +
                          f" | {kv:.0f} | " + " ".join(f"{x:.0f}" for x in k) +
                          f" | {table[mode + '_spread'][b]:.1f} | {table[mode + '_reach'][b] / 1e6:.0f} | "
                          f"{table[mode + '_amp'][b].max():.3f} |")
            md.append("")
        text = "\n".join(md)
        (base / "table.md").write_text(text)
        if args.table:
            Path(args.table).write_text(text)
        print(f"per-band table written to {base / 'table.md'}", file=sys.stderr)

    if args.plot:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
        fig, ax = plt.subplots(figsize=(6.4, 4.2))
        for te, mode, ls in ((1, "filter", "-"), (0, "fallback", "--")):
            for b in range(8):
                ax.plot(pts, table[mode][b] / 1e9, ls, marker="o", ms=3, color=f"C{b}",
                        label=f"band {b}" if te == 1 else None)
        ax.axvline(vmid, color="grey", lw=0.8)
        for fc in (3.75, 3.875):
            ax.axhline(fc, color="k", lw=0.6, ls=":")
        ax.set_xlabel("VTUNE (V)")
        ax.set_ylabel("f (GHz)")
        ax.set_title(f"VCO tuning, {c['name']} corner: benches/vco.py, spice/vco.sp\n"
                     "solid: tail filter in, dashed: fallback", fontsize=9)
        ax.legend(fontsize=7, ncol=2)
        ax.grid(alpha=0.3)
        fig.tight_layout()
        Path(args.plot).parent.mkdir(parents=True, exist_ok=True)
        fig.savefig(args.plot, dpi=110)

    if fails:
        for m in fails:
            print("FAIL: " + m, file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except sr.SimError as e:
        print(f"FAIL: {e}", file=sys.stderr)
        sys.exit(1)
