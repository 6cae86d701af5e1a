# ======================================================================================================================
# divider.py  Feedback divider chain and FBC behind cmlbuf
# ======================================================================================================================
import argparse
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as ms  # noqa: E402
import quad  # noqa: E402
import spicerun as sr  # noqa: E402
import tank  # noqa: E402

ROOT = sr.ROOT
SETTLE = 2
COUNT = 3
FREQS = [3.75e9, 3.875e9, 4.4e9]
FSTEP = 0.2e9
FSWEEP_MAX = 8.0e9
MARGIN = 1.05
CODES = {30: 0b1110, 31: 0b1111}

# Every deck holds the divider chain, whose TSPC nodes have no DC path at cold corners (doc/notes/loop-05)
AID = True

# The bias block in place of the bench's VBN source, with its outputs loaded as in pll_top: the pump's
# reference input on IREF_CP, and IREF_VCO through an ammeter into the VCO or a copy of its tail diode
BIAS_LINES = """xbias vdd 0 irefcp irefvco vbn vmid bias
XMcpref irefcp cpbn 0 0 sg13_lv_nmos w=16u l=2u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u
XMcpsf vdd irefcp cpbn 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vmvco irefvco irefvcod 0
Cwirefcp irefcp 0 40f
Cwirefvco irefvco 0 40f
Cwvbn vbn 0 60f
Cwvmid vmid 0 40f
Cwcpbn cpbn 0 10f"""
VCO_DIODE = "XMvcod irefvcod irefvcod 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u"


def have(cell):
    return (ROOT / "spice" / f"{cell}.sp").exists() or sr.under_signoff()


def drive(vdd, freq, amp, res):
    return [f"Vtp tp 0 sin({vdd} {amp:.5f} {freq} 0 0 0)",
            f"Vtn tn 0 sin({vdd} {amp:.5f} {freq} 0 0 180)",
            f"Rtp tp outp {res}",
            f"Rtn tn outn {res}"]


def body(freq, n, vdd, with_quad, amp, res, bias=False):
    period = 1.0 / freq
    code = CODES[n]
    bits = [(code >> k) & 1 for k in range(4)]
    tstop = (SETTLE + COUNT + 2.5) * n * period
    lines = [f"* divider chain, f = {freq / 1e9:.3f} GHz, N = {n}",
             f"Vdd vdd 0 {vdd}",
             f"Vddd vddd 0 {vdd}",
             BIAS_LINES + "\n" + VCO_DIODE if bias else sr.VBN_REPLICA,
             *drive(vdd, freq, amp, res),
             "xbufd outp outn ckd_p ckd_n vbn vdd 0 cmlbuf",
             "Cwd1 ckd_p 0 10f", "Cwd2 ckd_n 0 10f"]
    if with_quad:
        lines += ["xbufq outp outn ckq_p ckq_n vbn vdd 0 cmlbuf",
                  "xquad ckq_p ckq_n vbn ip in qp qn vdd 0 quadgen",
                  "Cip ip 0 20f", "Cin in 0 20f", "Cqp qp 0 20f", "Cqn qn 0 20f",
                  "Cwq1 ckq_p 0 10f", "Cwq2 ckq_n 0 10f"]

    # cells 2-4 and FBC start unpowered: TSPC loops have no unique DC point
    lines += ["xd1 ckd_p ckd_n mod2 p0 fo1 fb vbn vddd 0 div23_cml",
              f"Vddt vddt 0 pwl(0 0 200p {vdd})",
              "xd2 fo1 fo2 mod3 mod2 p1 vddt 0 div23_tspc",
              "xd3 fo2 fo3 mod4 mod3 p2 vddt 0 div23_tspc",
              "xd4 fo3 fo4 vddt mod4 p3 vddt 0 div23_tspc",
              "xfbc1 fbcb mod4 vddt 0 sg13g2_inv_1",
              "xfbc2 fbc fbcb vddt 0 sg13g2_inv_2",
              "Cfb fb 0 30f", "Cfo1 fo1 0 4f", "Cfo2 fo2 0 4f", "Cfo3 fo3 0 4f", "Cfo4 fo4 0 1f",
              "Cm2 mod2 0 4f", "Cm3 mod3 0 4f", "Cm4 mod4 0 4f", "Cfbcb fbcb 0 1f", "Cfbc fbc 0 40f"]
    for k in range(4):
        lines.append(f"Vp{k} p{k} 0 {vdd * bits[k]}" if k == 0 else f"Vp{k} p{k} 0 pwl(0 0 200p {vdd * bits[k]})")

    vectors = "v(ckd_p) v(ckd_n) v(fb) v(fo1) i(vddd) v(fbc)" + (" v(ckq_p) v(ckq_n)" if with_quad else "")
    # gmin stepping fails on this deck (doc/notes/cml-04), so the operating point goes to source stepping
    lines += [".options method=trap gminsteps=0", f".tran {period / 50} {tstop} 0 {period / 50}",
              ".control", "run", "set wr_singlescale", "set wr_vecnames",
              f"wrdata wave.txt {vectors}", "echo done_flag = 1", ".endc"]
    return "\n".join(lines)


def check(folder, freq, n, vdd, with_quad):
    names = ["v(ckd_p)", "v(ckd_n)", "v(fb)", "v(fo1)", "i(vddd)", "v(fbc)"]
    return check_wave(sr.read_wrdata(Path(folder) / "wave.txt", names), n, vdd, with_quad, freq)


def fbc_figures(t, fbc, fb_edges, vdd):
    """How far FBC rises ahead of FB, and its high time, in each FB period: one FBC rising edge a period."""
    rise = ms.crossings(t, fbc, vdd / 2, "rise")
    fall = ms.crossings(t, fbc, vdd / 2, "fall")
    aheads, highs = [], []
    for start, end in zip(fb_edges[:-1], fb_edges[1:]):
        inside = rise[(rise > start) & (rise <= end)]
        if len(inside) != 1:
            raise ms.MeasureError(f"FBC rose {len(inside)} times in the FB period from {start * 1e9:.3f} ns")
        after = fall[fall > inside[0]]
        if not len(after):
            raise ms.MeasureError(f"FBC never fell after its rise at {inside[0] * 1e9:.3f} ns")
        aheads.append(end - inside[0])
        highs.append(after[0] - inside[0])
    return np.array(aheads), np.array(highs)


def check_wave(d, n, vdd, with_quad, freq=None):
    """Ratio, levels, clock common mode and swing, power and FBC figures over COUNT FB periods after SETTLE."""
    t = d["time"]
    res = {"ok": False, "why": ""}
    clock = ms.crossings(t, d["v(ckd_p)"] - d["v(ckd_n)"], 0.0, "rise")
    fb = ms.crossings(t, d["v(fb)"], vdd / 2, "rise")
    if len(fb) < SETTLE + COUNT + 1:
        res["why"] = f"only {len(fb)} FB rising edges"
        return res
    edges = fb[SETTLE:SETTLE + COUNT + 1]
    counts = [int(c) for c in ms.cycle_counts(clock, edges)]
    res["counts"] = counts

    w = (t >= edges[0]) & (t <= edges[-1])
    tw = t[w]
    vmin, vmax = float(d["v(fb)"][w].min()), float(d["v(fb)"][w].max())
    res["levels"] = (vmin, vmax)
    res["fo_levels"] = (float(d["v(fo1)"][w].min()), float(d["v(fo1)"][w].max()))
    res["cm_div"] = float(np.trapezoid(((d["v(ckd_p)"] + d["v(ckd_n)"]) / 2)[w], tw) / (tw[-1] - tw[0]))
    half = (d["v(ckd_p)"] - d["v(ckd_n)"])[w] / 2
    res["swing_div"] = float((half.max() - half.min()) / 2)
    res["p_div_mw"] = ms.average_power(t, d["i(vddd)"], vdd, tw[0], tw[-1]) * 1e3
    if with_quad and "v(ckq_p)" in d:
        res["cm_quad"] = float(np.trapezoid(((d["v(ckq_p)"] + d["v(ckq_n)"]) / 2)[w], tw) / (tw[-1] - tw[0]))

    if any(c != n for c in counts):
        res["why"] = f"counts {counts} (expected {n})"
        return res
    if vmin > 0.1 * vdd or vmax < 0.9 * vdd:
        res["why"] = f"FB levels {vmin:.3f}..{vmax:.3f} V not full"
        return res
    try:
        aheads, highs = fbc_figures(t, d["v(fbc)"], edges, vdd)
    except ms.MeasureError as e:
        res["why"] = f"FBC: {e}"
        return res
    res["fbc_ahead"] = (float(aheads.min()), float(aheads.max()))
    res["fbc_high"] = float(highs.min())
    if freq:
        res["fbc_ahead_cycles"] = (res["fbc_ahead"][0] * freq, res["fbc_ahead"][1] * freq)
    res["ok"] = True
    return res


def job(freq, n, vdd, with_quad, amp, res, bias=False):
    tag = f"f{freq / 1e9:.3f}_n{n}" + ("_q" if with_quad else "")
    cells = ["cmlbuf", "div23_cml", "div23_tspc"] + (["quadgen"] if with_quad else []) + (["bias"] if bias else [])
    text = sr.deck(body(freq, n, vdd, with_quad, amp, res, bias), title=f"divider {tag}", cells=cells, op_aid=AID)
    folder = sr.run_dir("divider") / tag
    return (text, folder, "run", ["done_flag"]), (freq, n, with_quad, folder)


def run_points(points, vdd, amp, res, bias=False):
    jobs, meta = zip(*[job(f, n, vdd, q, amp, res, bias) for f, n, q in points])
    sr.run_many(list(jobs))
    return {(f, n, q): check(folder, f, n, vdd, q) for f, n, q, folder in meta}


def tank_body(vdd, band, vcp):
    """VCO and coil at the 3.875 GHz landing with IREF and VBN from the bias block, loaded as in quad.py's tank run."""
    bits = [(band >> k) & 1 for k in range(3)]
    lines = [f"* tank run on the bias block, band {band}, VCP {vcp:.4f} V, filter mode",
             f"Vdd vdd 0 {vdd}",
             f"Vddv vddv 0 {vdd}",
             f"Vddb vddb 0 {vdd}",
             f"Vddq vddq 0 {vdd}",
             BIAS_LINES,
             "Vtail tail 0 0.3",
             "XMtail tail vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u",
             f"Vvcp vcp 0 {vcp:.6f}",
             "Xlf vcp vtune 0 lf",
             *[f"Vb{k} b{k} 0 {bits[k] * vdd}" for k in range(3)],
             f"Vten ten 0 {vdd}",
             quad.KICK,
             "Xvco outp outn ctap vtune irefvcod b0 b1 b2 ten vddv 0 vco",
             "Xcoil outp outn ctap coil",
             "xbufd outp outn ckd_p ckd_n vbn vddb 0 cmlbuf",
             "Cld1 ckd_p 0 15f", "Cld2 ckd_n 0 15f",
             *quad.quad_load("vddb"),
             ".options method=trap",
             f".tran {1 / (quad.FIN * quad.STEPS):.4e} {quad.TANK_STOP:.4e} 0 {1 / (quad.FIN * quad.STEPS):.4e}",
             ".control", "run",
             "let iref_vco_ua = i(vmvco)[0] * 1e6", "let tail_ua = -i(vtail)[0] * 1e6", "let vbn_v = v(vbn)[0]",
             "print iref_vco_ua tail_ua vbn_v",
             "set wr_singlescale", "set wr_vecnames", "wrdata wave.txt v(outp) v(outn)", "echo done_flag = 1",
             ".endc"]
    return "\n".join(lines)


def run_tank(vdd, landing):
    """Tank amplitude a side with the bias block's own currents, and the bias block's outputs at rest."""
    band, vcp = landing["band"], landing["vcp"]
    text = tank.without_mismatch(sr.deck(tank_body(vdd, band, vcp), title="divider bench, tank run on the bias block",
                                         cells=["bias", "vco", "coil", "lf", "cmlbuf", "quadgen"]))
    folder = sr.run_dir("divider") / "tank"
    vals = sr.run(text, folder, "run", ["done_flag", "iref_vco_ua", "tail_ua", "vbn_v"])
    d = sr.read_wrdata(folder / "wave.txt", ["v(outp)", "v(outn)"])
    figures = tank.tank_figures(d, quad.TANK_STOP, quad.TANK_WINDOW)
    if abs(figures["drift_pct"]) > quad.TANK_DRIFT_PCT:
        raise sr.SimError(f"tank amplitude still moves {figures['drift_pct']:.2f} % in its last "
                          f"{quad.TANK_WINDOW * 1e9:.0f} ns")
    print(f"# tank run: band {band}, VCP {vcp:.4f} V, filter mode, IREF and VBN from the bias block")
    print(f"bias_iref_vco_ua = {vals['iref_vco_ua']:.2f}")
    print(f"bias_unit_tail_ua = {vals['tail_ua']:.2f}")
    print(f"bias_vbn_v = {vals['vbn_v']:.4f}")
    print(f"tank_freq_ghz = {figures['freq'] / 1e9:.5f}")
    print(f"tank_amp_v = {figures['amp']:.4f}")
    return figures["amp"]


def main(argv=None):
    parser = argparse.ArgumentParser(description="feedback divider chain behind cmlbuf d")
    parser.add_argument("--bias", action="store_true",
                        help="VBN from the bias block, and the drive at the tank's amplitude on its IREF_VCO")
    parser.add_argument("--no-sweep", action="store_true", help="the listed points only, no fmax sweep")
    args = parser.parse_args(argv)
    c = sr.corner()
    vdd = c["vdd"]
    for cell in ("cmlbuf", "div23_cml", "div23_tspc", "vco", "coil", "lf") + (("bias",) if args.bias else ()):
        if not have(cell):
            print(f"missing spice/{cell}.sp", file=sys.stderr)
            return 1
    landing = tank.drive()
    tank.print_drive(landing)
    amp, res_ohm = landing["amp"], landing["res"]
    if args.bias:
        amp = run_tank(vdd, landing)
        print(f"# drive amplitude from the tank run on the bias block: {amp:.4f} V")
    fastest = tank.fastest_band()

    # ratio at the channels, the fastest band, its margin and the fmax bound
    margin = round(MARGIN * fastest, -6)
    freqs = sorted(FREQS + [fastest, margin])
    points = [(f, n, False) for f in freqs for n in (30, 31)]
    with_quad = have("quadgen")
    if with_quad:
        points.append((3.875e9, 31, True))
    res = run_points(points, vdd, amp, res_ohm, args.bias)
    fail = False
    for (f, n, q), r in sorted(res.items()):
        tag = f"{f / 1e9:.3f}GHz N={n}" + (" (with quadgen)" if q else "")
        if r["ok"]:
            print(f"# {tag}: counts {r['counts']}, FB {r['levels'][0]:.3f}..{r['levels'][1]:.3f} V, "
                  f"FBC high {r['fbc_high'] * 1e9:.3f} ns, ahead of FB {r['fbc_ahead'][0] * 1e9:.3f}.."
                  f"{r['fbc_ahead'][1] * 1e9:.3f} ns ({r['fbc_ahead_cycles'][0]:.2f}..{r['fbc_ahead_cycles'][1]:.2f}"
                  f" input periods)")
        else:
            print(f"# FAIL {tag}: {r['why']}")
            fail = True
    for f in FREQS:
        ok = all(res[(f, n, False)]["ok"] for n in (30, 31))
        print(f"divides_{int(round(f / 1e6))}mhz = {1 if ok else 0}")
    ok = all(res[(margin, n, False)]["ok"] for n in (30, 31))
    print(f"divides_margin = {1 if ok else 0}   ({margin / 1e9:.3f} GHz, {MARGIN} x the fastest band)")

    # FBC at the top of the landing range and at the fastest band
    for label, f in (("3875", 3.875e9), ("fastest", fastest)):
        runs = [res[(f, n, False)] for n in (30, 31)]
        if all(r["ok"] for r in runs):
            print(f"fbc_high_min_ns_{label} = {min(r['fbc_high'] for r in runs) * 1e9:.4f}")
            print(f"fbc_ahead_min_ns_{label} = {min(r['fbc_ahead'][0] for r in runs) * 1e9:.4f}")
            print(f"fbc_ahead_max_ns_{label} = {max(r['fbc_ahead'][1] for r in runs) * 1e9:.4f}")
    print(f"fastest_band_ghz = {fastest / 1e9:.3f}")

    # fmax sweep above the highest listed point, two frequencies at a time, until a failure
    fmax = max(FREQS) if all(res[(f, n, False)]["ok"] for f in FREQS for n in (30, 31)) else 0.0
    if fmax and not args.no_sweep:
        f = max(FREQS) + FSTEP
        while f <= FSWEEP_MAX + 1:
            batch = [f, f + FSTEP]
            sweep = run_points([(x, n, False) for x in batch for n in (30, 31)], vdd, amp, res_ohm, args.bias)
            stop = False
            for x in batch:
                if stop:
                    break
                if all(sweep[(x, n, False)]["ok"] for n in (30, 31)):
                    fmax = x
                else:
                    bad = [sweep[(x, n, False)]["why"] for n in (30, 31) if not sweep[(x, n, False)]["ok"]]
                    print(f"# first failing sweep point {x / 1e9:.2f} GHz: {bad[0]}")
                    stop = True
            if stop:
                break
            f += 2 * FSTEP
    print(f"fmax_ghz = {fmax / 1e9:.3f}" + ("   (lower bound, no sweep)" if args.no_sweep else ""))

    r = res[(3.875e9, 31, False)]
    if "cm_div" in r:
        print(f"cm_div_v = {r['cm_div']:.4f}")
        print(f"swing_div_v = {r['swing_div']:.4f}")
        print(f"p_div_cml_mw = {r['p_div_mw']:.3f}")
        print(f"# FO levels {r['fo_levels'][0]:.3f}..{r['fo_levels'][1]:.3f} V, "
              f"FB levels {r['levels'][0]:.3f}..{r['levels'][1]:.3f} V")
    if with_quad and "cm_quad" in res[(3.875e9, 31, True)]:
        print(f"cm_quad_v = {res[(3.875e9, 31, True)]['cm_quad']:.4f}")
    if fail or fmax < max(FREQS):
        print("divider check failed", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.SimError, ms.MeasureError) as e:
        print(f"simulation failed: {e}", file=sys.stderr)
        sys.exit(2)
