"""Bench: the feedback divider chain, div23_cml (cell 1, CML) + 3 x div23_tspc, from a tank-like source.

Deck: a differential sine at the VCO frequency drives the divider's cmlbuf (spice/cmlbuf.sp) as the tank would
(common mode vdd, TANK_AMP peak each side, through TANK_R each side); the cmlbuf drives div23_cml's clock pair.
While spice/cmlbuf.sp does not exist, a bench-only differential sine stands in for the cmlbuf's output (common
mode 0.75 V, 0.3 V peak each side, through 100 ohm each side) and the bench says so in its output
(`clock_source = 0` stand-in, `= 1` real cmlbuf). VBN: a bench loop holds a unit tail (W = 2 um, L = 0.5 um)
at 100 uA with its drain at 0.3 V, the convention the bias block's replica holds; bench-only, so that this bench
does not depend on the bias block's operating point.
Cells 2-4 are spice/div23_tspc.sp, wired as in spice/pll_top.sp; FB (cell 1's MODOUT) carries 30 fF of route.
Cells 2-4 get their supply through a 200 ps ramp from 0 V: their TSPC loops have no unique DC solution (their own
bench starts them from 0 V), so the operating point is taken with them unpowered; the checked window starts
SETTLE FB periods later.

Checks, at the corner of $CORNER (stand-alone) or signoff's corner:
  1. ratio: P = 1110 (N = 30) and P = 1111 (N = 31) at 3.75, 3.875 and 4.4 GHz (4.4 GHz = 1.05 x the highest
     VCO frequency with margin, design review R6). After SETTLE FB periods, the number of input rising edges
     between successive FB rising edges must be exactly N for COUNT periods, and FB must reach full levels
     (below 0.1 vdd, above 0.9 vdd).
  2. fmax: the sweep continues above 4.4 GHz in FSTEP steps; fmax = the highest frequency such that it and
     every lower sweep point divide right for both N (a lower bound: the true fmax lies below the next step).
  3. common modes (R8): mean of (ckp + ckn)/2 at div23_cml's clock input; and, when spice/quadgen.sp exists,
     at quadgen's clock input from its own cmlbuf (run at 3.875 GHz, N = 31 only).
  4. power of div23_cml from its own supply source at 3.875 GHz, N = 31 (whole FB periods).
Prints `name = value` lines; exits non-zero when a simulation fails or a check does not pass.

  CORNER=ss BENCH_WORKERS=2 python3 benches/divider.py
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402

ROOT = sr.ROOT
SETTLE = 2          # FB periods ignored at the start
COUNT = 3           # FB periods checked
FREQS = [3.75e9, 3.875e9, 4.4e9]
FSTEP = 0.2e9
FSWEEP_MAX = 8.0e9
TANK_AMP = 0.4      # V peak each side at the tank (a stand-in: the vco bench has the real amplitude)
TANK_R = 100.0      # ohm each side, source resistance of the stand-in tank
CODES = {30: 0b1110, 31: 0b1111}
VBN_REPLICA = sr.VBN_REPLICA   # bench-only VBN (benches/spicerun.py)


def have(cell):
    return (ROOT / "spice" / f"{cell}.sp").exists() or sr.under_signoff()


def body(freq, n, vdd, with_quad):
    T = 1.0 / freq
    code = CODES[n]
    p = [(code >> k) & 1 for k in range(4)]
    tstop = (SETTLE + COUNT + 2.5) * n * T
    real_buf = have("cmlbuf")
    lines = [f"* divider chain, f = {freq/1e9:.3f} GHz, N = {n}", f"Vdd vdd 0 {vdd}",
             f"Vddd vddd 0 {vdd}",
             VBN_REPLICA]
    if real_buf:
        lines += [f"Vtp tp 0 sin({vdd} {TANK_AMP} {freq} 0 0 0)",
                  f"Vtn tn 0 sin({vdd} {TANK_AMP} {freq} 0 0 180)",
                  f"Rtp tp outp {TANK_R}", f"Rtn tn outn {TANK_R}",
                  "xbufd outp outn ckd_p ckd_n vbn vdd 0 cmlbuf"]
        if with_quad:
            lines += ["xbufq outp outn ckq_p ckq_n vbn vdd 0 cmlbuf",
                      "xquad ckq_p ckq_n vbn ip in qp qn vdd 0 quadgen",
                      "Cip ip 0 20f", "Cin in 0 20f", "Cqp qp 0 20f", "Cqn qn 0 20f",
                      "Cwq1 ckq_p 0 10f", "Cwq2 ckq_n 0 10f"]
    else:
        lines += [f"Vcp cp 0 sin(0.75 0.3 {freq} 0 0 90)", f"Vcn cn 0 sin(0.75 0.3 {freq} 0 0 270)",
                  "Rcp2 cp ckd_p 100", "Rcn2 cn ckd_n 100"]
    lines += ["Cwd1 ckd_p 0 10f", "Cwd2 ckd_n 0 10f",
              "xd1 ckd_p ckd_n mod2 p0 fo1 fb vbn vddd 0 div23_cml",
              f"Vddt vddt 0 pwl(0 0 200p {vdd})",
              "xd2 fo1 fo2 mod3 mod2 p1 vddt 0 div23_tspc",
              "xd3 fo2 fo3 mod4 mod3 p2 vddt 0 div23_tspc",
              "xd4 fo3 fo4 vddt mod4 p3 vddt 0 div23_tspc",
              "Cfb fb 0 30f", "Cfo1 fo1 0 4f", "Cfo2 fo2 0 4f", "Cfo3 fo3 0 4f", "Cfo4 fo4 0 1f",
              "Cm2 mod2 0 4f", "Cm3 mod3 0 4f", "Cm4 mod4 0 4f"]
    for k in range(4):
        lines.append(f"Vp{k} p{k} 0 {vdd * p[k]}" if k == 0 else f"Vp{k} p{k} 0 pwl(0 0 200p {vdd * p[k]})")
    vecs = "v(ckd_p) v(ckd_n) v(fb) v(fo1) i(vddd)" + (" v(ckq_p) v(ckq_n)" if with_quad and real_buf else "")
    # the stand-in (DC-coupled) starts at its peaks (phase 90 / 270 deg), so at the operating point the masters
    # hold and the divider's loop is open; the real cmlbuf is AC-coupled, so its tank source starts at phase 0
    # gminsteps=0: the operating point goes from Newton straight to source stepping, which converges; gmin
    # stepping failed on this deck and printed singular-matrix warnings on the way (doc/notes/cml-04)
    lines += [".options method=trap gminsteps=0", f".tran {T/50} {tstop} 0 {T/50}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata wave.txt {vecs}", "echo done_flag = 1", ".endc"]
    return "\n".join(lines)


def check(folder, freq, n, vdd, with_quad):
    d = sr.read_wrdata(Path(folder) / "wave.txt", ["v(ckd_p)", "v(ckd_n)", "v(fb)", "v(fo1)", "i(vddd)"])
    return check_wave(d, n, vdd, with_quad)


def check_wave(d, n, vdd, with_quad):
    """The ratio, level, common-mode and power figures of one run from its waveforms d (read_wrdata's dict).
    counts: input (clock) rising edges in each interval between successive FB rising edges
    (measure.cycle_counts), after SETTLE FB periods, COUNT of them."""
    t = d["time"]
    res = {"ok": False, "why": ""}
    ck = ms.crossings(t, d["v(ckd_p)"] - d["v(ckd_n)"], 0.0, "rise")
    fb = ms.crossings(t, d["v(fb)"], vdd / 2, "rise")
    if len(fb) < SETTLE + COUNT + 1:
        res["why"] = f"only {len(fb)} FB rising edges"
        return res
    edges = fb[SETTLE:SETTLE + COUNT + 1]
    counts = [int(c) for c in ms.cycle_counts(ck, edges)]
    res["counts"] = counts
    w = (t >= edges[0]) & (t <= edges[-1])
    vmin, vmax = float(d["v(fb)"][w].min()), float(d["v(fb)"][w].max())
    res["levels"] = (vmin, vmax)
    res["fo_levels"] = (float(d["v(fo1)"][w].min()), float(d["v(fo1)"][w].max()))
    tw = t[w]
    res["cm_div"] = float(np.trapezoid(((d["v(ckd_p)"] + d["v(ckd_n)"]) / 2)[w], tw) / (tw[-1] - tw[0]))
    swing = (d["v(ckd_p)"] - d["v(ckd_n)"])[w] / 2
    res["swing_div"] = float((swing.max() - swing.min()) / 2)
    res["p_div_mw"] = ms.average_power(t, d["i(vddd)"], vdd, tw[0], tw[-1]) * 1e3
    if with_quad and "v(ckq_p)" in d:
        res["cm_quad"] = float(np.trapezoid(((d["v(ckq_p)"] + d["v(ckq_n)"]) / 2)[w], tw) / (tw[-1] - tw[0]))
    if any(c != n for c in counts):
        res["why"] = f"counts {counts} (expected {n})"
    elif vmin > 0.1 * vdd or vmax < 0.9 * vdd:
        res["why"] = f"FB levels {vmin:.3f}..{vmax:.3f} V not full"
    else:
        res["ok"] = True
    return res


def job(freq, n, vdd, with_quad=False):
    tag = f"f{freq/1e9:.3f}_n{n}" + ("_q" if with_quad else "")
    cells = ["cmlbuf", "div23_cml", "div23_tspc"] + (["quadgen"] if with_quad else [])
    text = sr.deck(body(freq, n, vdd, with_quad), title=f"divider {tag}", cells=cells)
    folder = sr.run_dir("divider") / tag
    return (text, folder, "run", ["done_flag"]), (freq, n, with_quad, folder)


def run_points(points, vdd):
    jobs, meta = zip(*[job(f, n, vdd, q) for f, n, q in points])
    sr.run_many(list(jobs))
    out = {}
    for f, n, q, folder in meta:
        out[(f, n, q)] = check(folder, f, n, vdd, q)
    return out


def main():
    c = sr.corner()
    vdd = c["vdd"]
    for cell in ("div23_cml", "div23_tspc"):
        if not have(cell):
            print(f"missing spice/{cell}.sp", file=sys.stderr)
            return 1
    real_buf = have("cmlbuf")
    with_quad = real_buf and have("quadgen")
    print(f"clock_source = {1 if real_buf else 0}")
    if not real_buf:
        print("# spice/cmlbuf.sp missing: bench-only differential sine (0.75 V CM, 0.3 V peak) at div23_cml's clock")
    pts = [(f, n, False) for f in FREQS for n in (30, 31)]
    if with_quad:
        pts.append((3.875e9, 31, True))
    res = run_points(pts, vdd)
    fail = False
    for (f, n, q), r in sorted(res.items()):
        tag = f"{f/1e9:.3f}GHz N={n}" + (" (with quadgen)" if q else "")
        if r["ok"]:
            print(f"# {tag}: counts {r['counts']}, FB {r['levels'][0]:.3f}..{r['levels'][1]:.3f} V")
        else:
            print(f"# FAIL {tag}: {r['why']}")
            fail = True
    for f in FREQS:
        ok = all(res[(f, n, False)]["ok"] for n in (30, 31))
        print(f"divides_{int(round(f/1e6))}mhz = {1 if ok else 0}")
    # fmax sweep above the highest listed point, two frequencies at a time, until a failure
    fmax = max(FREQS) if all(res[(f, n, False)]["ok"] for f in FREQS for n in (30, 31)) else 0.0
    if fmax:
        f = max(FREQS) + FSTEP
        while f <= FSWEEP_MAX + 1:
            batch = [f, f + FSTEP]
            r2 = run_points([(x, n, False) for x in batch for n in (30, 31)], vdd)
            stop = False
            for x in batch:
                if all(r2[(x, n, False)]["ok"] for n in (30, 31)) and not stop:
                    fmax = x
                elif not stop:
                    bad = [r2[(x, n, False)]["why"] for n in (30, 31) if not r2[(x, n, False)]["ok"]]
                    print(f"# first failing sweep point {x/1e9:.2f} GHz: {bad[0]}")
                    stop = True
            if stop:
                break
            f += 2 * FSTEP
    print(f"fmax_ghz = {fmax/1e9:.3f}")
    r = res[(3.875e9, 31, False)]
    if "cm_div" in r:
        print(f"cm_div_v = {r['cm_div']:.4f}")
        print(f"swing_div_v = {r['swing_div']:.4f}")
        print(f"p_div_cml_mw = {r['p_div_mw']:.3f}")
        print(f"# FO levels {r['fo_levels'][0]:.3f}..{r['fo_levels'][1]:.3f} V, FB levels {r['levels'][0]:.3f}..{r['levels'][1]:.3f} V")
    if with_quad and "cm_quad" in res[(3.875e9, 31, True)]:
        print(f"cm_quad_v = {res[(3.875e9, 31, True)]['cm_quad']:.4f}")
    if fail or fmax < 4.4e9:
        print("divider check failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sr.SimError as e:
        print(f"simulation failed: {e}", file=sys.stderr)
        sys.exit(2)
