"""Bench `quad`: quadrature clocks from quadgen, driven through a cmlbuf from a differential 3.875 GHz source.

Deck: a differential sine at 3.875 GHz (common mode vdd, TANK_AMP peak each side, TANK_R each side) stands in
for the tank and drives a cmlbuf (spice/cmlbuf.sp), which clocks quadgen (spice/quadgen.sp); each of IP, IN, QP,
QN carries a 20 fF load. VBN: a bench loop holds a unit CML tail (W = 2 um, L = 0.5 um) at 100 uA with its drain
at 0.3 V, the convention the bias block's replica holds (bench-only). Under signoff the corner's header and netlist come from
$SIGNOFF_HEADER / $SIGNOFF_NETLIST (cells: cmlbuf, quadgen).

Transient of SETTLE + COUNT output periods, 200 steps an input period (phase accuracy), trap. Over the last COUNT
output periods:
  quad_err_deg   the worst deviation from 90 deg of the spacing between consecutive rising edges (vdd/2) of the
                 four outputs (IP, QP, IN, QN in the order they occur), in degrees of the output period;
  duty_min_pct,  the least and greatest duty cycle (time above vdd/2 over the period, each output averaged over the
  duty_max_pct   window) of the four outputs;
  also the output frequency, the clock common mode at quadgen's input (R8), quadgen's supply power.
This is one nominal sample (no mismatch); the locked rows are judged at ss with mismatch on the extracted layout.
Prints `name = value` lines; exits non-zero when the simulation fails or an output has too few edges.

  CORNER=ss BENCH_WORKERS=2 python3 benches/quad.py
"""
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402

FIN = 3.875e9
TANK_AMP = 0.4      # V peak each side at the tank (a stand-in: the vco bench has the real amplitude)
TANK_R = 100.0      # ohm each side
SETTLE = 16         # output periods ignored (the noise-free divider leaves its balanced operating point after about 10)
COUNT = 20          # output periods measured
OUTS = ["ip", "qp", "in", "qn"]
VBN_REPLICA = sr.VBN_REPLICA   # bench-only VBN (benches/spicerun.py)


def body(vdd):
    T = 1.0 / FIN
    tstop = (SETTLE + COUNT + 1) * 2 * T
    lines = [
        f"* quad bench, fin = {FIN/1e9:.4f} GHz",
        f"Vdd vdd 0 {vdd}",
        f"Vddq vddq 0 {vdd}",
        VBN_REPLICA,
        f"Vtp tp 0 sin({vdd} {TANK_AMP} {FIN} 0 0 0)",
        f"Vtn tn 0 sin({vdd} {TANK_AMP} {FIN} 0 0 180)",
        f"Rtp tp outp {TANK_R}", f"Rtn tn outn {TANK_R}",
        "xbufq outp outn ckq_p ckq_n vbn vdd 0 cmlbuf",
        "Cwq1 ckq_p 0 10f", "Cwq2 ckq_n 0 10f",
        "xquad ckq_p ckq_n vbn ip in qp qn vddq 0 quadgen",
        "Cip ip 0 20f", "Cin in 0 20f", "Cqp qp 0 20f", "Cqn qn 0 20f",
        ".options method=trap",
        f".tran {T/200} {tstop} 0 {T/200}",
        ".control", "run", "set wr_singlescale", "set wr_vecnames",
        "wrdata wave.txt v(ip) v(qp) v(in) v(qn) v(ckq_p) v(ckq_n) i(vddq)",
        "echo done_flag = 1", ".endc",
    ]
    return "\n".join(lines)


def crossings(t, v, level, rising=True):
    """Crossings of level by linear interpolation (measure.crossings), rising or falling."""
    return ms.crossings(t, v, level, "rise" if rising else "fall")


def measure(folder, vdd):
    return analyse(sr.read_wrdata(Path(folder) / "wave.txt",
                                  [f"v({o})" for o in OUTS] + ["v(ckq_p)", "v(ckq_n)", "i(vddq)"]), vdd)


def analyse(d, vdd):
    """The figures of one run from its waveforms d (read_wrdata's dict)."""
    t = d["time"]
    tout = 2.0 / FIN
    t0 = SETTLE * tout
    rise = {o: crossings(t, d[f"v({o})"], vdd / 2) for o in OUTS}
    fall = {o: crossings(t, d[f"v({o})"], vdd / 2, rising=False) for o in OUTS}
    for o in OUTS:
        rise[o] = rise[o][rise[o] > t0]
        fall[o] = fall[o][fall[o] > t0]
        if len(rise[o]) < COUNT - 1 or len(fall[o]) < COUNT - 1:
            raise sr.SimError(f"output {o} has {len(rise[o])} rising / {len(fall[o])} falling edges after "
                              f"{t0*1e9:.2f} ns (expected about {COUNT})")
    # period from IP's rising edges
    per = np.diff(rise["ip"])
    period = float(np.mean(per))
    if abs(period - tout) > 0.01 * tout:
        raise sr.SimError(f"IP period {period*1e12:.1f} ps is not twice the input period {tout*1e12:.1f} ps")
    # consecutive rising edges of all four outputs, in time order
    allr = sorted([(x, o) for o in OUTS for x in rise[o]])
    spac, order = [], []
    for (ta, oa), (tb, ob) in zip(allr[:-1], allr[1:]):
        spac.append((tb - ta) / period * 360.0)
        order.append(f"{oa}>{ob}")
    spac = np.array(spac)
    pairs = sorted(set(order))
    if len(pairs) != 4:
        raise sr.SimError(f"rising edges do not alternate through four outputs: {pairs}")
    quad_err = abs(ms.worst(spac - 90.0))
    duty = {}
    for o in OUTS:
        r, f = rise[o], fall[o]
        highs = []
        for x in r[:-1]:
            nf = f[f > x]
            if len(nf):
                highs.append(nf[0] - x)
        duty[o] = float(np.mean(highs) / period * 100.0)
    w = t > t0
    tw = t[w]
    cm = float(np.trapezoid(((d["v(ckq_p)"] + d["v(ckq_n)"]) / 2)[w], tw) / (tw[-1] - tw[0]))
    se = (d["v(ckq_p)"] - d["v(ckq_n)"])[w] / 2
    swing = float((se.max() - se.min()) / 2)
    lv = {o: (float(d[f"v({o})"][w].min()), float(d[f"v({o})"][w].max())) for o in OUTS}
    p_mw = ms.average_power(t, d["i(vddq)"], vdd, tw[0], tw[-1]) * 1e3
    return dict(quad_err=quad_err, duty=duty, period=period, pairs=pairs,
                spac={p: float(np.mean(spac[[i for i, q in enumerate(order) if q == p]])) for p in pairs},
                cm=cm, swing=swing, lv=lv, p_mw=p_mw)


def main():
    c = sr.corner()
    vdd = c["vdd"]
    if not sr.under_signoff():
        for cell in ("cmlbuf", "quadgen"):
            if not (sr.ROOT / "spice" / f"{cell}.sp").exists():
                print(f"missing spice/{cell}.sp", file=sys.stderr)
                return 1
    folder = sr.run_dir("quad") / "nominal"
    text = sr.deck(body(vdd), title="quad bench", cells=["cmlbuf", "quadgen"])
    sr.run(text, folder, "run", ["done_flag"])
    m = measure(folder, vdd)
    for p in m["pairs"]:
        print(f"# spacing {p}: {m['spac'][p]:.3f} deg")
    for o in OUTS:
        print(f"# duty {o}: {m['duty'][o]:.3f} %")
    print(f"fout_ghz = {1/m['period']/1e9:.5f}")
    print(f"quad_err_deg = {m['quad_err']:.4f}")
    print(f"duty_min_pct = {min(m['duty'].values()):.4f}")
    print(f"duty_max_pct = {max(m['duty'].values()):.4f}")
    print(f"cm_quad_v = {m['cm']:.4f}")
    print(f"swing_quad_v = {m['swing']:.4f}")
    print("# output levels " + ", ".join(f"{o} {a:.3f}..{b:.3f} V" for o, (a, b) in m["lv"].items()))
    print(f"p_quadgen_mw = {m['p_mw']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except sr.SimError as e:
        print(f"simulation failed: {e}", file=sys.stderr)
        sys.exit(2)
