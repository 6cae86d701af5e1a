#!/usr/bin/env python3
# ======================================================================================================================
# loop.py  Behavioural closed-loop lock transient, a design aid
# ======================================================================================================================
"""Behavioural closed-loop lock transient of the PLL (a design aid, never the IP)."""
import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from datetime import datetime, timezone
from pathlib import Path

import numpy as np
from scipy.integrate import solve_ivp
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import spicerun  # noqa: E402  (the project's ngspice runner: one folder a run, errors raise SimError)

_SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


def spice_value(text):
    """A number with an optional SPICE suffix: '9k' -> 9000.0, '200meg' -> 2e8, '70p' -> 7e-11."""
    m = re.fullmatch(r"\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)\s*(meg|[fpnumkgt])?\s*", text.lower())
    if not m:
        raise argparse.ArgumentTypeError(f"not a number: {text!r}")
    return float(m.group(1)) * _SUFFIX.get(m.group(2) or "", 1.0)


def options(argv=None):
    p = argparse.ArgumentParser(description=__doc__.split("\n\n")[0],
                                formatter_class=argparse.ArgumentDefaultsHelpFormatter)
    p.add_argument("--n", type=int, nargs="+", default=[31], help="divide ratio(s); several run in parallel")
    p.add_argument("--icp", type=spice_value, default=150e-6, help="pump current (A)")
    p.add_argument("--r1", type=spice_value, default=9e3, help="zero resistor (ohm)")
    p.add_argument("--c1", type=spice_value, default=70e-12, help="zero capacitor (F)")
    p.add_argument("--c2", type=spice_value, default=2.3e-12, help="shunt capacitor (F)")
    p.add_argument("--r3", type=spice_value, default=20e3, help="pole resistor (ohm)")
    p.add_argument("--c3", type=spice_value, default=0.53e-12, help="pole capacitor (F); R3 C3 = 15 MHz")
    p.add_argument("--kvco", type=spice_value, default=200e6, help="VCO gain (Hz/V)")
    p.add_argument("--fref", type=spice_value, default=125e6, help="reference (Hz)")
    p.add_argument("--vdd", type=spice_value, default=1.2, help="supply (V)")
    p.add_argument("--vmid", type=spice_value, default=0.6, help="VTUNE preset and VCO centre (V)")
    p.add_argument("--dv", type=spice_value, default=0.05, help="landing VTUNE - VMID (V); sets f0")
    p.add_argument("--f0", type=spice_value, default=None, help="VCO frequency at VMID (Hz); overrides --dv")
    p.add_argument("--phase-err", type=spice_value, default=1e-9, help="initial FB lateness (s)")
    p.add_argument("--treset", type=spice_value, default=200e-12, help="PFD reset delay (s)")
    p.add_argument("--tstop", type=spice_value, default=8e-6, help="transient length (s)")
    p.add_argument("--tmax", type=spice_value, default=10e-12, help="largest time step (s)")
    p.add_argument("--tol", type=spice_value, default=25e-12, help="settling band (s)")
    p.add_argument("--last", type=spice_value, default=1e-6, help="window for lock_err_ps (s)")
    p.add_argument("--plot", default=None, help="write a PNG of VTUNE and phase error vs time here")
    p.add_argument("--workdir", default=str(ROOT / "build" / "behav"), help="scratch folder")
    return p.parse_args(argv)


# ------------------------------------------------------------------------------------------------
# linear theory
# ------------------------------------------------------------------------------------------------
def z_filter(s, a):
    """Transimpedance VTUNE / I_pump of the R1-C1 || C2, R3-C3 filter."""
    y_cp = 1 / (a.r1 + 1 / (s * a.c1)) + s * a.c2 + 1 / (a.r3 + 1 / (s * a.c3))
    return (1 / y_cp) / (1 + s * a.r3 * a.c3)


def open_loop(f, a, n):
    """G(j 2 pi f) = (Icp / 2 pi) Z (2 pi Kvco / s) / N with the PFD's half-period delay."""
    s = 2j * np.pi * f
    return a.icp / (2 * np.pi) * z_filter(s, a) * (2 * np.pi * a.kvco / s) / n * np.exp(-s / (2 * a.fref))


def linear_loop(a, n):
    """fc (Hz) and PM (deg) of G; also the architecture's estimate Icp R1 Kvco / (2 pi N)."""
    g = lambda lf: np.log(abs(open_loop(10 ** lf, a, n)))  # noqa: E731
    fc = 10 ** brentq(g, 3.0, 9.0)
    pm = 180.0 + np.degrees(np.angle(open_loop(fc, a, n)))
    return dict(fc=fc, pm=pm, fc_est=a.icp * a.r1 * a.kvco / (2 * np.pi * n),
                fz=1 / (2 * np.pi * a.r1 * a.c1), fp3=1 / (2 * np.pi * a.r3 * a.c3), c1_c2=a.c1 / a.c2)


def linear_transient(a, n, f0, t):
    """The linear, averaged loop from the same start: err (s) and VTUNE (V) at times t.

    Pump current Icp fref err_d into VCP, err_d = err delayed by T/2 (first-order Pade);
    d err/dt = -(f_vco / N - fref) / fref.
    """
    tau = 1 / (2 * a.fref)

    def rhs(_, y):
        v1, vcp, vt, e, z = y
        ed = 2 * z - e
        i1 = (vcp - v1) / a.r1
        i3 = (vcp - vt) / a.r3
        fvco = f0 + a.kvco * (vt - a.vmid)
        return [i1 / a.c1, (a.icp * a.fref * ed - i1 - i3) / a.c2, i3 / a.c3,
                -(fvco / n - a.fref) / a.fref, (e - z) / (tau / 2)]

    y0 = [a.vmid, a.vmid, a.vmid, a.phase_err, a.phase_err]
    sol = solve_ivp(rhs, (0, t[-1]), y0, t_eval=t, method="LSODA", rtol=1e-9, atol=[1e-9, 1e-9, 1e-9, 1e-16, 1e-16])
    if not sol.success:
        raise RuntimeError(f"linear transient failed: {sol.message}")
    return sol.y[3], sol.y[2]


# ------------------------------------------------------------------------------------------------
# behavioural transient
# ------------------------------------------------------------------------------------------------
T0 = 2e-9  # first REF rising edge (50 % crossing); FB's phase is counted from here too
TR = 30e-12  # REF rise and fall (0-100 %)


def write_deck(a, n, f0):
    tref = 1 / a.fref
    x0 = -a.phase_err * a.fref  # FB late by phase_err
    blocks = (ROOT / "behav" / "blocks.sp").resolve()
    return f"""* behav/loop.py: behavioural closed loop, N = {n}
.include {blocks}
VDD vdd 0 {a.vdd}
VREF ref 0 PULSE(0 {a.vdd} {T0 - TR / 2:.6e} {TR:.3e} {TR:.3e} {tref / 2 - TR:.6e} {tref:.6e})
Xpfd ref fb up upb dn dnb vdd 0 pfd treset={a.treset:.6e}
Xcp up dn vcp cp icp={a.icp:.6e} vdd={a.vdd}
Xlf vcp vtune 0 lf r1={a.r1:.6e} c1={a.c1:.6e} c2={a.c2:.6e} r3={a.r3:.6e} c3={a.c3:.6e} vpre={a.vmid}
Xvco vtune fb x vdd 0 vcodiv f0={f0:.9e} kvco={a.kvco:.6e} vmid={a.vmid} n={n} fref={a.fref:.9e}
+ t0={T0:.6e} x0={x0:.9e} ksharp=100
.options method=trap reltol=1e-4 abstol=1e-12 vntol=1e-7 interp
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=12
tran {a.tmax:.3e} {a.tstop:.6e} 0 {a.tmax:.3e} uic
wrdata wave.txt v(ref) v(fb) v(vtune) v(x) v(up) v(dn)
echo sim_done = 1
quit
.endc
.end
"""


def crossings(t, v, level):
    """Rising crossings of `level`, linearly interpolated."""
    i = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[i] + (level - v[i]) * (t[i + 1] - t[i]) / (v[i + 1] - v[i])


def measure(a, n):
    f0 = a.f0 if a.f0 is not None else n * a.fref - a.kvco * a.dv
    folder = Path(a.workdir) / f"loop_n{n}"
    vals = spicerun.run(write_deck(a, n, f0), folder, "loop", expect=["sim_done"])
    del vals
    d = np.loadtxt(folder / "wave.txt", skiprows=1)
    t, ref, fb, vtune, x = d[:, 0], d[:, 1], d[:, 2], d[:, 3], d[:, 4]
    tr, tf = crossings(t, ref, a.vdd / 2), crossings(t, fb, a.vdd / 2)
    if len(tr) < 10 or len(tf) < 10:
        raise spicerun.SimError(f"N = {n}: too few edges (REF {len(tr)}, FB {len(tf)})")
    # pair each REF edge with the nearest FB edge; a missing FB edge (cycle slip) is an error
    j = np.clip(np.searchsorted(tf, tr), 1, len(tf) - 1)
    near = np.where(np.abs(tf[j - 1] - tr) < np.abs(tf[j] - tr), tf[j - 1], tf[j])
    err = near - tr
    tref = 1 / a.fref
    keep = tr < t[-1] - tref  # the last REF edge may have no FB edge after it
    tr, err = tr[keep], err[keep]
    if np.any(np.abs(err) > tref / 2):
        raise spicerun.SimError(f"N = {n}: REF-to-FB error beyond half a period (cycle slip)")
    last = tr >= tr[-1] - a.last
    lock_err = np.max(np.abs(err[last]))
    out = np.nonzero(np.abs(err) > a.tol)[0]
    settle = tr[0] if len(out) == 0 else (tr[out[-1] + 1] if out[-1] + 1 < len(tr) else np.nan)
    # the accumulator's own view of the error, as a check on the edge measurement: -x/fref at REF edges
    err_x = -np.interp(tr, t, x) / a.fref
    lin = linear_loop(a, n)
    lin_err, lin_vt = linear_transient(a, n, f0, tr)
    lout = np.nonzero(np.abs(lin_err) > a.tol)[0]
    lin_settle = tr[0] if len(lout) == 0 else (tr[lout[-1] + 1] if lout[-1] + 1 < len(tr) else np.nan)
    vt_end = np.mean(vtune[t >= t[-1] - a.last])
    np.savez(folder / "edges.npz", tr=tr, err=err, lin_err=lin_err)  # scratch, for step-size checks
    return dict(n=n, f0=f0, t=t, vtune=vtune, tr=tr, err=err, err_x=err_x, lin_err=lin_err, lin_vt=lin_vt,
                lock_err_ps=lock_err * 1e12, settle_us=settle * 1e6, lin_settle_us=lin_settle * 1e6,
                vtune_end=vt_end, xcheck_ps=np.max(np.abs(err - err_x)[last]) * 1e12,
                lin_diff_ps=np.max(np.abs(err - lin_err)) * 1e12, err0_ps=err[0] * 1e12, err_peak_ps=err[np.argmax(np.abs(err))] * 1e12, **lin)


def report(r, a):
    n = r["n"]
    print(f"N = {n}: f0 = {r['f0'] / 1e9:.6f} GHz, channel {n * a.fref / 1e9:.6f} GHz, "
          f"Icp = {a.icp * 1e6:g} uA, R1 = {a.r1 / 1e3:g} kohm, C1 = {a.c1 * 1e12:g} pF, C2 = {a.c2 * 1e12:g} pF, "
          f"R3 = {a.r3 / 1e3:g} kohm, C3 = {a.c3 * 1e12:g} pF, Kvco = {a.kvco / 1e6:g} MHz/V")
    rows = [("fc_mhz", r["fc"] / 1e6, "linear loop, |G| = 1"),
            ("pm_deg", r["pm"], "with the PFD's half-period delay"),
            ("fc_est_mhz", r["fc_est"] / 1e6, "Icp R1 Kvco / (2 pi N)"),
            ("fz_khz", r["fz"] / 1e3, "1/(2 pi R1 C1)"),
            ("fp3_mhz", r["fp3"] / 1e6, "1/(2 pi R3 C3)"),
            ("c1_over_c2", r["c1_c2"], ""),
            ("err_first_ps", r["err0_ps"], "FB - REF at the first edge"),
            ("err_peak_ps", r["err_peak_ps"], "largest error of the transient"),
            ("lock_err_ps", r["lock_err_ps"], f"max |FB - REF| over the last {a.last * 1e6:g} us"),
            ("settle_us", r["settle_us"], f"to within {a.tol * 1e12:g} ps (from the preset, t = 0)"),
            ("lin_settle_us", r["lin_settle_us"], "the linear averaged loop, same start"),
            ("lin_diff_ps", r["lin_diff_ps"], "max |transient - linear| error over the run"),
            ("vtune_end_v", r["vtune_end"], f"mean over the last {a.last * 1e6:g} us"),
            ("edge_vs_accumulator_ps", r["xcheck_ps"], "edge measurement minus -x/fref, last us")]
    for k, v, why in rows:
        print(f"  {k}_n{n} = {v:.4f}" + (f"    ({why})" if why else ""))


def plot(results, a, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, (ax1, ax2) = plt.subplots(2, 1, figsize=(7, 5.6), sharex=True)
    for r, c in zip(results, ["C0", "C3", "C2", "C1"]):
        n = r["n"]
        k = max(1, len(r["t"]) // 20000)
        ax1.plot(r["t"][::k] * 1e6, r["vtune"][::k], c, lw=0.8, label=f"N = {n} transient")
        ax1.plot(r["tr"] * 1e6, r["lin_vt"], c + "--", lw=0.8, label=f"N = {n} linear")
        ax2.plot(r["tr"] * 1e6, r["err"] * 1e12, c, lw=0.9,
                 label=f"N = {n}: fc {r['fc'] / 1e6:.2f} MHz, PM {r['pm']:.1f} deg, settle {r['settle_us']:.2f} us")
        ax2.plot(r["tr"] * 1e6, r["lin_err"] * 1e12, c + "--", lw=0.8)
    ax1.set_ylabel("VTUNE (V)")
    ax1.legend(fontsize=7, ncol=2)
    ax1.grid(alpha=0.3)
    ax2.axhspan(-a.tol * 1e12, a.tol * 1e12, color="0.9")
    ax2.set_ylabel("FB - REF edge (ps)")
    ax2.set_xlabel("time (us)")
    ax2.set_yscale("symlog", linthresh=25)
    ax2.legend(fontsize=7)
    ax2.grid(alpha=0.3)
    cmd = " ".join(["behav/loop.py"] + [x for x in sys.argv[1:] if not x.endswith(".png") and x != "--plot"])
    fig.suptitle(f"{cmd} ({datetime.now(timezone.utc):%Y-%m-%d}): behavioural blocks, tt first cut, "
                 f"{a.tstop * 1e6:g} us, max step {a.tmax * 1e12:g} ps\n"
                 f"lock from VTUNE = VMID, FB {a.phase_err * 1e9:g} ns late, landing at VMID + {a.dv * 1e3:g} mV\n"
                 f"Icp {a.icp * 1e6:g} uA, R1 {a.r1 / 1e3:g}k, C1 {a.c1 * 1e12:g}p, C2 {a.c2 * 1e12:g}p, "
                 f"R3 {a.r3 / 1e3:g}k, C3 {a.c3 * 1e12:g}p, Kvco {a.kvco / 1e6:g} MHz/V (dashed: linear loop)",
                 fontsize=8)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=90)
    print(f"plot = {path}")


def main():
    a = options()
    print(f"behav/loop.py {datetime.now(timezone.utc):%Y-%m-%d %H:%M} UTC, ngspice transient {a.tstop * 1e6:g} us, "
          f"max step {a.tmax * 1e12:g} ps")
    workers = int(os.environ.get("BENCH_WORKERS", "2"))
    try:
        with ThreadPoolExecutor(max_workers=max(1, min(workers, len(a.n)))) as ex:
            results = list(ex.map(lambda n: measure(a, n), a.n))
    except (spicerun.SimError, RuntimeError, OSError, ValueError) as e:
        print(f"FAIL: {e}", file=sys.stderr)
        return 1
    ok = True
    for r in results:
        report(r, a)
        locked = r["lock_err_ps"] <= a.tol * 1e12 and np.isfinite(r["settle_us"])
        print(f"  locked_n{r['n']} = {int(locked)}")
        ok &= locked
    if a.plot:
        plot(results, a, a.plot)
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
