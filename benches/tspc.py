# ======================================================================================================================
# tspc.py  The three TSPC 2/3 cells as divider cells 2-4
# ======================================================================================================================
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402

EDGE = 40e-12
SLOW_EDGE = 150e-12
SOURCE_R = 300
SETTLE_OUT = 5     # output periods ignored: from 0 V at ff_wcs the chain takes four to start (note cross-03)
COUNT_OUT = 8
SWEEP = [1.5e9 + 1e8 * k for k in range(36)]     # fmax sweep, 1.5 to 5.0 GHz, exact in binary


def body(freq, code, vdd, tag, edge=None):
    """Three cells in a chain, clocked at FIN through about the on-resistance of cell 1's FO driver."""
    edge = EDGE if edge is None else edge
    T = 1.0 / freq
    n_exp = 8 + code
    ncyc = (SETTLE_OUT + COUNT_OUT + 1) * n_exp + 4
    tstop = ncyc * T
    p = [(code >> k) & 1 for k in range(3)]
    lines = [
        f"* div23_tspc x3, fin = {freq/1e9:.3f} GHz, P[3:1] = {code:03b}",
        f"Vdd vdd 0 {vdd}",
        f"Vfin fsrc 0 pulse(0 {vdd} {T/2} {edge} {edge} {T/2-edge} {T})",
        f"Rfin fsrc fin {SOURCE_R}",
        f"Vp1 p1 0 {vdd*p[0]}",
        f"Vp2 p2 0 {vdd*p[1]}",
        f"Vp3 p3 0 {vdd*p[2]}",
        "X2 fin fo2 mod3 mod2 p1 vdd 0 div23_tspc",
        "X3 fo2 fo3 mod4 mod3 p2 vdd 0 div23_tspc",
        "X4 fo3 fo4 vdd mod4 p3 vdd 0 div23_tspc",
        "Cl4 fo4 0 2f",
        "Cm2 mod2 0 5f",
        ".options method=trap",
        # dynamic nodes have no DC point, so the run starts from 0 V with vdd on
        f".tran {T/50} {tstop} 0 {T/50} uic",
        ".control",
        "run",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {tag}.dat v(fin) v(mod2) v(mod3) v(mod4) v(fo2) v(fo3) v(fo4) i(vdd) i(vfin)",
        "quit",
        ".endc",
    ]
    return "\n".join(lines) + "\n"


def crossings(t, v, level, rising=True):
    """Crossings of level by linear interpolation (measure.crossings), rising or falling."""
    return ms.crossings(t, v, level, "rise" if rising else "fall")


def analyse(d, freq, code, vdd):
    t = d["time"]
    n_exp = 8 + code
    fin_r = crossings(t, d["v(fin)"], vdd / 2)
    mod_r = crossings(t, d["v(mod2)"], vdd / 2)
    res = dict(ok=False, why="")

    # the window opens after SETTLE_OUT output periods of time, not edges, because the chain can glitch at start
    settled = mod_r[mod_r > SETTLE_OUT * n_exp / freq]
    if len(settled) < COUNT_OUT:
        res["why"] = f"only {len(settled)} MODOUT2 rising edges after settling"
        return res
    use = settled[:COUNT_OUT]
    counts = [int(c) for c in ms.cycle_counts(fin_r, use)]
    res["counts"] = counts
    # levels of MODOUT2 within the checked window
    w = (t >= use[0]) & (t <= use[-1])
    vmax, vmin = d["v(mod2)"][w].max(), d["v(mod2)"][w].min()
    res["levels"] = (vmin, vmax)
    if any(c != n_exp for c in counts):
        res["why"] = f"counts {counts}, expected {n_exp}"
        return res
    if vmin > 0.1 * vdd or vmax < 0.9 * vdd:
        res["why"] = f"MODOUT2 levels {vmin:.3f}..{vmax:.3f} V not full"
        return res
    res["ok"] = True
    # power over the checked whole output periods
    res["p_vdd"] = ms.average_power(t, d["i(vdd)"], vdd, t[w][0], t[w][-1])
    # charge the clock source pushes into FIN while it rises, per cycle: an input capacitance (Miller included)
    ifin = -d["i(vfin)"][w]
    ncyc = (t[w][-1] - t[w][0]) * freq
    res["c_fin"] = np.trapezoid(np.clip(ifin, 0, None), t[w]) / ncyc / vdd
    # delays from the FIN rising edge before each MODOUT2 / FO2 edge
    def delay(edges):
        ds = []
        for e in edges:
            if e < use[0] or e > use[-1]:
                continue
            prev = fin_r[fin_r < e]
            if len(prev):
                ds.append(e - prev[-1])
        return (min(ds), max(ds)) if ds else (np.nan, np.nan)
    res["d_mod_r"] = delay(mod_r)
    res["d_mod_f"] = delay(crossings(t, d["v(mod2)"], vdd / 2, rising=False))
    res["d_fo2_r"] = delay(crossings(t, d["v(fo2)"], vdd / 2))
    def edge(v, rising):
        lo = crossings(t, v, 0.1 * vdd, rising)
        hi = crossings(t, v, 0.9 * vdd, rising)
        a, b = (lo, hi) if rising else (hi, lo)
        ts = [b[b > x][0] - x for x in a[(a > use[0]) & (a < use[-1])] if np.any(b > x)]
        return max(ts) if ts else np.nan
    res["edges"] = {n: (edge(d[n], True), edge(d[n], False)) for n in ("v(fo2)", "v(mod2)")}
    # MODOUT2 high time, each rise paired by time with the next fall, so a start high shifts no pair
    mod_f = crossings(t, d["v(mod2)"], vdd / 2, rising=False)
    widths = [mod_f[mod_f > r][0] - r for r in use[:4] if np.any(mod_f > r)]
    res["mod_width"] = np.mean(widths) if len(widths) == 4 else np.nan
    return res


def deck_key(kind, freq, code):
    """What sets a run's deck: two keys with the same deck share one run."""
    return freq, code, SLOW_EDGE if kind == "slow" else EDGE


def run_keys(keys, vdd, base, out):
    """Run the (kind, fin, code) runs of keys side by side and analyse each into out. A key whose deck has run
    already, or is in the same batch under another key, takes that run's result."""
    # The sweep's 2.0 and 2.3 GHz points are the power run and the code-7 run at 2.3 GHz, deck for deck.
    results = {deck_key(*key): r for key, r in out.items()}
    fresh = {}
    for key in keys:
        same = deck_key(*key)
        if same not in results and same not in fresh:
            fresh[same] = key

    jobs = []
    for kind, f, code in fresh.values():
        tag = f"{kind}_{f/1e9:.2f}_{code}"
        text = sr.deck(body(f, code, vdd, tag, deck_key(kind, f, code)[2]), title=f"tspc {tag}",
                       cells=["div23_tspc"])
        jobs.append((text, base / tag, "run", ()))
    sr.run_many(jobs)

    for same, (kind, f, code) in fresh.items():
        tag = f"{kind}_{f/1e9:.2f}_{code}"
        d = sr.read_wrdata(base / tag / f"{tag}.dat", ["v(fin)", "v(mod2)"])
        results[same] = analyse(d, f, code, vdd)
    for key in keys:
        out[key] = results[deck_key(*key)]


def main():
    c = sr.corner()
    vdd = c["vdd"]
    base = sr.run_dir("tspc")
    keys = [("codes", 2.3e9, code) for code in range(8)] + [("codes", 0.5e9, code) for code in (0, 7)]
    keys += [("power", 2.0e9, 7), ("slow", 2.3e9, 7)]

    # fmax sweep upwards, one batch of workers at a time: no point above the first failure moves fmax
    out = {}
    batch = sr.workers()
    todo = list(SWEEP)
    while todo:
        run_keys(keys + [("sweep", f, 7) for f in todo[:batch]], vdd, base, out)
        keys, todo = [], todo[batch:]
        if not all(r["ok"] for (kind, _, _), r in out.items() if kind == "sweep"):
            break

    failed = False
    code_failures = 0
    print(f"corner = {c['point']}  vdd = {vdd}  temp = {c['temp']}")
    fmax = 0.0
    contiguous = True
    for f in SWEEP:
        r = out.get(("sweep", f, 7))
        if r is None:
            print(f"  fin {f/1e9:5.2f} GHz and above: not run, above the first failure")
            break
        print(f"  fin {f/1e9:5.2f} GHz P[3:1]=111: {'pass' if r['ok'] else 'FAIL ' + r['why']}")
        if r["ok"] and contiguous:
            fmax = f
        elif not r["ok"]:
            contiguous = False
    print(f"fmax_ghz = {fmax/1e9:.2f}")
    if fmax == SWEEP[-1]:
        print(f"  (fmax is the top of the sweep: the divider works at least to {fmax/1e9:.2f} GHz)")
    for f, codes in ((0.5e9, (0, 7)), (2.3e9, range(8))):
        for code in codes:
            r = out[("codes", f, code)]
            got = sorted(set(r.get("counts", [])))
            print(f"  fin {f/1e9:4.2f} GHz P[3:1]={code:03b}: expected {8+code}, counts {got} "
                  f"{'pass' if r['ok'] else 'FAIL ' + r['why']}")
            code_failures += not r["ok"]
    r = out[("slow", 2.3e9, 7)]
    print(f"  fin 2.30 GHz P[3:1]=111 with {SLOW_EDGE*1e12:.0f} ps edges: {'pass' if r['ok'] else 'FAIL ' + r['why']}")
    code_failures += not r["ok"]
    print(f"code_failures = {code_failures}   (of 11 runs: every code at 2.3 GHz, two at 0.5 GHz, slow edges)")
    failed |= code_failures > 0
    r = out[("power", 2.0e9, 7)]
    if not r["ok"]:
        print("power run FAIL", r["why"])
        failed = True
    elif not np.all(np.isfinite([r["p_vdd"], r["c_fin"], r["mod_width"], *r["d_fo2_r"], *r["d_mod_r"],
                                 *r["d_mod_f"], *[x for pair in r["edges"].values() for x in pair]])):
        print("power run FAIL: a delay, edge or width has no value")
        failed = True
    else:
        print(f"power_uw = {r['p_vdd']*1e6:.1f}")
        print(f"fin_cap_ff = {r['c_fin']*1e15:.2f}")
        print(f"fin_driver_power_uw = {r['c_fin']*vdd**2*2.0e9*1e6:.1f}")
        print(f"d_fin_fo2_ps = {r['d_fo2_r'][1]*1e12:.1f}")
        print(f"d_fin_modout2_rise_ps = {r['d_mod_r'][1]*1e12:.1f}")
        print(f"d_fin_modout2_fall_ps = {r['d_mod_f'][1]*1e12:.1f}")
        print(f"modout2_width_ps = {r['mod_width']*1e12:.1f}")
        for n, (tr, tf) in r["edges"].items():
            print(f"{n[2:-1]}_rise_fall_10_90_ps = {tr*1e12:.1f} {tf*1e12:.1f}")
        print(f"modout2_levels_v = {r['levels'][0]:.3f} {r['levels'][1]:.3f}")
    if fmax < 2.3e9:
        print("FAIL: fmax below 2.3 GHz")
        failed = True
    if failed:
        sys.exit(1)


if __name__ == "__main__":
    try:
        main()
    except (sr.SimError, ms.MeasureError) as e:
        print(f"simulation failed: {e}", file=sys.stderr)
        sys.exit(2)
