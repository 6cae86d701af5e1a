#!/usr/bin/env python3
# ======================================================================================================================
# loop.py  Open-loop gain, bandwidth and phase margin of the PLL
# ======================================================================================================================
import argparse
import json
import sys
from pathlib import Path

import numpy as np
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import blocks as bl  # noqa: E402

MODES = ("filter", "fallback")
F_SEARCH = (1e4, 1e8)
KEYS = ("corner", "source", "fref_hz", "vdd_v", "vmid_v", "window_v", "vco", "divider", "pump", "pfd", "filter",
        "vforce")


class ModelError(ValueError):
    """Block figures the model can't use."""


# ------------------------------------------------------------------------------------------------------------------
# Loop gain
# ------------------------------------------------------------------------------------------------------------------
def z_filter(s, r1, c1, c2, r3=0.0, c3=0.0, y3=0.0):
    """Transimpedance from the pump current into VCP to VTUNE (ohm). y3 is a further admittance on VTUNE, the
    VCO's load. c2 = 0 or c3 = y3 = 0 leaves that branch out."""
    s = np.asarray(s, dtype=complex)
    y = 1 / (r1 + 1 / (s * c1)) + s * c2
    yt = s * c3 + y3
    if np.any(yt != 0):
        y = y + yt / (1 + r3 * yt)
        return 1 / y / (1 + r3 * yt)
    return 1 / y


def open_loop(f, icp, kvco, n, rc, delay=0.0, load=None):
    """G(j 2 pi f) = (Icp / 2 pi) Z (2 pi Kvco / s) / N exp(-s delay); load(f) is the VCO's admittance on VTUNE."""
    f = np.asarray(f, dtype=float)
    s = 2j * np.pi * f
    y3 = 0.0 if load is None else load(f)
    return icp / (2 * np.pi) * z_filter(s, *rc, y3=y3) * (2 * np.pi * kvco / s) / n * np.exp(-s * delay)


def phase_deg(f, rc, delay=0.0, load=None):
    """Phase of G in degrees, unwrapped: the integrator's -90, the filter's own, and the delay."""
    f = np.asarray(f, dtype=float)
    y3 = 0.0 if load is None else load(f)
    return np.degrees(np.angle(z_filter(2j * np.pi * f, *rc, y3=y3))) - 90 - 360 * f * delay


def crossover(icp, kvco, n, rc, delay=0.0, load=None, span=F_SEARCH):
    """Unity-gain frequency fc (Hz) and phase margin (deg) of G."""
    if not (icp > 0 and kvco > 0 and n > 0):
        raise ModelError(f"Icp {icp}, Kvco {kvco} and N {n} must all be positive")
    g = lambda f: np.log(abs(open_loop(f, icp, kvco, n, rc, delay, load)))
    if g(span[0]) < 0 or g(span[1]) > 0:
        raise ModelError(f"|G| does not cross 1 between {span[0]:.3g} and {span[1]:.3g} Hz")
    fc = brentq(g, *span, xtol=1e-3, rtol=1e-12)
    return float(fc), float(180 + phase_deg(fc, rc, delay, load))


def step_response(row, t, step):
    """Phase error (s) after a phase step of `step` seconds at t = 0, the loop closed through G of one row.

    The VCO's load enters as its capacitance at 1 MHz, so G is rational but for the delay, which takes a
    second-order Pade form here: 4 ns against a settling of microseconds."""
    from scipy import signal
    r1, c1, c2, r3, c3 = row["rc"]
    c3 = c3 + row["c_vco"]
    k = row["icp"] * row["kvco"] / row["n"]
    num = k * np.array([r1 * c1, 1.0])
    den = np.polyadd(np.polymul([c1, 0], [r3 * c3, 1]),
                     np.polyadd(np.polymul([c2, 0], np.polymul([r1 * c1, 1], [r3 * c3, 1])),
                                np.polymul([c3, 0], [r1 * c1, 1])))
    den = np.polymul(den, [1, 0])
    tau = row["delay"]
    pade_n, pade_d = [tau ** 2 / 12, -tau / 2, 1], [tau ** 2 / 12, tau / 2, 1]
    num, den = np.polymul(num, pade_n), np.polymul(den, pade_d)
    # error = 1 / (1 + G)
    _, e = signal.step(signal.lti(den, np.polyadd(den, num)), T=t)
    return e * step


# ------------------------------------------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------------------------------------------
def check(blocks):
    missing = [k for k in KEYS if k not in blocks]
    if missing:
        raise ModelError(f"block figures lack {missing}")
    for key, sub in (("pump", ("vcp_v", "up_a", "dn_a")), ("pfd", ("delay_s",)),
                     ("filter", ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f", "c_vtune_f")),
                     ("divider", ("n_measured",)), ("vco", ("vtune_v", "f_hz"))):
        lost = [k for k in sub if k not in blocks[key]]
        if lost:
            raise ModelError(f"block figures lack {key}.{lost}")
    for mode in MODES:
        if mode not in blocks["vco"]["f_hz"]:
            raise ModelError(f"block figures lack vco.f_hz.{mode}")


def slope_at(v, f, x, reach=0.02):
    """df/dV at x: the secant of the two measured points nearest to x, which are the bracket about a landing
    end when one was measured there. x may lie `reach` volts beyond the measured span."""
    v, f = np.asarray(v, dtype=float), np.asarray(f, dtype=float)
    if len(v) < 2 or not (v.min() - reach <= x <= v.max() + reach):
        raise ModelError(f"VTUNE {x:.4f} V lies beyond the measured {v.min():.4f}..{v.max():.4f} V")
    i, j = np.argsort(np.abs(v - x), kind="stable")[:2]
    if v[i] == v[j]:
        raise ModelError(f"two measured points at the same VTUNE {v[i]:.4f} V")
    return float((f[j] - f[i]) / (v[j] - v[i]))


def invert(v, f, target):
    """VTUNE at which the rising piecewise-linear curve (v, f) reaches target."""
    v, f = np.asarray(v, dtype=float), np.asarray(f, dtype=float)
    if np.any(np.diff(f) <= 0):
        raise ModelError("the tuning curve does not rise with VTUNE")
    if not (f[0] <= target <= f[-1]):
        raise ModelError(f"{target / 1e9:.4f} GHz lies beyond the measured {f[0] / 1e9:.4f}..{f[-1] / 1e9:.4f} GHz")
    return float(np.interp(target, f, v))


def landing(blocks, mode, n):
    """Band, tuning curve and the landing range's ends (V) for mode and N: the VTUNE values where f is f(VMID)
    plus and minus the search residual s/2 + q."""
    fref = blocks["fref_hz"]
    vgrid = blocks["vco"]["vtune_v"]
    table = np.asarray(blocks["vco"]["f_hz"][mode], dtype=float)
    vmid = blocks["vmid_v"]
    fmid = [float(np.interp(vmid, vgrid, row)) for row in table]
    own = blocks.get("landing", {}).get(mode, {}).get(str(n))
    if own:
        band = int(own["band"])
        v, f = np.asarray(own["vtune_v"], dtype=float), np.asarray(own["f_hz"], dtype=float)
    else:
        band = bl.nearest_band(fmid, n * fref)
        v, f = np.asarray(vgrid, dtype=float), table[band]
    order = np.argsort(v)
    v, f = v[order], f[order]
    f0 = float(np.interp(vmid, v, f))
    r = bl.band_step(fmid, band) / 2 + n * fref / blocks.get("lock_rules", {}).get("w_count", bl.W_COUNT)
    ends = [invert(v, f, f0 - r), invert(v, f, f0 + r)]
    try:
        v_lock = invert(v, f, n * fref)
    except ModelError:
        v_lock = float("nan")
    return dict(band=band, v=v, f=f, ends=ends, residual=r, v_lock=v_lock)


def vco_load(blocks, v):
    """The VCO's admittance on VTUNE at v as a function of frequency: the measured .ac table where the block
    figures hold one, else the capacitance of filter.c_vtune_f. Also that capacitance at v."""
    cv = blocks["filter"]["c_vtune_f"]
    c_vco = float(np.interp(v, cv["vtune_v"], cv["c_f"]))
    y = blocks.get("y_vtune")
    if not y:
        return (lambda f: 2j * np.pi * np.asarray(f) * c_vco), c_vco
    vt = np.asarray(y["vtune_v"], dtype=float)
    lf = np.log10(np.asarray(y["f_hz"], dtype=float))
    g, c = np.asarray(y["g_s"], dtype=float), np.asarray(y["c_f"], dtype=float)
    if g.shape != (len(vt), len(lf)) or c.shape != g.shape:
        raise ModelError(f"y_vtune tables of shape {g.shape}, {c.shape} against {len(vt)} x {len(lf)} points")
    if not vt[0] <= v <= vt[-1]:
        raise ModelError(f"VTUNE {v:.4f} V lies beyond the load table's {vt[0]:.3f}..{vt[-1]:.3f} V")
    gv = np.array([np.interp(v, vt, col) for col in g.T])
    cv_f = np.array([np.interp(v, vt, col) for col in c.T])

    def load(f):
        x = np.log10(np.asarray(f, dtype=float))
        if np.any(x < lf[0] - 1e-9) or np.any(x > lf[-1] + 1e-9):
            raise ModelError("a frequency lies beyond the load table")
        return np.interp(x, lf, gv) + 2j * np.pi * np.asarray(f) * np.interp(x, lf, cv_f)

    return load, c_vco


def filter_rc(blocks):
    flt = blocks["filter"]
    return (flt["r1_ohm"], flt["c1_f"], flt["c2_f"], flt["r3_ohm"], flt["c3_f"])


def loop_points(blocks):
    """fc and PM at both ends of the landing range, both modes, N = 30 and 31."""
    check(blocks)
    delay = 0.5 / blocks["fref_hz"] + blocks["pfd"]["delay_s"]
    rows = []
    for mode in MODES:
        for n in bl.N_VALUES:
            n_meas = blocks["divider"]["n_measured"].get(str(n))
            if n_meas != n:
                raise ModelError(f"the divider counts {n_meas} at N = {n}")
            land = landing(blocks, mode, n)
            for end, v in zip(("low", "high"), land["ends"]):
                kv = slope_at(land["v"], land["f"], v)
                icp = bl.icp_at(blocks["pump"], v)
                load, c_vco = vco_load(blocks, v)
                rc = filter_rc(blocks)
                fc, pm = crossover(icp, kv, n, rc, delay, load)
                rows.append(dict(mode=mode, n=n, band=land["band"], end=end, vtune=v, kvco=kv, icp=icp,
                                 c_vco=c_vco, fc=fc, pm=pm, v_lock=land["v_lock"], residual=land["residual"],
                                 rc=rc, delay=delay, load=load))
    return rows


def worst(rows, mode):
    """Lowest and highest fc and lowest PM of one mode's rows."""
    sel = [r for r in rows if r["mode"] == mode]
    if not sel:
        raise ModelError(f"no rows for {mode}")
    return (min(r["fc"] for r in sel), max(r["fc"] for r in sel), min(r["pm"] for r in sel))


def z_error(blocks):
    """Largest difference, in % of |Z|, between the filter's elements with the VCO's measured load and the .ac
    of the filter with the VCO attached (both at VMID)."""
    z = blocks.get("z_vtune")
    if not z:
        raise ModelError("block figures lack z_vtune")
    f = np.asarray(z["f_hz"], dtype=float)
    meas = np.asarray(z["re_ohm"]) + 1j * np.asarray(z["im_ohm"])
    load, _ = vco_load(blocks, z["vtune_v"])
    model = z_filter(2j * np.pi * f, *filter_rc(blocks), y3=load(f))
    return float(np.max(np.abs(model - meas) / np.abs(meas)) * 100)


# ------------------------------------------------------------------------------------------------------------------
# Report and plot
# ------------------------------------------------------------------------------------------------------------------
def table(rows):
    out = ["| mode | N | band | end | VTUNE V | Kvco MHz/V | Icp uA | C_vco pF | fc MHz | PM deg |",
           "|---|---|---|---|---|---|---|---|---|---|"]
    for r in rows:
        out.append(f"| {r['mode']} | {r['n']} | {r['band']} | {r['end']} | {r['vtune']:.3f} | {r['kvco'] / 1e6:.0f} | "
                   f"{r['icp'] * 1e6:.1f} | {r['c_vco'] * 1e12:.2f} | {r['fc'] / 1e6:.3f} | {r['pm']:.1f} |")
    return "\n".join(out)


def bode(rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    f = np.logspace(4, 8, 400)
    fig, ax = plt.subplots(2, 1, figsize=(6.4, 5.2), sharex=True)
    for k, mode in enumerate(MODES):
        sel = [r for r in rows if r["mode"] == mode]
        for r, ls in ((min(sel, key=lambda x: x["fc"]), "-"), (max(sel, key=lambda x: x["fc"]), "--")):
            g = open_loop(f, r["icp"], r["kvco"], r["n"], r["rc"], r["delay"], r["load"])
            lab = f"{mode}, N = {r['n']}, {r['end']} end: fc {r['fc'] / 1e6:.2f} MHz, PM {r['pm']:.1f} deg"
            ax[0].semilogx(f, 20 * np.log10(abs(g)), ls, color=f"C{k}", lw=1, label=lab)
            ax[1].semilogx(f, phase_deg(f, r["rc"], r["delay"], r["load"]), ls, color=f"C{k}", lw=1)
    ax[0].axhline(0, color="k", lw=0.5)
    for x in (1e6, 2e6):
        ax[0].axvline(x, color="grey", lw=0.5, ls=":")
    ax[1].axhline(-180 + 55, color="r", lw=0.5)
    ax[0].set_ylabel("|G| (dB)")
    ax[1].set_ylabel("phase of G (deg)")
    ax[1].set_xlabel("frequency (Hz)")
    ax[0].legend(fontsize=6)
    fig.suptitle(title, fontsize=8)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)


def step_plot(rows, path, title):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    t = np.linspace(0, 3e-6, 3001)
    fig, ax = plt.subplots(figsize=(6.4, 3.6))
    for mode, color in zip(MODES, ("C0", "C1")):
        sel = [r for r in rows if r["mode"] == mode]
        for r, ls in ((min(sel, key=lambda x: x["fc"]), "-"), (max(sel, key=lambda x: x["fc"]), "--")):
            e = step_response(r, t, 1e-9)
            ax.plot(t * 1e6, e * 1e12, ls, color=color, lw=1,
                    label=f"{mode}, N = {r['n']}, {r['end']} end, fc {r['fc'] / 1e6:.2f} MHz")
    for y in (25, -25):
        ax.axhline(y, color="r", lw=0.5)
    ax.set_xlabel("time after a 1 ns phase step (us)")
    ax.set_ylabel("FB - REF (ps)")
    ax.set_ylim(-300, 1050)
    ax.legend(fontsize=6)
    ax.set_title(title, fontsize=8)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=110)


def main():
    ap = argparse.ArgumentParser(description="loop bandwidth and phase margin from block figures")
    ap.add_argument("blocks", help="block figures (JSON)")
    ap.add_argument("--bode", help="write a Bode plot of the worst cases here")
    ap.add_argument("--step-plot", help="write the response to a 1 ns phase step here")
    a = ap.parse_args()
    blocks = json.loads(Path(a.blocks).read_text())
    rows = loop_points(blocks)
    print(f"run: loop model, model figures from the block figures of {blocks['source']}")
    print(table(rows))
    for mode in MODES:
        lo, hi, pm = worst(rows, mode)
        print(f"bw_{mode}_mhz = {lo / 1e6:.4f}")
        print(f"bw_{mode}_mhz = {hi / 1e6:.4f}")
        print(f"pm_{mode}_deg = {pm:.3f}")
    if a.bode:
        bode(rows, a.bode, f"model, {blocks['corner']}: open-loop gain, lowest and highest fc of each mode")
    if a.step_plot:
        step_plot(rows, a.step_plot, f"model, {blocks['corner']}: linear loop after a 1 ns phase step")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (ModelError, bl.BlockError) as e:
        print(f"loop model failed: {e}", file=sys.stderr)
        sys.exit(1)
