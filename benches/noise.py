#!/usr/bin/env python3
# ======================================================================================================================
# noise.py  Noise bench: random jitter and the filter's phase-noise gain
# ======================================================================================================================
import argparse
import importlib
import resource
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402
from model import blocks as bl  # noqa: E402
from model import loop as lp  # noqa: E402
from model import noise as nz  # noqa: E402

# ------------------------------------------------------------------------------------------------------------------
# Constants
# ------------------------------------------------------------------------------------------------------------------
N            = nz.N_CHANNEL
FREF         = nz.FREF
F_VCO        = N * FREF
F_OUT        = F_VCO / nz.DIVIDE_OUT
MODES        = {"filter": 1, "fallback": 0}
GUESS_BANDS  = (2, 3)          # measured at VMID first in both modes
KVCO_GUESS   = bl.KVCO_GUESS
BRACKET      = bl.BRACKET
SWEEP        = (1e3, 1e12, 20)  # .noise start, stop (Hz), points a decade
TRIP_STEPS   = 60              # coarse DC steps over the supply
FINE_STEPS   = 80              # fine steps across two coarse ones about the crossing
TRIP_TOL     = 0.02            # V, the read node's distance from its threshold after the search
QUIET_TOL    = 0.10            # V, the same for the outputs that rest at their threshold on their own
STEPS        = 200             # time steps a VCO cycle in the edge transients
RISE_BAND    = 0.35            # a one-pole stage's bandwidth times its 10-90 % rise time
VCO_SHIFT    = 0.03            # largest share by which the interface's f0 may miss N fref

# divider transient: stopped once the last two FB periods count N (seven at most), and those two are read
DIV_PERIODS  = 7
DIV_READ     = 2

# quadgen transient: its edges are steady from 3 ns at ss, and the last 3 ns are read
QUAD_STOP    = 7e-9
QUAD_READ    = 3e-9


def say(*args):
    print(*args, flush=True)


# ------------------------------------------------------------------------------------------------------------------
# Edge segments
# ------------------------------------------------------------------------------------------------------------------
# Each stage in the path of an edge is held at its switching point by a bench source on its input, found by a DC
# sweep, so the source also keeps the noise of the stages before it out. .noise then gives the stage's own noise
# at its output, and the edge's slope there comes from a transient. Outputs that rest at their switching point
# on their own (AC-coupled CML inputs, self-biased converters) are read at that quiet point with nothing held.
@dataclass
class Segment:
    group: str          # pfd (edges at the PFD), divider (FB) or quadgen (outputs)
    name: str
    family: str         # the deck it runs in
    force: tuple        # nodes held; one node is swept to the read node's threshold
    read: tuple         # one node, or two for a differential read
    edge: str           # direction of the edge that counts at the read node
    wave: str           # the transient that gives the slope
    rest: tuple = ()    # (node, share of the supply) held at the level they have before the edge

    @property
    def diff(self):
        return len(self.read) == 2


SEGMENTS = [
    # REF and FB: flop clock buffers, the flops' output stages, then the PFD's own drivers
    Segment("pfd", "ref_clkneg",  "pfd", ("ref",),           ("xp.xfu.clkneg",), "fall", "pfd"),
    Segment("pfd", "ref_clkpos",  "pfd", ("xp.xfu.clkneg",), ("xp.xfu.clkpos",), "rise", "pfd"),
    Segment("pfd", "ref_net1",    "pfd", ("xp.xfu.net5",),   ("xp.xfu.net1",),   "rise", "pfd"),
    Segment("pfd", "ref_q",       "pfd", ("xp.xfu.net1",),   ("xp.qu",),         "rise", "pfd"),
    Segment("pfd", "up_cu",       "pfd", ("xp.qu",),         ("xp.cu",),         "fall", "pfd"),
    Segment("pfd", "up",          "pfd", ("xp.cu",),         ("up",),            "rise", "pfd"),
    Segment("pfd", "fb_clkneg",   "pfd", ("fb",),            ("xp.xfd.clkneg",), "fall", "pfd"),
    Segment("pfd", "fb_clkpos",   "pfd", ("xp.xfd.clkneg",), ("xp.xfd.clkpos",), "rise", "pfd"),
    Segment("pfd", "fb_net1",     "pfd", ("xp.xfd.net5",),   ("xp.xfd.net1",),   "rise", "pfd"),
    Segment("pfd", "fb_q",        "pfd", ("xp.xfd.net1",),   ("xp.qd",),         "rise", "pfd"),
    Segment("pfd", "dn_cd",       "pfd", ("xp.qd",),         ("xp.cd",),         "fall", "pfd"),
    Segment("pfd", "dn",          "pfd", ("xp.cd",),         ("dn",),            "rise", "pfd"),
    # pump steering gates of the VCP switches
    Segment("pfd", "pump_vub",    "pfd", ("up",),            ("xc.vub",),        "fall", "pfd", (("xc.upd", 0),)),
    Segment("pfd", "pump_vu",     "pfd", ("upb",),           ("xc.vu",),         "rise", "pfd", (("xc.ubd", 1),)),
    Segment("pfd", "pump_vdb",    "pfd", ("dn",),            ("xc.vdb",),        "fall", "pfd", (("xc.dpd", 0),)),
    Segment("pfd", "pump_vd",     "pfd", ("dnb",),           ("xc.vd",),         "rise", "pfd", (("xc.dbd", 1),)),
    # FB: cmlbuf d, the first cell's FF1 slave, its FO converter and the MODOUT driver
    Segment("divider", "cmlbuf_d", "div", (),              ("ckd_p", "ckd_n"),     "rise", "div"),
    Segment("divider", "latch_q1", "div", (),              ("xd1.q1p", "xd1.q1n"), "rise", "div"),
    Segment("divider", "fo_f1",    "div", ("xd1.xf",),     ("xd1.f1",),            "fall", "div", (("fo1", 1),)),
    Segment("divider", "fo_f2",    "div", ("xd1.f1",),     ("xd1.f2",),            "rise", "div", (("fo1", 1),)),
    Segment("divider", "fo_f3",    "div", ("xd1.f2",),     ("xd1.f3",),            "fall", "div", (("fo1", 1),)),
    Segment("divider", "fo",       "div", ("xd1.f3",),     ("fo1",),               "rise", "div", (("fo2", 1),)),
    Segment("divider", "modout",   "div", ("xd1.tq",),     ("fb",),                "rise", "div"),
    # outputs: cmlbuf a, then quadgen alone with its clock inputs held (ports only, so the extraction serves)
    Segment("quadgen", "cmlbuf_a", "quad",    (),                   ("ckq_p", "ckq_n"), "rise", "quad"),
    Segment("quadgen", "quad_ip",  "quadgen", ("ckq_p", "ckq_n"),   ("ip",),            "rise", "quad"),
    Segment("quadgen", "quad_in",  "quadgen", ("ckq_p", "ckq_n"),   ("in",),            "rise", "quad"),
    Segment("quadgen", "quad_qp",  "quadgen", ("ckq_p", "ckq_n"),   ("qp",),            "rise", "quad"),
    Segment("quadgen", "quad_qn",  "quadgen", ("ckq_p", "ckq_n"),   ("qn",),            "rise", "quad"),
]

# The latch holds a state at its quiet point with the clock balanced: a regenerating latch has no DC switching
# point, so the noise of that held state stands in for the noise at the crossing.
HELD = {"latch_q1"}
QUAD_OUTPUTS = ("quad_ip", "quad_in", "quad_qp", "quad_qn")
EDGE_RATE = {"pfd": FREF, "divider": FREF, "quadgen": F_OUT}


def level_expr(seg):
    return f"v({seg.read[0]}) - v({seg.read[1]})" if seg.diff else f"v({seg.read[0]})"


def threshold(seg, vdd):
    return 0.0 if seg.diff else vdd / 2


# ------------------------------------------------------------------------------------------------------------------
# Deck families
# ------------------------------------------------------------------------------------------------------------------
def tank_rest(vdd):
    """The tank at rest behind its own resistance, noiseless because the tank's noise is in the VCO's figure."""
    res = tank_resistance()
    return f"""
Vtkp tkp 0 dc {vdd} ac 1
Vtkn tkn 0 dc {vdd}
Rtp tkp outp {res} noisy=0
Rtn tkn outn {res} noisy=0
"""


def tank_resistance():
    import tank
    return tank.resistance()


def bias_lines(vdd):
    return f"""
Vdd vdd 0 {vdd}
Xb vdd 0 iref ivco vbn vmid bias
XMd ivco ivco 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
"""


def pfd_family(vdd, vcp):
    """pfd and cp at rest, REF and FB pulled low, VCP held: the load of every PFD output is the pump's input."""
    return bias_lines(vdd) + f"""
Vicp0 icp0 0 {vdd}
Vicp1 icp1 0 0
Ven en 0 {vdd}
Vvfo vfo 0 0
Rref ref 0 1k
Rfb fb 0 1k
Cwr ref 0 20f
Cwf fb 0 20f
Xp ref fb up upb dn dnb vdd 0 pfd
Cwu up 0 4f
Cwub upb 0 4f
Cwd dn 0 4f
Cwdb dnb 0 4f
Xc up upb dn dnb vcp iref icp0 icp1 en vfo vmid vw vdd 0 cp
Vcp vcp 0 {vcp:.5f}
.nodeset v(xp.qu)=0 v(xp.qd)=0
"""


def chain_lines(p_bits, vddt="vdd"):
    """cmlbuf d and the divider chain as pll_top wires them, with FB loaded by a PFD and FBC's inverters."""
    return f"""
xbufd outp outn ckd_p ckd_n vbn vdd 0 cmlbuf
Cwd1 ckd_p 0 10f
Cwd2 ckd_n 0 10f
xd1 ckd_p ckd_n mod2 p0 fo1 fb vbn vdd 0 div23_cml
xd2 fo1 fo2 mod3 mod2 p1 {vddt} 0 div23_tspc
xd3 fo2 fo3 mod4 mod3 p2 {vddt} 0 div23_tspc
xd4 fo3 fo4 {vddt} mod4 p3 {vddt} 0 div23_tspc
xfbc1 fbcb mod4 {vddt} 0 sg13g2_inv_1
xfbc2 fbc fbcb {vddt} 0 sg13g2_inv_2
Cwfb fb 0 30f
Cwfo1 fo1 0 4f
Cwfo2 fo2 0 4f
Cwfo3 fo3 0 4f
Cwfo4 fo4 0 1f
Cwm2 mod2 0 4f
Cwm3 mod3 0 4f
Cwm4 mod4 0 4f
Cwfbcb fbcb 0 1f
Cwfbc fbc 0 40f
Rrefl refl 0 1k
Xpl refl fb ul ulb dl dlb vdd 0 pfd
Cul ul 0 30f
Culb ulb 0 30f
Cdl dl 0 30f
Cdlb dlb 0 30f
""" + "\n".join(f"Vp{k} p{k} 0 {v}" for k, v in enumerate(p_bits))


def p_levels(vdd):
    return [((N - 16) >> k & 1) * vdd for k in range(4)]


def div_family(vdd):
    return bias_lines(vdd) + tank_rest(vdd) + chain_lines(p_levels(vdd))


def quad_lines():
    return """
xbufq outp outn ckq_p ckq_n vbn vdd 0 cmlbuf
Cwq1 ckq_p 0 10f
Cwq2 ckq_n 0 10f
"""


def quadgen_lines():
    return """
Vddq vddq 0 {vdd}
xquad ckq_p ckq_n vbn ip in qp qn vddq 0 quadgen
Cip ip 0 20f
Cin in 0 20f
Cqp qp 0 20f
Cqn qn 0 20f
"""


def quad_family(vdd):
    return bias_lines(vdd) + tank_rest(vdd) + quad_lines() + quadgen_lines().format(vdd=vdd)


def quadgen_family(vdd):
    """quadgen alone; its clock inputs are AC-coupled inside it, so the level they are held at does not matter."""
    return bias_lines(vdd) + quadgen_lines().format(vdd=vdd)


FAMILIES = {
    "pfd":     (lambda vdd, vcp: pfd_family(vdd, vcp),     ["bias", "pfd", "cp"], False),
    "div":     (lambda vdd, vcp: div_family(vdd),          ["bias", "cmlbuf", "div23_cml", "div23_tspc", "pfd"], True),
    "quad":    (lambda vdd, vcp: quad_family(vdd),         ["bias", "cmlbuf", "quadgen"], False),
    "quadgen": (lambda vdd, vcp: quadgen_family(vdd),      ["bias", "quadgen"], False),
}


def noise_lines(out, source, name):
    start, stop, per = SWEEP
    return [f"noise {out} {source} dec {per} {start:g} {stop:g} 1",
            "setplot previous",
            f"wrdata {name}.txt onoise_spectrum"]


def swept(seg):
    return bool(seg.force) and seg.family != "quadgen"


def segment_circuit(seg, vdd, vcp):
    """The segment's family with its held nodes."""
    make, _, aid = FAMILIES[seg.family]
    lines = [make(vdd, vcp)]
    if aid:
        # The divider cell's TSPC flop is clocked by FO, so with FO held near mid-supply its dynamic nodes have
        # no DC path but leakage. A 1 Gohm shunt on every node (1 nA at 1 V, 1.6e-29 A^2/Hz) lets the operating
        # point converge there; the solver aid's 10 Gohm does not.
        lines.append(".options rshunt=1e9")
    held = vdd / 2 if swept(seg) else vdd * 0.65
    for k, node in enumerate(seg.force):
        lines.append(f"Vforce{k} {node} 0 dc {held:.5f} ac {0 if k else 1}")
    for k, (node, share) in enumerate(seg.rest):
        lines.append(f"Vrest{k} {node} 0 dc {share * vdd}")
    return lines


def coarse_deck(seg, vdd, vcp):
    """The coarse DC sweep of a forced segment's first held node, which writes every node of the sweep."""
    step = vdd / TRIP_STEPS
    ctl = [".control", f"dc vforce0 0 {vdd} {step:.6g}", "write coarse.raw",
           f"let level = {level_expr(seg)}", f"meas dc xtrip when level={threshold(seg, vdd)}", ".endc"]
    return sr.deck("\n".join(segment_circuit(seg, vdd, vcp) + ctl), title=f"noise segment {seg.name}, coarse sweep",
                   cells=FAMILIES[seg.family][1])


def coarse_point(path, xtrip):
    """The nodes' voltages at the last coarse point below the crossing, from the coarse sweep's rawfile."""
    w = sr.read_raw(path, [])
    sweep = w["time"]
    if not sweep[0] <= xtrip <= sweep[-1]:
        raise sr.SimError(f"{path}: the crossing {xtrip:.4f} V lies outside the sweep")
    k = max(int(np.searchsorted(sweep, xtrip)) - 1, 0)
    nodes = {name: float(v[k]) for name, v in w.items() if name.startswith("v(") and "#" not in name
             and name != "v(v-sweep)"}
    if not nodes:
        raise sr.SimError(f"{path} holds no node voltages")
    return nodes


def nodeset_lines(nodes):
    sets = [f"{name}={value:.6g}" for name, value in sorted(nodes.items())]
    return [".nodeset " + "\n+ ".join(" ".join(sets[k:k + 6]) for k in range(0, len(sets), 6))]


def segment_deck(seg, vdd, vcp, start=None):
    """.noise of one segment at its switching point. A forced segment sweeps its first held node finely about the
    crossing that the coarse sweep found; start = (crossing, node voltages of the coarse point below it)."""
    out = f"v({seg.read[0]},{seg.read[1]})" if seg.diff else f"v({seg.read[0]})"
    expr, thr = level_expr(seg), threshold(seg, vdd)
    lines = segment_circuit(seg, vdd, vcp)
    ctl = [".control", "set wr_singlescale", "set wr_vecnames"]
    if swept(seg):
        if start is None:
            raise sr.SimError(f"segment {seg.name}: the fine sweep needs the coarse sweep's crossing")
        xtrip, nodes = start
        # Every analysis here starts from the coarse point's nodes: from scratch, the operating point at the
        # crossing falls back to source stepping or a transient in several segments, at up to 10 s each time.
        lines += nodeset_lines(nodes)
        step = vdd / TRIP_STEPS
        ctl += [f"dc vforce0 {xtrip - step:.9g} {xtrip + step:.9g} {2 * step / FINE_STEPS:.6g}",
                f"let level = {expr}", f"meas dc xtrip when level={thr}", "alter vforce0 dc = $&xtrip"]
    ctl += ["op", f"let level = {expr}", "print level"]
    source = "vforce0" if seg.force else "vtkp"
    if seg.family == "quadgen":
        for other in QUAD_OUTPUTS:
            node = other.split("_")[1]
            ctl += [f"let level_{node} = v({node})", f"print level_{node}"]
        for other in QUAD_OUTPUTS:
            ctl += noise_lines(f"v({other.split('_')[1]})", source, other)
    else:
        ctl += noise_lines(out, source, seg.name)
    ctl += [".endc"]
    body = "\n".join(lines + ctl)
    return sr.deck(body, title=f"noise segment {seg.name}", cells=FAMILIES[seg.family][1])


def segment_run(seg, vdd, vcp, folder):
    """A forced segment's coarse sweep, then its .noise deck from the point that the sweep found."""
    values = sr.run(coarse_deck(seg, vdd, vcp), folder, "coarse", ["xtrip"])
    start = (values["xtrip"], coarse_point(Path(folder) / "coarse.raw", values["xtrip"]))
    return sr.run(segment_deck(seg, vdd, vcp, start), folder, "noise", ["level"])


def segment_jobs(folder, vdd, vcp):
    """{key: job} of one run a segment, two for a forced one; the four quadgen outputs share one run."""
    jobs = {}
    for seg in SEGMENTS:
        key = "quadgen" if seg.family == "quadgen" else seg.name
        if key in jobs:
            continue
        where = Path(folder) / "edges" / key
        if swept(seg):
            jobs[key] = lambda seg=seg, where=where: segment_run(seg, vdd, vcp, where)
        else:
            expect = [f"level_{name.split('_')[1]}" for name in QUAD_OUTPUTS] if key == "quadgen" else ["level"]
            jobs[key] = (segment_deck(seg, vdd, vcp), where, "noise", expect)
    return jobs


def read_spectrum(path):
    """(f, S) from a .noise spectrum written by wrdata: S in unit^2/Hz."""
    w = sr.read_wrdata(path, ["onoise_spectrum"])
    f, v = w["time"], w["onoise_spectrum"]
    if len(f) < 4 or not (np.all(np.isfinite(f)) and np.all(np.isfinite(v))) or np.any(np.diff(f) <= 0):
        raise sr.SimError(f"{path}: not a rising, finite .noise spectrum")
    return f, v ** 2


def trip_check(seg, values, vdd):
    """The read node's level at the .noise point, which must sit at its threshold."""
    name = "level" if seg.family != "quadgen" else f"level_{seg.name.split('_')[1]}"
    if name not in values:
        raise sr.SimError(f"segment {seg.name}: no {name} printed")
    level = values[name]
    if seg.name in HELD:
        return level
    tol = TRIP_TOL if seg.force and seg.family != "quadgen" else QUIET_TOL
    if abs(level - threshold(seg, vdd)) > tol:
        raise sr.SimError(f"segment {seg.name}: the read node sits at {level:.4f} V, not within {tol} V of its "
                          f"threshold {threshold(seg, vdd):.3f} V")
    return level


# ------------------------------------------------------------------------------------------------------------------
# Edge transients
# ------------------------------------------------------------------------------------------------------------------
def read_nodes(wave):
    nodes = []
    for seg in SEGMENTS:
        if seg.wave == wave:
            nodes += [n for n in seg.read if n not in nodes]
    return nodes


def pfd_wave_job(folder, vdd):
    """The model's pump-charge run at VMID (REF and FB aligned through real edges), with every PFD and pump node
    the segments read written beside its own file."""
    text = bl.charge_deck(vdd / 2, vdd)
    extra = "\n.control\nwrdata edges.txt " + " ".join(f"v({n})" for n in read_nodes("pfd")) + "\n.endc\n"
    if not text.rstrip().endswith(".end"):
        raise sr.SimError("the pump-charge deck does not end in .end")
    text = text.rstrip()[:-len(".end")] + extra + ".end\n"
    return (text, Path(folder) / "wave_pfd", "charge", ())


def tank_drive_lines(vdd, amplitude):
    """The tank as a sine a side at the channel, `amplitude` peak about the supply, through its own resistance."""
    res = tank_resistance()
    return [f"Vtp tp 0 sin({vdd} {amplitude:.5f} {F_VCO} 0 0 0)",
            f"Vtn tn 0 sin({vdd} {amplitude:.5f} {F_VCO} 0 0 180)",
            f"Rtp tp outp {res}",
            f"Rtn tn outn {res}"]


def side_amplitude(w, t_from, t_to):
    """Peak of the fundamental of v(OUTP) and of v(OUTN), averaged, over the whole cycles of v(OUTP) - v(OUTN)
    that lie between t_from and t_to."""
    t = np.asarray(w["time"], dtype=float)
    rise = ms.crossings(t, np.asarray(w["v(outp)"]) - np.asarray(w["v(outn)"]), 0.0, "rise")
    rise = rise[(rise >= t_from) & (rise <= t_to)]
    if len(rise) < 3:
        raise ms.MeasureError(f"{max(len(rise) - 1, 0)} whole tank cycles between {t_from:.3g} and {t_to:.3g} s, "
                              "two needed")
    cycles = len(rise) - 1
    f = cycles / (rise[-1] - rise[0])
    grid = rise[0] + np.arange(64 * cycles) / (64 * f)
    turn = np.exp(-2j * np.pi * f * (grid - rise[0]))
    sides = [2 * abs(np.mean(np.interp(grid, t, np.asarray(w[name], dtype=float)) * turn))
             for name in ("v(outp)", "v(outn)")]
    return float(np.mean(sides))


def control(tstop, wave):
    step = 1 / (F_VCO * STEPS)
    nodes = " ".join(f"v({n})" for n in read_nodes(wave))
    return f"""
.options method=trap
.tran {step:.4e} {tstop:.4e} 0 {step:.4e}
.control
run
set wr_singlescale
set wr_vecnames
wrdata edges.txt {nodes}
.endc
"""


def div_wave_deck(vdd, amplitude):
    """Tank drive, cmlbuf d and the chain at N = 31, for a session that runs the transient. The TSPC cells have
    no unique DC state, so their supply and codes ramp up after the operating point."""
    p = p_levels(vdd)
    body = (bias_lines(vdd) + "\n".join(tank_drive_lines(vdd, amplitude)) + "\n"
            + chain_lines([p[0], "pwl(0 0 200p {})".format(p[1]), "pwl(0 0 200p {})".format(p[2]),
                           "pwl(0 0 200p {})".format(p[3])], vddt="vddt")
            + f"\nVddt vddt 0 pwl(0 0 200p {vdd})\n.options method=trap\n")
    return sr.deck(body, title="noise bench divider edges", cells=FAMILIES["div"][1], op_aid=True)


def div_wave_run(folder, vdd, amplitude):
    """The divider deck until its last DIV_READ periods count N; returns the time the run reached."""
    vectors = [f"v({n})" for n in read_nodes("div")]
    wave = bl.run_in_step(div_wave_deck(vdd, amplitude), folder, vectors, N, 1 / (F_VCO * STEPS), DIV_PERIODS,
                          DIV_READ, "divider edges", out="edges.txt")
    return float(wave["time"][-1])


def quad_wave_job(folder, vdd, amplitude):
    body = (bias_lines(vdd) + "\n".join(tank_drive_lines(vdd, amplitude)) + "\n" + quad_lines()
            + quadgen_lines().format(vdd=vdd) + control(QUAD_STOP, "quad"))
    text = sr.deck(body, title="noise bench quadgen edges", cells=FAMILIES["quad"][1])
    return (text, Path(folder) / "wave_quad", "run", ())


def edge_slope(t, v, level, edge, t_from):
    """Mean |dv/dt| (V/s) of v where it crosses level in the given direction after t_from, each from the two
    samples about the crossing."""
    if edge not in ("rise", "fall"):
        raise ms.MeasureError(f"edge must be rise or fall, not {edge!r}")
    t, v, idx = ms.crossing_index(t, v, level, edge)
    idx = idx[t[idx] >= t_from]
    if len(idx) < 2:
        raise ms.MeasureError(f"{len(idx)} {edge} crossings of {level:.3f} after {t_from:.3g} s, two needed")
    slopes = np.abs((v[idx + 1] - v[idx]) / (t[idx + 1] - t[idx]))
    return float(np.mean(slopes))


def wave_start(wave, t_end=0.0):
    """Where a transient's read window opens; the divider's closes on the last whole FB period before t_end."""
    return {"pfd": bl.T_FIRST + bl.CHARGE_CYCLES[0] * bl.TREF - 1e-9,
            "div": (np.floor(t_end * FREF + 1e-6) - DIV_READ) / FREF,
            "quad": QUAD_STOP - QUAD_READ}[wave]


def slopes(folder, vdd):
    """Slope of every segment's edge at its read node, and the band through which the stage it drives reads
    the node's noise: 0.35 over the edge's 10-90 % time, taken as 0.8 of the node's swing over the crossing's
    slope. The crossing is the edge's steepest part, so that time is the shortest the edge allows and the band
    the widest."""
    waves, start = {}, {}
    for wave in ("pfd", "div", "quad"):
        waves[wave] = sr.read_wrdata(Path(folder) / f"wave_{wave}" / "edges.txt",
                                     [f"v({n})" for n in read_nodes(wave)])
        start[wave] = wave_start(wave, waves[wave]["time"][-1])
    out, band = {}, {}
    for seg in SEGMENTS:
        w = waves[seg.wave]
        v = w[f"v({seg.read[0]})"] - (w[f"v({seg.read[1]})"] if seg.diff else 0)
        try:
            out[seg.name] = edge_slope(w["time"], v, threshold(seg, vdd), seg.edge, start[seg.wave])
        except ms.MeasureError as e:
            raise ms.MeasureError(f"segment {seg.name}: {e}")
        swing = float(np.ptp(v[w["time"] >= start[seg.wave]]))
        if not swing > 0:
            raise ms.MeasureError(f"segment {seg.name}: the read node does not swing")
        band[seg.name] = RISE_BAND * out[seg.name] / (0.8 * swing)
    return out, band


# ------------------------------------------------------------------------------------------------------------------
# Pump current noise
# ------------------------------------------------------------------------------------------------------------------
def pump_deck(vdd, vcp, on):
    """bias and cp with both sides steered to VCP (on) or to the dump node (off), VCP held; the current in the
    holding source is read through a 1 V/A meter."""
    hi, lo = (vdd, 0) if on else (0, vdd)
    body = bias_lines(vdd) + f"""
Vicp0 icp0 0 {vdd}
Vicp1 icp1 0 0
Ven en 0 {vdd}
Vvfo vfo 0 0
Vup up 0 {hi}
Vupb upb 0 {lo}
Vdn dn 0 {hi}
Vdnb dnb 0 {lo}
Xc up upb dn dnb vcp iref icp0 icp1 en vfo vmid vw vdd 0 cp
Vcp vcps 0 dc {vcp:.5f} ac 1
Vmeter vcps vcp 0
Hmeter meter 0 Vmeter 1
.control
set wr_singlescale
set wr_vecnames
op
let level = i(vmeter)
print level
""" + "\n".join(noise_lines("v(meter)", "vcp", "pump")) + "\n.endc\n"
    return sr.deck(body, title=f"noise bench pump {'on' if on else 'off'} at {vcp:.3f} V", cells=["bias", "cp"])


def pump_jobs(folder, vdd, points):
    return [(pump_deck(vdd, v, on), Path(folder) / f"pump_{mode}_{'on' if on else 'off'}", "noise", ["level"])
            for mode, v in points.items() for on in (1, 0)]


# ------------------------------------------------------------------------------------------------------------------
# Landing of N = 31
# ------------------------------------------------------------------------------------------------------------------
def landing_estimate(fmid, band, vmid, lo, hi):
    """VTUNE at which the band reaches N fref, from f(VMID) and the guessed gains below and above VMID."""
    df = F_VCO - fmid[band]
    v = vmid + df / (KVCO_GUESS[1] if df > 0 else KVCO_GUESS[0])
    return float(np.clip(v, lo + 0.01, hi - 0.01))


def lock_point(v, f):
    """VTUNE where the measured curve reaches N fref, and Kvco there from the two nearest points."""
    order = np.argsort(v)
    v, f = np.asarray(v, dtype=float)[order], np.asarray(f, dtype=float)[order]
    v_lock = lp.invert(v, f, F_VCO)
    return v_lock, lp.slope_at(v, f, v_lock)


def bracketed(v, v_lock, width=3 * BRACKET):
    """True where measured points lie on both sides of v_lock, no further apart than width."""
    below = [x for x in v if x <= v_lock]
    above = [x for x in v if x >= v_lock]
    return bool(below and above and min(above) - max(below) <= width)


def next_target(v, f):
    """VTUNE of N fref on the line through the two measured points nearest to it in frequency."""
    v, f = np.asarray(v, dtype=float), np.asarray(f, dtype=float)
    i, j = np.argsort(np.abs(f - F_VCO), kind="stable")[:2]
    if f[i] == f[j]:
        raise bl.BlockError(f"two VCO points at the same frequency {f[i] / 1e9:.4f} GHz")
    return float(v[i] + (F_VCO - f[i]) * (v[j] - v[i]) / (f[j] - f[i]))


def bracket_points(target, measured, lo, hi, width=BRACKET):
    """The pair of VCO points about a target VTUNE, less the one on the side where a measured point already lies
    between it and the target, at least half the width from the target."""
    out = []
    for d in (-width, width):
        x = round(float(np.clip(target + d, lo + 0.01, hi - 0.01)), 4)
        if not any(width / 2 <= (m - target) * np.sign(d) <= width for m in measured):
            out.append(x)
    return out


def land(folder, vdd, got):
    """Band and lock point of N = 31 in each mode, measuring VCO points until the lock point is bracketed."""
    vmid = vdd / 2
    lo, hi = bl.window(vdd)
    for _ in range(3):
        more = set()
        for te in MODES.values():
            fmid = bl.code_fill(bl.mids_of(got, te, vmid))
            more.add((bl.nearest_band(fmid, F_VCO), te, vmid))
        more = sorted(more - set(got))
        if not more:
            break
        jobs = bl.vco_jobs(more, folder)
        sr.run_many(jobs)
        got.update(bl.vco_read(more, jobs))

    out = {}
    for _ in range(3):
        more = set()
        for mode, te in MODES.items():
            fmid = bl.code_fill(bl.mids_of(got, te, vmid))
            band = bl.nearest_band(fmid, F_VCO)
            pts = sorted((got[k][1], got[k][0]) for k in got if k[0] == band and k[1] == te)
            v, f = [p[0] for p in pts], [p[1] for p in pts]
            try:
                v_lock, kvco = lock_point(v, f)
                if bracketed(v, v_lock):
                    out[mode] = dict(band=band, tail_en=te, vtune=v_lock, kvco=kvco, v=v, f=f)
                    continue
            except lp.ModelError:
                pass
            target = landing_estimate(fmid, band, vmid, lo, hi) if len(v) < 2 else next_target(v, f)
            more |= {(band, te, x) for x in bracket_points(target, v, lo, hi)}
        more = sorted(more - set(got))
        if not more:
            break
        jobs = bl.vco_jobs(more, folder)
        sr.run_many(jobs)
        got.update(bl.vco_read(more, jobs))
    missing = [m for m in MODES if m not in out]
    if missing:
        raise bl.BlockError(f"no bracketed lock point of N = {N} in {missing} mode")
    return out


# ------------------------------------------------------------------------------------------------------------------
# VCO phase noise
# ------------------------------------------------------------------------------------------------------------------
def vco_interface():
    """isf/vco_noise.py, which gives the VCO's phase noise from the ISF estimate."""
    try:
        return importlib.import_module("isf.vco_noise")
    except ModuleNotFoundError as e:
        raise nz.NoiseError(f"the VCO's phase-noise interface isf/vco_noise.py can't be imported ({e}), so no "
                            "jitter figure can be formed")


def vco_noise(module, land_point, folder, cycle=None):
    res = module.vco_noise(land_point["tail_en"], land_point["band"], land_point["vtune"], folder,
                           workers=sr.workers(), cycle=cycle)
    for key in ("f0_hz", "alpha", "sources", "core_s", "netlist"):
        if key not in res:
            raise nz.NoiseError(f"the VCO's phase-noise result lacks {key}")
    f0 = float(res["f0_hz"])
    if not abs(f0 / F_VCO - 1) <= VCO_SHIFT:
        raise nz.NoiseError(f"the VCO's phase noise was taken at {f0 / 1e9:.4f} GHz, not near {F_VCO / 1e9} GHz")
    own = sum(nz.vco_l(res, [nz.PN_OFFSET]).values())[0]
    theirs = float(np.atleast_1d(module.L(res, np.array([nz.PN_OFFSET])))[0])
    if not np.isclose(own, theirs, rtol=1e-3, atol=0.0):
        raise nz.NoiseError(f"the VCO's L at 1 MHz is {theirs:.4g} from the interface but {own:.4g} from its "
                            "sources' white and flicker terms")
    return res


# ------------------------------------------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------------------------------------------
def edge_noise(folder, vdd, slope, band, f):
    """Timing noise (s^2/Hz) of each group on the offset grid, each segment's own rms jitter an edge (s) and
    the worst quadgen output."""
    per_seg, groups = {}, {g: np.zeros_like(f) for g in EDGE_RATE}
    quad = {}
    for seg in SEGMENTS:
        key = "quadgen" if seg.family == "quadgen" else seg.name
        fv, sv = read_spectrum(Path(folder) / "edges" / key / f"{seg.name}.txt")
        rate = EDGE_RATE[seg.group]
        s_t = nz.sampled(seg.name, f, fv, sv, rate, slope[seg.name], band[seg.name])
        white = nz.sampled(seg.name, np.array([rate / 2]), fv, sv, rate, slope[seg.name], band[seg.name])[0]
        per_seg[seg.name] = float(np.sqrt(white * rate / 2))
        if seg.name in QUAD_OUTPUTS:
            quad[seg.name] = s_t
        else:
            groups[seg.group] += s_t
    worst = worst_output({k: nz.integrate(f, v) for k, v in quad.items()})
    groups["quadgen"] += quad[worst]
    return groups, per_seg, worst


def worst_output(areas):
    """The output whose timing noise integrates to the most."""
    if not areas:
        raise nz.NoiseError("no quadgen output was read")
    return max(areas, key=lambda k: (areas[k], k))


def pump_noise(folder, mode, f, duty, edge):
    fi, s_on = read_spectrum(Path(folder) / f"pump_{mode}_on" / "pump.txt")
    fo, s_off = read_spectrum(Path(folder) / f"pump_{mode}_off" / "pump.txt")
    if len(fo) != len(fi) or not np.allclose(fo, fi):
        raise sr.SimError("the pump's on and off spectra do not share one frequency grid")
    return nz.gated("pump", f, fi, s_on, s_off, duty, edge, FREF)


def mode_loop(point, figs, delay):
    blocks = {"filter": {"c_vtune_f": figs["vtune_load"][0]}, "y_vtune": figs["vtune_load"][1]}
    load, c_vco = lp.vco_load(blocks, point["vtune"])
    flt = figs["filter"]
    rc = (flt["r1_ohm"], flt["c1_f"], flt["c2_f"], flt["r3_ohm"], flt["c3_f"])
    icp = bl.icp_at(figs["pump_sweep"], point["vtune"])
    loop = nz.Loop(icp=icp, kvco=point["kvco"], n=N, rc=rc, delay=delay, load=load)
    fc, pm = lp.crossover(icp, point["kvco"], N, rc, delay, load)
    return loop, dict(icp=icp, c_vco=c_vco, fc=fc, pm=pm)


def core_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


# ------------------------------------------------------------------------------------------------------------------
# Bench
# ------------------------------------------------------------------------------------------------------------------
def run(args):
    c = sr.corner()
    vdd, vmid = c["vdd"], c["vdd"] / 2
    t0 = time.time()
    module = vco_interface()
    folder = sr.run_dir("noise") if sr.under_signoff() else ROOT / "build" / "noise" / c["point"]
    folder.mkdir(parents=True, exist_ok=True)
    say(f"run: noise bench, corner {c['point']} (vdd {vdd:g} V, {c['temp']:g} C), N = {N}: VCO {F_VCO / 1e9:.4f} GHz, "
        f"outputs {F_OUT / 1e9:.4f} GHz, rj from {nz.F_LOW:.0e} to {nz.F_HIGH:.3e} Hz")
    say("run: every figure is an estimate from simulated sensitivities and device noise, because ngspice has no "
        "periodic noise analysis and its devices are silent in transient")
    say(f"run: quadgen {sr.netlist_kind('quadgen')} netlist, every other block schematic; the loop and the sum "
        "are model figures")

    # block measurements, the PFD's edges and .noise of the edges
    got = {}
    points = [(b, te, vmid) for b in GUESS_BANDS for te in MODES.values()]
    vjobs = bl.vco_jobs(points, folder)
    small = {name: getattr(bl, f"{name}_jobs")(folder) for name in ("pump_sweep", "filter", "vtune_load")}
    edges = segment_jobs(folder, vdd, vmid)
    queue = vjobs + [j for jobs in small.values() for j in jobs] + [pfd_wave_job(folder, vdd)] + list(edges.values())
    results = bl.run_queue(queue)
    got.update(bl.vco_read(points, vjobs))
    figs, k = {}, len(vjobs)
    for name, jobs in small.items():
        figs[name] = getattr(bl, f"{name}_read")(folder, results[k:k + len(jobs)])
        k += len(jobs)
    k += 1
    by_key = dict(zip(edges, results[k:]))
    for seg in SEGMENTS:
        trip_check(seg, by_key["quadgen" if seg.family == "quadgen" else seg.name], vdd)

    # landing, the tank's amplitude there and the pump's noise
    lands = land(folder, vdd, got)
    filter_point = lands["filter"]
    cycle_folder = folder / "vco_filter"
    queue = [lambda: module.steady(1, filter_point["band"], filter_point["vtune"], cycle_folder)]
    queue += pump_jobs(folder, vdd, {m: p["vtune"] for m, p in lands.items()})
    cycle, *pump_results = bl.run_queue(queue)
    for r in pump_results:
        if not np.isfinite(r["level"]):
            raise sr.SimError("the pump's operating point is not finite")
    w_cycle, _, settle = cycle
    amplitude = side_amplitude(w_cycle, settle, settle + 2 * module.vco.T_HALF)
    say(f"run: tank drive {amplitude:.4f} V a side through {tank_resistance()} ohm, the fundamental of the "
        f"filter mode's steady run at band {filter_point['band']}, VTUNE {filter_point['vtune']:.4f} V")

    # edges of the divider and quadgen, driven like the tank
    bl.run_queue([lambda: div_wave_run(folder / "wave_div", vdd, amplitude), quad_wave_job(folder, vdd, amplitude)])
    charge = sr.read_wrdata(folder / "wave_pfd" / "charge.txt", ["i(vmeter)", "v(ref)", "v(up)", "v(dn)"])
    overlap, pfd_delay = bl.pfd_delays(charge, vdd, wave_start("pfd"))
    slope, band = slopes(folder, vdd)
    up_edge = vdd / slope["up"]
    own_core = core_seconds() - sr.ledger_by_kind().get(module.ledger_kind(1, cycle_folder), {}).get("cpu_s", 0.0)
    say(f"run: block measurements, {len(got)} VCO runs, edge and pump .noise took {own_core:.0f} core-s, "
        f"{time.time() - t0:.0f} s wall")

    # VCO phase noise from the ISF estimate
    vco = {}
    for mode, point in lands.items():
        vco[mode] = vco_noise(module, point, folder / f"vco_{mode}", cycle if mode == "filter" else None)
        say(f"run: VCO {mode}: {vco[mode]['netlist']} netlist, f0 {vco[mode]['f0_hz'] / 1e9:.4f} GHz, "
            f"alpha {vco[mode]['alpha']:.3f}, differential amplitude {vco[mode].get('amplitude_v', float('nan')):.3f} V, "
            f"{vco[mode]['core_s']:.0f} core-s")
        for name, l in nz.vco_l(vco[mode], [nz.PN_OFFSET]).items():
            say(f"pn_{mode}_{name}_1mhz_dbc = {nz.db(l[0]):.2f}")

    # model
    f = nz.grid()
    delay = 0.5 / FREF + pfd_delay
    duty = overlap / bl.TREF
    groups, per_seg, worst = edge_noise(folder, vdd, slope, band, f)
    say(f"run: PFD reset overlap {overlap * 1e12:.1f} ps (pump duty {duty:.4f}), UP edge {up_edge * 1e12:.1f} ps, "
        f"REF to UP {pfd_delay * 1e12:.1f} ps; worst quadgen output {worst.split('_')[1].upper()}")
    for seg in SEGMENTS:
        say(f"edge_{seg.group}_{seg.name}_fs = {per_seg[seg.name] * 1e15:.2f}")
        say(f"run: {seg.name}: slope {slope[seg.name] / 1e9:.2f} V/ns, reading band {band[seg.name] / 1e9:.1f} GHz")

    modes = {}
    for mode, point in lands.items():
        loop, info = mode_loop(point, figs, delay)
        pump = pump_noise(folder, mode, f, duty, up_edge / bl.TREF)
        modes[mode] = nz.budget(loop, f, vco[mode], c["temp"], F_OUT, pump=pump,
                                timing={"pfd": groups["pfd"], "divider": groups["divider"]},
                                output={"quadgen": groups["quadgen"]})
        say(f"run: {mode}: band {point['band']}, VTUNE {point['vtune']:.4f} V, Kvco {point['kvco'] / 1e6:.1f} MHz/V, "
            f"Icp {info['icp'] * 1e6:.2f} uA, VCO load {info['c_vco'] * 1e12:.2f} pF, fc {info['fc'] / 1e6:.3f} MHz, "
            f"PM {info['pm']:.1f} deg")
        l_vco = sum(nz.vco_l(vco[mode], [nz.PN_OFFSET]).values())[0]
        say(f"pn_{mode}_1mhz_dbc = {nz.db(l_vco):.2f}")
        each, total = nz.shares(f, modes[mode], F_OUT)
        for name, value in each.items():
            say(f"rj_{mode}_{name}_ps = {value * 1e12:.4f}")
        modes[mode]["_total"] = total

    say("run: the three figures below are estimates from simulated sensitivities and device noise (ISF kicks and "
        ".noise through the loop model), not the jitter of a transient")
    for mode in MODES:
        say(f"rj_{mode}_ps = {modes[mode].pop('_total') * 1e12:.4f}")
    say(f"pn_gain_db = {nz.pn_gain_db(vco['filter'], vco['fallback']):.3f}")

    if args.plot:
        nz.plot(args.plot, f, modes, f"{c['point']}: estimate from simulated sensitivities and device noise, "
                f"N = {N}, quadgen {sr.netlist_kind('quadgen')}")
        say(f"run: phase noise by source in {args.plot}")

    total_core = core_seconds()
    say(f"noise_vco_core_s = {sum(v['core_s'] for v in vco.values()):.0f}")
    say(f"noise_own_core_s = {own_core:.0f}")
    say(f"noise_core_s = {total_core:.0f}")
    say(f"noise_wall_s = {time.time() - t0:.0f}")
    return 0


def main():
    ap = argparse.ArgumentParser(description="noise bench: rj at the quadrature outputs and the filter's PN gain")
    ap.add_argument("--plot", help="write phase noise by source at the outputs here")
    return run(ap.parse_args())


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.SimError, ms.MeasureError, bl.BlockError, lp.ModelError, nz.NoiseError) as e:
        print(f"noise bench failed: {e}", file=sys.stderr)
        sys.exit(1)
