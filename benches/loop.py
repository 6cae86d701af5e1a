#!/usr/bin/env python3
"""Benches loop_filter (N = 31, tail filter in) and loop_fallback (N = 30, tail capacitor out).

The specification's closed-loop check at one corner, in the two runs that stand in for a whole-transistor
settling run (which takes far longer than 30 minutes a corner: doc/runs/loop_full_tt.md):

1. Short transistor measurements at the corner of what the settling run needs, on spice/pll_top.sp itself with
   the pump off, REF low and VCP held by a bench source: f(VMID) of bands 0 and 7 and of those around the
   target (the preset band is the one nearest N * fref, as the band search would choose it), the landing
   band's f(VTUNE) at five tuning voltages,
   and the divider chain's ratio (VCO cycles counted between FB edges in the same runs).
2. The settling run: transistor bias, pfd, cp and lf; the oscillator and dividers as a phase accumulator
   fitted to step 1 (a cubic f(VTUNE) over the band, divided by the measured ratio) that feeds FB through
   real (transistor) edges. It starts from the preset band with VTUNE precharged to VMID by VFORCE (as the
   sequencer leaves it), and with FB 1 ns late. Prints lock_err_ps: the largest REF-to-FB edge error over the
   last microsecond.
3. Ten reference cycles on transistors alone (spice/pll_top.sp, every block), started in lock (VTUNE at the
   fitted lock voltage) with FB 100 ps late, 50 steps a VCO cycle: prints count_err (VCO cycles between FB
   edges less N, worst of ten), correction_mv (VTUNE move in the direction that cancels the error; a wrong
   sign comes out negative) and power_mw (every analog block, from the one supply).

Every figure is a schematic figure; the lines starting with 'run:' say which run made each. The script
exits non-zero when a simulation fails or a figure can't be measured.

    python3 benches/loop.py --tail filter --n 31          (CORNER=tt|ss|ff stand-alone; signoff sets it)
    python3 benches/loop.py --tail filter --n 31 --full   whole-transistor settling run (hours; make loop FULL=1)
"""
import argparse
import os
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402

FREF = 125e6
TREF = 1.0 / FREF
ICP_CODE = 1            # 150 uA: the loop plan's pump current (doc/loop_plan.md)
PHASE_ERR_SETTLE = 1e-9  # FB late by 1 ns at the start of the settling run
PHASE_ERR_TEN = 100e-12  # FB late by 100 ps at the start of the ten-cycle run
T_SETTLE = 4e-6          # settling run length after release: the behavioural loop settles in 0.8 us (doc/runs/behav_lock.md); 1 us is judged
T_PRE = 50e-9            # settling run: VFORCE holds VTUNE at VMID before release, as in SEARCH
ALL_CELLS = sr.CELLS

# Bench-only parts: an inverter pair that gives the ideal REF and the accumulator's FB real edges, and the
# NMOS diode standing in for the VCO's tail-mirror input on the bias block's IREF_VCO output.
SHAPER = """
.subckt bench_shaper IN OUT VDD VSS
* bench part: two inverters give an ideal edge the slope and delay of a real gate
XMP1 mid IN VDD VDD sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMN1 mid IN VSS VSS sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP2 OUT mid VDD VDD sg13_lv_pmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMN2 OUT mid VSS VSS sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
Cw1 mid VSS 2f
.ends bench_shaper
"""


def say(*a):
    print(*a, flush=True)


def logic(name, value, vdd):
    return f"V{name} {name} 0 {vdd if value else 0}\n"


def controls(vdd, n, tail_en, band, icp_code, cpen, vforce):
    p = n - 16
    if not 0 <= p <= 15:
        raise sr.SimError(f"N = {n} is outside 16..31")
    s = ""
    for i in range(4):
        s += logic(f"p{i}", (p >> i) & 1, vdd)
    for i in range(3):
        s += logic(f"b{i}", (band >> i) & 1, vdd)
    s += logic("tailen", tail_en, vdd)
    s += logic("icp0", icp_code & 1, vdd) + logic("icp1", (icp_code >> 1) & 1, vdd)
    if isinstance(cpen, str):
        s += f"Vcpen cpen 0 {cpen}\n"
    else:
        s += logic("cpen", cpen, vdd)
    if isinstance(vforce, str):
        s += f"Vvforce vforce 0 {vforce}\n"
    else:
        s += logic("vforce", vforce, vdd)
    return s


# ---------------------------------------------------------------- step 1: transistor measurements
T_OPEN = 44e-9   # open-loop run: the VCO and the dividers start, then the last 20 ns are measured


def open_loop_deck(band, tail_en, n, vtune):
    """pll_top with the pump off, REF held low and VCP held by a bench source, so that VTUNE sits at that
    voltage behind R3-C3 exactly as in lock (a source on VTUNE itself would short the varactors' common-mode
    ripple and read another frequency): f and the divider's ratio."""
    vdd = sr.corner()["vdd"]
    f_guess = n * FREF
    step = 1.0 / (50 * f_guess)
    return f"""
* open loop: every block on transistors, VCP (so VTUNE) held at {vtune:.4f} V by the bench, pump off, REF low
VDD vdd 0 {vdd}
xtop ref vdd 0 b0 b1 b2 tailen icp0 icp1 cpen vforce p0 p1 p2 p3 fb fbc vcp vtune vwin outp outn ip in qp qn pll_top
{controls(vdd, n, tail_en, band, ICP_CODE, 0, 0)}
Vref ref 0 0
Vvt vcp 0 {vtune:.5f}
Cip ip 0 20f
Cin in 0 20f
Cqp qp 0 20f
Cqn qn 0 20f
.ic v(outp)={vdd + 0.05:.4f} v(outn)={vdd - 0.05:.4f}
.control
set wr_singlescale
set wr_vecnames
tran {step / 5:.4g} {T_OPEN:.4g} 0 {step:.4g}
wrdata open.dat v(outp) v(outn) v(fb)
.endc
"""


def open_loop_point(band, tail_en, n, vtune, folder):
    """Frequency (Hz) and counted divider ratio of pll_top at one band and tuning voltage."""
    vdd = sr.corner()["vdd"]
    sr.run(sr.deck(open_loop_deck(band, tail_en, n, vtune), "open loop point", ALL_CELLS, pll_top=True),
           folder, "open")
    w = sr.read_wrdata(folder / "open.dat", ["v(outp)", "v(outn)", "v(fb)"])
    t = w["time"]
    vd = w["v(outp)"] - w["v(outn)"]
    t_from = T_OPEN - 20e-9
    f = ms.frequency(t, vd, 0.0, t_from=t_from, min_cycles=40)
    tv = ms.crossings(t, vd, 0.0, "rise")
    tf = ms.crossings(t, w["v(fb)"], vdd / 2, "rise")
    tf = tf[(tf > t_from - 6e-9) & (tf < tv[-1])] if len(tv) else tf
    if len(tf) < 3:
        raise ms.MeasureError(f"band {band}, VTUNE {vtune:.3f} V: {len(tf)} feedback edges in the last 26 ns")
    return f, ms.cycle_counts(tv, tf)


def measure_landing(tail_en, n, folder):
    """Pick the preset band (f(VMID) nearest N*fref) and fit f(VTUNE) over it, on pll_top's transistors.

    The band search of the logic (a later issue) counts every band; here f(VMID) of bands 0 and 7 places the
    target between them (f falls monotonically with the code), and the predicted band and its neighbours are
    measured, so the nearest of those is the band the search would choose."""
    vdd = sr.corner()["vdd"]
    vmid = vdd / 2
    target = n * FREF
    from concurrent.futures import ThreadPoolExecutor
    fmid = {}

    def measure_bands(bands):
        todo = [b for b in bands if b not in fmid]
        with ThreadPoolExecutor(max_workers=sr.workers()) as ex:
            got = list(ex.map(lambda b: open_loop_point(b, tail_en, n, vmid, folder / f"band{b}"), todo))
        for b, g in zip(todo, got):
            fmid[b] = g

    measure_bands([0, 7])
    f0, f7 = fmid[0][0], fmid[7][0]
    guess = int(np.clip(round(7 * (f0 - target) / (f0 - f7)), 0, 7))
    measure_bands([b for b in (guess - 1, guess, guess + 1) if 0 <= b <= 7])
    band = min(fmid, key=lambda b: abs(fmid[b][0] - target))
    if band not in (0, 7) and not (band - 1 in fmid and band + 1 in fmid):
        measure_bands([band - 1, band + 1])
        band = min(fmid, key=lambda b: abs(fmid[b][0] - target))
    vts = [0.2, 0.4, vmid, vdd - 0.4, vdd - 0.2]
    with ThreadPoolExecutor(max_workers=sr.workers()) as ex:
        pts = list(ex.map(lambda iv: fmid[band] if iv[1] == vmid else
                          open_loop_point(band, tail_en, n, iv[1], folder / f"fit{band}_{iv[0]}"), enumerate(vts)))
    f = [p[0] for p in pts]
    counts = np.concatenate([p[1] for p in pts])
    coef, kv = ms.kvco_fit(vts, f, deg=3)
    return dict(band=band, fmid={b: fmid[b][0] for b in sorted(fmid)}, vts=vts, f=f, coef=coef, kvco=kv,
                counts=counts)


# ---------------------------------------------------------------- step 2: settling run
def settling_deck(fit, n_meas, tail_en, n, t_settle):
    c = sr.corner()
    vdd = c["vdd"]
    a3, a2, a1, a0 = fit["coef"]
    vlo, vhi = 0.02, vdd - 0.02
    vt = f"min(max(v(vtune),{vlo}),{vhi})"
    fexpr = f"({a0:.10e}+({a1:.10e})*{vt}+({a2:.10e})*{vt}^2+({a3:.10e})*{vt}^3)"
    t_rel = T_PRE
    x0 = -PHASE_ERR_SETTLE * FREF
    t_fbon = ((0.75 - x0) % 1.0) / FREF
    body = f"""
* settling run: transistor bias, pfd, cp, lf; VCO + dividers as a phase accumulator (bench part)
VDD vdd 0 {vdd}
xbias vdd 0 iref_cp iref_vco vbn vmid bias
* bench stand-in for the VCO tail mirror's input on IREF_VCO
XMd iref_vco iref_vco 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xpfd ref_p fb_p up upb dn dnb vdd 0 pfd
xcp up upb dn dnb vcp iref_cp icp0 icp1 cpen vforce vmid vwin vdd 0 cp
xlf vcp vtune 0 lf
{controls(vdd, n, tail_en, fit['band'], ICP_CODE, f"pwl(0 0 {t_rel:.4g} 0 {t_rel + 20e-12:.4g} {vdd})",
          f"pwl(0 {vdd} {t_rel:.4g} {vdd} {t_rel + 20e-12:.4g} 0)")}
* REF: ideal 125 MHz edges at k*8 ns, then real edges through the shaper
Vref refi 0 pulse(0 {vdd} {TREF - 15e-12:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})
xsr refi ref_p vdd 0 bench_shaper
Cwr ref_p 0 20f
* phase accumulator: x = integral of (f(VTUNE)/N - fref) dt in cycles, held until release (bench part,
* fitted at this corner: band {fit['band']}, f(VTUNE) cubic through {len(fit['vts'])} transistor points, ratio {n_meas})
Cx x 0 1n
Bx 0 x I = 1n*(v(run)*({fexpr}/{n_meas} - {FREF}))
Vrun run 0 pwl(0 0 {t_rel:.4g} 0 {t_rel + 20e-12:.4g} 1)
* FB is held low until a moment of its low half (phase 3/4), so that REF's first edge (at 8 ns) comes first
* and the PFD pairs each REF edge with the FB edge 1 ns after it
Vfbon fbon 0 pwl(0 0 {t_fbon:.4g} 0 {t_fbon + 20e-12:.4g} 1)
Bfb fbi 0 V = {vdd}*0.5*(1+tanh(12*sin(2*pi*({FREF}*time + v(x)))))*v(fbon)
xsf fbi fb_p vdd 0 bench_shaper
Cwf fb_p 0 30f
.ic v(x)={x0:.6g}
.control
set wr_singlescale
set wr_vecnames
tran 2p {t_rel + t_settle:.6g} 0 40p
wrdata settle.dat v(ref_p) v(fb_p) v(vtune) v(x) v(vcp)
.endc
"""
    return SHAPER + body


def settling_run(fit, n_meas, tail_en, n, folder, t_settle=T_SETTLE):
    c = sr.corner()
    vdd = c["vdd"]
    sr.run(sr.deck(settling_deck(fit, n_meas, tail_en, n, t_settle), "settling run",
                   ["bias", "pfd", "cp", "lf"]), folder, "settle")
    w = sr.read_wrdata(folder / "settle.dat", ["v(ref_p)", "v(fb_p)", "v(vtune)", "v(x)"])
    return analyse_settling(w, vdd, T_PRE, T_PRE + t_settle)


def analyse_settling(w, vdd, t_rel, t_end):
    tr = ms.crossings(w["time"], w["v(ref_p)"], vdd / 2, "rise")
    tf = ms.crossings(w["time"], w["v(fb_p)"], vdd / 2, "rise")
    tr = tr[tr > t_rel + TREF]
    err = ms.edge_errors(tr, tf, slips=True)
    lock_err = ms.lock_error(tr, tf, t_end, 1e-6)
    big = np.nonzero(np.abs(err) > 25e-12)[0]
    # time after release from which every edge error stays within 25 ps (nan: never within 25 ps)
    t_settled = (tr[big[-1] + 1] - t_rel) if len(big) and big[-1] + 1 < len(tr) else (
        float("nan") if len(big) else 0.0)
    return dict(lock_err=lock_err, t_ref=tr, err=err, t_settled=t_settled,
                vtune_end=float(ms.sample_at(w["time"], w["v(vtune)"], tr[-1] - 0.5e-9)[0]), w=w)


# ---------------------------------------------------------------- step 3: ten cycles on transistors
def ten_cycle_deck(fit, tail_en, n, v_lock, ref_delay, t_en, t_end, en_on=True,
                   vectors="v(outp) v(outn) v(fb) v(ref_p) v(vtune) i(VDD)", save_only=False):
    c = sr.corner()
    vdd = c["vdd"]
    f_vco = n * FREF
    step = 1.0 / (50 * f_vco)
    cpen = f"pwl(0 0 {t_en:.6g} 0 {t_en + 20e-12:.6g} {vdd})" if en_on else 0
    body = f"""
* ten reference cycles on transistors alone: every block (spice/pll_top.sp)
VDD vdd 0 {vdd}
xtop ref_p vdd 0 b0 b1 b2 tailen icp0 icp1 cpen vforce p0 p1 p2 p3 fb fbc vcp vtune vwin outp outn ip in qp qn pll_top
{controls(vdd, n, tail_en, fit['band'], ICP_CODE, cpen, 0)}
* the PHY's 20 fF loads on the quadrature outputs
Cip ip 0 20f
Cin in 0 20f
Cqp qp 0 20f
Cqn qn 0 20f
Vref refi 0 pulse(0 {vdd} {ref_delay - 15e-12:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})
xsr refi ref_p vdd 0 bench_shaper
* started in lock: VTUNE at the fitted lock voltage, the tank given a small differential kick to start
.ic v(vtune)={v_lock:.6f} v(vcp)={v_lock:.6f} v(outp)={vdd + 0.05:.4f} v(outn)={vdd - 0.05:.4f}
{".save " + vectors if save_only else ""}
.control
set wr_singlescale
set wr_vecnames
tran {step / 5:.4g} {t_end:.6g} 0 {step:.4g}
wrdata ten.dat {vectors}
.endc
"""
    return SHAPER + body


def aligned_run(fit, tail_en, n, v_lock, folder, phase_err, t_run, vectors=None, title="ten cycles",
                calibrate=True, save_only=False):
    """Whole-transistor run with REF set phase_err ahead of FB's first edge after a pre-roll.

    Pass 1 runs the loop open (pump disabled) to find where FB's edges fall once the VCO and the dividers run;
    pass 2 starts REF phase_err ahead of the first FB edge after the pre-roll and enables the pump half a
    reference period before that edge. Returns pass 2's waveforms, the enable time and pass 2's wall time."""
    c = sr.corner()
    vdd = c["vdd"]
    t_pre = 40e-9
    kv = float(np.polyval(np.polyder(fit["coef"]), v_lock))

    def pass1(v, d1):
        sr.run(sr.deck(ten_cycle_deck(fit, tail_en, n, v, TREF / 2, 1.0, t_pre + 2 * TREF, en_on=False,
                                      vectors="v(fb) v(ref_p)"), title + ", pass 1", ALL_CELLS, pll_top=True),
               d1, "ten")
        w1 = sr.read_wrdata(d1 / "ten.dat", ["v(fb)", "v(ref_p)"])
        tfb = ms.crossings(w1["time"], w1["v(fb)"], vdd / 2, "rise")
        late = tfb[tfb > t_pre - 3 * TREF]
        if len(late) < 4:
            raise ms.MeasureError(f"pass 1: {len(late)} feedback edges in the last 40 ns")
        f_fb = 1.0 / np.mean(np.diff(late[-4:]))
        return w1, tfb, f_fb

    # pass 1a: the loop open (pump off) from the fitted lock voltage: FB's frequency there, with REF and the
    # PFD running as in lock; the tuning voltage is then moved by the fitted gain to hit fref exactly
    if calibrate:
        w1, tfb, f_fb = pass1(v_lock, folder / "pass1a")
        v_lock = v_lock + (FREF - f_fb) * n / kv
    # pass 1b: from the corrected voltage, where FB's edges fall once the VCO and dividers run
    w1, tfb, f_fb = pass1(v_lock, folder / "pass1")
    say(f"run: {title}, loop open from VTUNE {v_lock:.4f} V: FB at {f_fb / 1e6:.4f} MHz")
    tfb = tfb[tfb > t_pre]
    if len(tfb) < 1:
        raise ms.MeasureError("pass 1: no feedback edge after the pre-roll")
    # the bench shaper's delay from the ideal REF edge (at TREF/2 in pass 1) to the PFD's input
    t_shaper = ms.crossings(w1["time"], w1["v(ref_p)"], vdd / 2, "rise")[0] - TREF / 2
    # REF starts (no edge before) phase_err ahead of that FB edge; FB edges before it leave the PFD's DN flop
    # set, which REF's first edge clears, so the pump is enabled half a period after REF's first edge and the
    # compared cycles start at REF's second edge
    ref_delay = tfb[0] - phase_err - t_shaper
    t_en = ref_delay + TREF / 2
    t_end = ref_delay + TREF + t_run
    d2 = folder / "pass2"
    kw = {} if vectors is None else {"vectors": vectors}
    if save_only:
        kw["save_only"] = True   # a long run keeps only the vectors it measures (else ngspice holds every node)
    t1 = time.time()
    sr.run(sr.deck(ten_cycle_deck(fit, tail_en, n, v_lock, ref_delay, t_en, t_end, **kw), title,
                   ALL_CELLS, pll_top=True), d2, "ten")
    wall = time.time() - t1
    return d2 / "ten.dat", t_en, wall, v_lock


def ten_cycles(fit, tail_en, n, v_lock, folder):
    vdd = sr.corner()["vdd"]
    path, t_en, _, _ = aligned_run(fit, tail_en, n, v_lock, folder, PHASE_ERR_TEN, 10 * TREF + 0.5e-9)
    w = sr.read_wrdata(path, ["v(outp)", "v(outn)", "v(fb)", "v(ref_p)", "v(vtune)", "i(vdd)"])
    return analyse_ten(w, vdd, n, t_en, fit)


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
    v_at = ms.sample_at(t, w["v(vtune)"], tr - 0.5e-9)
    corr = ms.correction(v_at[0], v_at[-1], sign)
    p = ms.average_power(t, w["i(vdd)"], vdd, tr[0], tr[-1])
    return dict(count_err=cnt_err, counts=counts, correction=corr, power=p, errs=errs, v_at=v_at)


# ---------------------------------------------------------------- the whole-transistor run (FULL=1)
def full_run(fit, tail_en, n, folder, t_settle):
    """The whole-transistor settling run: every block, VTUNE preset at VMID, FB 1 ns late, 50 steps a cycle."""
    vdd = sr.corner()["vdd"]
    path, t_en, wall, _ = aligned_run(fit, tail_en, n, vdd / 2, folder, PHASE_ERR_SETTLE, t_settle,
                                      vectors="v(fb) v(ref_p) v(vtune)", title="whole-transistor settling run",
                                      calibrate=False, save_only=True)
    w = sr.read_wrdata(path, ["v(fb)", "v(ref_p)", "v(vtune)"])
    tr = ms.crossings(w["time"], w["v(ref_p)"], vdd / 2, "rise")
    tf = ms.crossings(w["time"], w["v(fb)"], vdd / 2, "rise")
    tr = tr[tr > t_en]
    return dict(lock_err=ms.lock_error(tr, tf, tr[-1], 1e-6), wall=wall, t_end=float(w["time"][-1]))


def plot_settling(res, fit, tail, n, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    w = res["w"]
    c = sr.corner()
    fig, ax = plt.subplots(2, 1, figsize=(7, 5), sharex=True)
    k = max(1, len(w["time"]) // 20000)
    ax[0].plot(w["time"][::k] * 1e6, w["v(vtune)"][::k], lw=0.7)
    ax[0].set_ylabel("VTUNE (V)")
    ax[1].plot(res["t_ref"] * 1e6, res["err"] * 1e12, ".", ms=2)
    ax[1].axhline(25, color="r", lw=0.6)
    ax[1].axhline(-25, color="r", lw=0.6)
    ax[1].set_ylabel("FB - REF edge (ps)")
    ax[1].set_xlabel("time (us)")
    ax[1].set_ylim(-300, 1100)
    fig.suptitle(f"settling run, {c['name']}, tail {tail}, N = {n}, band {fit['band']} (benches/loop.py, "
                 f"schematic): lock_err {res['lock_err'] * 1e12:.1f} ps", fontsize=9)
    fig.tight_layout()
    fig.savefig(path, dpi=90)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--tail", choices=["filter", "fallback"], required=True)
    ap.add_argument("--n", type=int, required=True)
    ap.add_argument("--full", action="store_true", help="whole-transistor settling run instead")
    ap.add_argument("--plot", help="write the settling run's PNG here")
    ap.add_argument("--settle-us", type=float, default=T_SETTLE * 1e6)
    a = ap.parse_args()
    tail_en = 1 if a.tail == "filter" else 0
    c = sr.corner()
    root = sr.run_dir()
    t_start = time.time()
    say(f"run: loop bench, corner {c['name']}, tail {a.tail}, N = {a.n}; every figure is a schematic figure")

    fit = measure_landing(tail_en, a.n, root / "landing")
    say("run: step 1, pll_top on transistors, loop open, VCP held by the bench: f(VMID) of the bands measured "
        + ", ".join(f"band {b}: {f / 1e9:.4f} GHz" for b, f in fit["fmid"].items()))
    say(f"run: step 1, landing band {fit['band']}, f(VTUNE) at " +
        ", ".join(f"{v:.3f} V: {f / 1e9:.4f} GHz" for v, f in zip(fit["vts"], fit["f"])))
    vdd = c["vdd"]
    try:
        v_lock = ms.invert(fit["coef"], a.n * FREF, 0.05, vdd - 0.05)
    except ms.MeasureError as e:
        raise ms.MeasureError(f"the landing band can't reach {a.n * FREF / 1e9:.4f} GHz: {e}")
    kv_lock = float(np.polyval(np.polyder(fit["coef"]), v_lock))
    say(f"landing_band = {fit['band']}")
    say(f"vtune_lock_v = {v_lock:.4f}")
    say(f"kvco_lock_mhz_per_v = {kv_lock / 1e6:.2f}")

    if a.full:
        res = full_run(fit, tail_en, a.n, root / "full", a.settle_us * 1e-6)
        say(f"run: whole-transistor settling run (every block, {a.settle_us:.1f} us, 50 steps a VCO cycle)")
        say(f"lock_err_ps = {res['lock_err'] * 1e12:.2f}")
        say(f"full_run_minutes = {res['wall'] / 60:.1f}")
        return 0

    counts = fit["counts"]
    if np.any(counts != counts[0]):
        raise ms.MeasureError(f"the divider's ratio is not steady in the open-loop runs: {sorted(set(counts))}")
    n_meas = int(counts[0])
    say(f"run: step 1, divider chain on transistors (the same runs): {len(counts)} feedback periods of "
        f"{n_meas} VCO cycles")
    say(f"divider_ratio = {n_meas}")

    from concurrent.futures import ThreadPoolExecutor
    with ThreadPoolExecutor(max_workers=2) as ex:
        f_settle = ex.submit(settling_run, fit, n_meas, tail_en, a.n, root / "settle", a.settle_us * 1e-6)
        f_ten = ex.submit(ten_cycles, fit, tail_en, a.n, v_lock, root / "ten")
        res = f_settle.result()
        ten = f_ten.result()

    say("run: settling run (transistor bias, pfd, cp, lf; phase accumulator fitted in step 1; FB 1 ns late)")
    say(f"lock_err_ps = {res['lock_err'] * 1e12:.2f}")
    if np.isfinite(res["t_settled"]):
        say(f"settle_us = {res['t_settled'] * 1e6:.3f}")
    else:
        say("run: settling run, the edge error never stayed within 25 ps to the end of the run")
    say(f"vtune_settled_v = {res['vtune_end']:.4f}")
    say("run: ten reference cycles on transistors alone (spice/pll_top.sp), started in lock, FB 100 ps late")
    say(f"run: ten cycles, counts {[int(c) for c in ten['counts']]}, FB-REF errors (ps) "
        + " ".join(f"{e * 1e12:.1f}" for e in ten["errs"]))
    say(f"count_err = {ten['count_err']:.0f}")
    say(f"correction_mv = {ten['correction'] * 1e3:.3f}")
    say(f"power_mw = {ten['power'] * 1e3:.3f}")
    say(f"run: loop bench took {(time.time() - t_start) / 60:.1f} minutes")
    if a.plot:
        plot_settling(res, fit, a.tail, a.n, a.plot)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.SimError, ms.MeasureError) as e:
        print(f"loop bench failed: {e}", file=sys.stderr)
        sys.exit(1)
