# ======================================================================================================================
# quad.py  Quadrature error and duty of quadgen behind cmlbuf
# ======================================================================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402
import tank  # noqa: E402

FIN = 3.875e9
COUNT = 20
# The converters' coupling (150 fF into 20 kohm) leaves a quarter-degree error that decays over about 4 ns,
# so the window opens 45 output periods in
SETTLE = 45
STEPS = 200
OUTS = ["ip", "qp", "in", "qn"]
VECTORS = "v(ip) v(qp) v(in) v(qn) v(ckq_p) v(ckq_n) i(vddq)"

TANK_STOP = 60e-9
TANK_WINDOW = 20e-9
TANK_DRIFT_PCT = 1.0
KICK = "Ikick 0 outp pulse(0 20u 0.1n 10p 10p 50p 1)"

# ---------------------------------------------------------------------------------------------------------------
# Mismatch groups
# ---------------------------------------------------------------------------------------------------------------
# Devices that keep their mismatch in a study; every other kit device gets mm_ok=0
GROUPS = {
    "both":          [("cmlbuf", r".*"), ("quadgen", r".*")],
    "cmlbuf":        [("cmlbuf", r".*")],
    "quadgen":       [("quadgen", r".*")],
    "cmlbuf_pair":   [("cmlbuf", r"xm[12]")],
    "cmlbuf_loads":  [("cmlbuf", r"xrl[12]")],
    "cmlbuf_bias":   [("cmlbuf", r"xmt|xc.*|xr[bg].*")],
    "quad_ckin":     [("quadgen", r"xcck[pn]|xrck[pn]|xrcb[12]|xccb")],
    "quad_clock":    [("quadgen", r"xml[ms]c[sh]f?\d?")],
    "quad_pairs":    [("quadgen", r"xml[ms][dx][12]")],
    "quad_loads":    [("quadgen", r"xrl[ms][pn]")],
    "quad_tails":    [("quadgen", r"xml[ms]t")],
    "quad_preamps":  [("quadgen", r"xmp[ms][t12]|xrp[ms][pn]")],
    "quad_inverters": [("quadgen", r"xm[iq][12]1[np]")],
    "quad_keepers":  [("quadgen", r"xm[iq][12]k3[np]")],
    "quad_coupling": [("quadgen", r"xrf[iq][12]1|xcc[iq][12]1")],
    # a clock buffer ahead of the clock coupling, in one of the converter attempts (doc/runs/quad_converter_ss.md)
    "quad_ckbuf":    [("quadgen", r"xmb[t12]|xrb[pn]")],
}
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "rppd", "rhigh", "cap_cmim"}

# Stand-alone runs may take quadgen from another file (--quadgen), for the recorded converter variants
QUADGEN = None

# VBN from the bias block, its current outputs into the reference diodes of the cp and the vco. The bench's
# unit-tail loop at 100 uA (--bench-vbn) hides the block's spread over the corners. The signoff run at ss takes it,
# where the block gives 100.1 uA, and the run with the block's own VBN is recorded apart (signoff/pending).
BIAS_VBN = True
BIAS_LINES = "\n".join([
    "Xbias vdd 0 irefc irefv vbn vmidb bias",
    "XMcpref irefc irefc 0 0 sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u",
    "XMvcoref irefv irefv 0 0 sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u",
    "Cwbn vbn 0 60f"])


def netlist_lines(netlist):
    """(subcircuit, first word in lower case, words, line) of every line; the subcircuit is None outside one
    and on its .subckt and .ends lines."""
    cell = None
    for line in netlist.splitlines():
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt":
            yield None, head, words, line
            cell = words[1].lower()
            continue
        if head == ".ends":
            cell = None
        yield cell, head, words, line


def keep_mismatch(netlist, group):
    """The netlist with mm_ok=0 on every kit device outside the group; also the counts kept and switched off."""
    selected = GROUPS[group]
    kept, off, out = 0, 0, []
    for cell, head, words, line in netlist_lines(netlist):
        if head.startswith("x") and KIT_DEVICES & {w.lower() for w in words}:
            mine = any(cell == name and re.fullmatch(pattern, head) for name, pattern in selected)
            if mine:
                kept += 1
            else:
                off += 1
                # the switch goes ahead of an inline comment
                code, mark, comment = _split_comment(line)
                line = f"{code.rstrip()} mm_ok=0{mark}{comment}"
        out.append(line)
    if kept == 0:
        raise sr.SimError(f"mismatch group {group!r} matches no device of the netlist")
    return "\n".join(out) + "\n", kept, off


def _split_comment(line):
    m = re.search(r"\s\$|;", line)
    return (line, "", "") if not m else (line[:m.start()], line[m.start():m.end()], line[m.end():])


def mismatch_header(seed, vth_only=False):
    """Stand-alone header with the kit's mismatch sections, as signoff writes it for a sample."""
    c = {**sr.CORNERS, **sr.CROSSINGS}[sr.corner()["name"]]
    p = c["process"]
    models = sr.MODELS
    kept = []
    if vth_only:
        kept = ["* threshold mismatch alone: W, L and mobility mismatch of the lv devices set to zero",
                *[f".param sg13g2_lv_{kind}_dw_mm=0 sg13g2_lv_{kind}_dl_mm=0 sg13g2_lv_{kind}_factuo_mm=0"
                  for kind in ("nmos", "pmos")]]
    return "\n".join([
        f"* {sr.corner()['name']} mismatch sample {seed} (stand-alone)",
        f".lib {models}/cornerMOSlv.lib mos_{p}_mismatch",
        f".lib {models}/cornerMOShv.lib mos_{p}_mismatch",
        f".lib {models}/cornerRES.lib res_{c['res']}_mismatch",
        f".lib {models}/cornerCAP.lib cap_{c['cap']}_mismatch",
        f".lib {models}/cornerHBT.lib hbt_{c['hbt']}_mismatch",
        f".lib {models}/cornerDIO.lib dio_{p}",
        *kept,
        f".option seed={seed}",
        f".temp {c['temp']}",
        f".param vdd={c['vdd']}",
        "",
    ])


# ---------------------------------------------------------------------------------------------------------------
# Decks
# ---------------------------------------------------------------------------------------------------------------
def tank_drive(vdd, freq, amp, res, scale=1.0, phase=0.0):
    """Source lines for outp and outn: the tank's fundamental a side through its resistance a side, starting
    `phase` degrees into its period."""
    amp *= scale
    shift = [f"{x:.9f}" if phase else f"{x:g}" for x in (phase, 180 + phase)]
    return [f"Vtp tp 0 sin({vdd} {amp:.5f} {freq} 0 0 {shift[0]})",
            f"Vtn tn 0 sin({vdd} {amp:.5f} {freq} 0 0 {shift[1]})",
            f"Rtp tp outp {res:.2f}",
            f"Rtn tn outn {res:.2f}"]


def quad_load(buffer_supply):
    return [f"xbufq outp outn ckq_p ckq_n vbn {buffer_supply} 0 cmlbuf",
            "Cwq1 ckq_p 0 10f", "Cwq2 ckq_n 0 10f",
            "xquad ckq_p ckq_n vbn ip in qp qn vddq 0 quadgen",
            "Cip ip 0 20f", "Cin in 0 20f", "Cqp qp 0 20f", "Cqn qn 0 20f"]


def control(tstop, freq, vectors, probe=False):
    step = 1.0 / (freq * STEPS)
    first = []
    if probe:
        # operating point first, then the transient with the master latch's devices saved
        params = " ".join(probe_vectors()[len(PROBE_NODES):])
        first = [f"save all {params}", "op",
                 *[f"let op_{n} = v(xquad.{n})" for n in PROBE_NODES],
                 *[f"let op_{role}_{q} = @n.xquad.{dev}.nsg13_lv_nmos[{q}]"
                   for role, dev in PROBE_DEVICES.items() for q in PROBE_PARAMS],
                 "print " + " ".join(f"op_{n}" for n in PROBE_NODES),
                 "print " + " ".join(f"op_{role}_{q}" for role in PROBE_DEVICES for q in PROBE_PARAMS)]
    last = [f"wrdata probe.txt {' '.join(probe_vectors())}"] if probe else []
    return [".options method=trap",
            f".tran {step:.4e} {tstop:.4e} 0 {step:.4e}",
            ".control", *first, "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata wave.txt {vectors}", *last, "echo done_flag = 1", ".endc"]


# ---------------------------------------------------------------------------------------------------------------
# Two-part run
# ---------------------------------------------------------------------------------------------------------------
# A coarse settling part ends RUN_IN output periods ahead of the window, and a second run at STEPS a cycle starts
# from every circuit node's voltage there (note cml-12). The devices' inner nodes restart from their operating
# point, so the window needs a run-in: with 2 periods sample 15 at ss read 0.105 deg high, with 10 about 0.02.
SETTLE_STEPS = 50
RUN_IN = 10


def fine_step(freq):
    """The window's time step as the decks print it."""
    return float(f"{1.0 / (freq * STEPS):.4e}")


def run_end(freq):
    return float(f"{(SETTLE + COUNT + 1) * 2 / freq:.4e}")


def restart_time(freq):
    """Start of the second part: RUN_IN output periods ahead of the window, on the grid of the window's step."""
    step = fine_step(freq)
    return round((SETTLE - RUN_IN) * 2 / freq / step) * step


def settle_control(freq, t_restart, probes):
    step = 1.0 / (freq * SETTLE_STEPS)
    return [".options method=trap",
            f".tran {step:.4e} {t_restart:.10e} {t_restart - 2 * step:.10e} {step:.4e}",
            ".control", "run", "write settle.raw", *probe_lines(probes), "echo done_flag = 1", ".endc"]


def window_control(freq, t_restart, probes):
    step = f"{1.0 / (freq * STEPS):.4e}"
    return [".options method=trap",
            f".tran {step} {run_end(freq) - t_restart:.10e} 0 {step}",
            ".control", f"save {VECTORS}", "run", "set wr_singlescale", "set wr_vecnames",
            f"wrdata wave.txt {VECTORS}", *probe_lines(probes), "echo done_flag = 1", ".endc"]


def restart_lines(raw):
    """An .ic line of every circuit node at the settling part's last point. The devices' inner nodes are no
    circuit nodes and start from their operating point with these."""
    d = sr.read_raw(raw, [])
    nodes = sorted(k for k in d if k.startswith("v(") and "#" not in k)
    if not nodes:
        raise sr.SimError(f"{raw} holds no node voltages")
    values = [f"{k}={d[k][-1]:.12g}" for k in nodes]
    return [".ic " + "\n+ ".join(" ".join(values[i:i + 6]) for i in range(0, len(values), 6))]


def mismatch_probes(netlist):
    """Threshold shifts that both parts print, to show that they drew the same mismatch: cmlbuf's pair and
    the first and last transistors of quadgen."""
    found = {"cmlbuf": [], "quadgen": []}
    for cell, head, words, _ in netlist_lines(netlist):
        if cell in found and head.startswith("x"):
            kind = next((w.lower() for w in words if w.lower() in ("sg13_lv_nmos", "sg13_lv_pmos")), None)
            if kind:
                found[cell].append(f"@n.{'xbufq' if cell == 'cmlbuf' else 'xquad'}.{head}.n{kind}[delvto]")
    if len(found["cmlbuf"]) < 2 or not found["quadgen"]:
        raise sr.SimError("the netlist holds no transistors of cmlbuf or quadgen to compare the two parts by")
    return found["cmlbuf"][:2] + [found["quadgen"][0], found["quadgen"][-1]]


def probe_lines(probes):
    return [*[f"let mm_{k} = {p}" for k, p in enumerate(probes)],
            "print " + " ".join(f"mm_{k}" for k in range(len(probes)))]


def same_mismatch(first, second, count):
    """Whether the two parts printed the same threshold shifts."""
    names = [f"mm_{k}" for k in range(count)]
    return all(np.isclose(first[n], second[n], rtol=1e-9, atol=1e-15) for n in names)


# ---------------------------------------------------------------------------------------------------------------
# Probe of the master latch and its preamplifier (--probe)
# ---------------------------------------------------------------------------------------------------------------
PROBE_NODES = ["mp", "mn", "sp", "sn", "pmp", "pmn", "xi1", "slm", "hlm", "tlm", "tpm", "gckp", "gckn", "ckb"]
PROBE_DEVICES = {"tail": "xmlmt", "clock": "xmlmch", "cross": "xmlmx1", "data": "xmlmd1", "preamp": "xmpm1"}
PROBE_PARAMS = ["ids", "gm", "gds", "vgs", "vds", "vth"]


def probe_vectors():
    return ([f"v(xquad.{n})" for n in PROBE_NODES]
            + [f"@n.xquad.{dev}.nsg13_lv_nmos[{q}]" for dev in PROBE_DEVICES.values() for q in PROBE_PARAMS])


def run_probe(vdd, drive, scale):
    job, _ = sample_job(vdd, drive, None, "both", scale, probe=True)
    text, folder = job[0], job[1].parent / "probe"
    op = sr.run(text, folder, "run", ["done_flag", "op_mp", "op_cross_gm"])
    load = (vdd - op["op_mp"]) / (op["op_tail_ids"] / 2)
    print("# operating point, clock pairs balanced")
    for n in PROBE_NODES:
        print(f"op_{n}_v = {op[f'op_{n}']:.4f}")
    for role in PROBE_DEVICES:
        print(f"# {role}: " + ", ".join(f"{q} {op[f'op_{role}_{q}']:.4g}" for q in PROBE_PARAMS))
    print(f"latch_load_ohm = {load:.1f}")
    print(f"gm_cross_x_load = {op['op_cross_gm'] * load:.3f}")

    names = probe_vectors()
    d = sr.read_wrdata(folder / "probe.txt", names)
    w = d["time"] > SETTLE * 2 / FIN
    print("# transient from the window's start: least, greatest")
    for name in names:
        label = name.replace("v(xquad.", "").replace(")", "").replace("@n.xquad.", "").replace(".nsg13_lv_nmos", "")
        print(f"# {label:<16} {d[name][w].min():10.4g} {d[name][w].max():10.4g}")
    diff = (d["v(xquad.mp)"] - d["v(xquad.mn)"])[w]
    print(f"latch_diff_pp_v = {diff.max() - diff.min():.4f}")
    try:
        print_one(measure(folder, vdd))
    except sr.SimError as e:
        print(f"# outputs: {e}")


def circuit(vdd, drive, freq, scale, phase=0.0):
    return [f"* quad bench, fin = {freq / 1e9:.4f} GHz",
            f"Vdd vdd 0 {vdd}",
            f"Vddq vddq 0 {vdd}",
            BIAS_LINES if BIAS_VBN else sr.VBN_REPLICA,
            *tank_drive(vdd, freq, drive["amp"], drive["res"], scale, phase),
            *quad_load("vdd")]


def body(vdd, drive, freq=FIN, scale=1.0, probe=False):
    tstop = (SETTLE + COUNT + 1) * 2 / freq
    return "\n".join(circuit(vdd, drive, freq, scale) + control(tstop, freq, VECTORS, probe))


def tank_body(vdd, band, vcp):
    bits = [(band >> k) & 1 for k in range(3)]
    lines = [f"* tank run, band {band}, VCP {vcp:.4f} V, filter mode",
             f"Vdd vdd 0 {vdd}",
             f"Vddv vddv 0 {vdd}",
             f"Vddb vddb 0 {vdd}",
             f"Vddq vddq 0 {vdd}",
             "Iref vdd iref 100u",
             sr.VBN_REPLICA,
             f"Vvcp vcp 0 {vcp:.6f}",
             "Xlf vcp vtune 0 lf",
             *[f"Vb{k} b{k} 0 {bits[k] * vdd}" for k in range(3)],
             f"Vten ten 0 {vdd}",
             KICK,
             "Xvco outp outn ctap vtune iref b0 b1 b2 ten vddv 0 vco",
             "Xcoil outp outn ctap coil",
             "* divider buffer with the vco bench's stand-in of the next clock pair",
             "xbufd outp outn ckd_p ckd_n vbn vddb 0 cmlbuf",
             "Cld1 ckd_p 0 15f", "Cld2 ckd_n 0 15f",
             *quad_load("vddb"),
             *control(TANK_STOP, FIN, "v(outp) v(outn) v(ip) v(qp) v(in) v(qn) v(ckq_p) v(ckq_n) i(vddq)")]
    return "\n".join(lines)


def bench_netlist():
    cells = ["cmlbuf", "quadgen", "bias"] if BIAS_VBN else ["cmlbuf", "quadgen"]
    if QUADGEN is None or sr.under_signoff():
        text = sr.netlist_text(cells)
    else:
        text = sr.netlist_text([c for c in cells if c != "quadgen"]) + Path(QUADGEN).read_text() + "\n"
    if BIAS_VBN:
        check_bias_cell(text)
    return text


def check_bias_cell(netlist):
    # signoff writes only the cells that the bench lists, and a deck without the bias block would stop on an
    # unknown subcircuit far from the cause
    if not re.search(r"(?im)^\.subckt\s+bias\s", netlist):
        where = "the signoff netlist" if sr.under_signoff() else "the netlist"
        raise sr.SimError(f"{where} holds no bias cell, which sets VBN: list bias in the quad bench's cells")


def assemble(title, header, netlist, text):
    return "\n".join([f"* {title}", header, netlist, text, ".end"]) + "\n"


# ---------------------------------------------------------------------------------------------------------------
# Measurements
# ---------------------------------------------------------------------------------------------------------------
def crossings(t, v, level, rising=True):
    return ms.crossings(t, v, level, "rise" if rising else "fall")


def measure(folder, vdd, fin=FIN, t0=None, shift=0.0):
    """Figures of a run's wave.txt; shift: the time at which a second part started."""
    names = [f"v({o})" for o in OUTS] + ["v(ckq_p)", "v(ckq_n)", "i(vddq)"]
    d = sr.read_wrdata(Path(folder) / "wave.txt", names)
    d["time"] = d["time"] + shift
    return analyse(d, vdd, fin, t0)


def analyse(d, vdd, fin=FIN, t0=None):
    """Spacings, duty cycles, clock levels and power of one run, over COUNT output periods after t0."""
    t = d["time"]
    tout = 2.0 / fin
    t0 = SETTLE * tout if t0 is None else t0
    rise = {o: crossings(t, d[f"v({o})"], vdd / 2) for o in OUTS}
    fall = {o: crossings(t, d[f"v({o})"], vdd / 2, rising=False) for o in OUTS}
    for o in OUTS:
        rise[o] = rise[o][rise[o] > t0]
        fall[o] = fall[o][fall[o] > t0]
        if len(rise[o]) < COUNT - 1 or len(fall[o]) < COUNT - 1:
            raise sr.SimError(f"output {o} has {len(rise[o])} rising / {len(fall[o])} falling edges after "
                              f"{t0 * 1e9:.2f} ns (expected about {COUNT})")

    period = float(np.mean(np.diff(rise["ip"])))
    if abs(period - tout) > 0.01 * tout:
        raise sr.SimError(f"IP period {period * 1e12:.1f} ps is not twice the input period {tout * 1e12:.1f} ps")

    # consecutive rising edges of all four outputs
    edges = sorted([(x, o) for o in OUTS for x in rise[o]])
    spacing, order = [], []
    for (ta, oa), (tb, ob) in zip(edges[:-1], edges[1:]):
        spacing.append((tb - ta) / period * 360.0)
        order.append(f"{oa}>{ob}")
    spacing = np.array(spacing)
    pairs = sorted(set(order))
    if len(pairs) != 4:
        raise sr.SimError(f"rising edges do not alternate through four outputs: {pairs}")
    quad_err = abs(ms.worst(spacing - 90.0))

    duty = {}
    for o in OUTS:
        highs = [fall[o][fall[o] > x][0] - x for x in rise[o][:-1] if np.any(fall[o] > x)]
        duty[o] = float(np.mean(highs) / period * 100.0)

    w = t > t0
    tw = t[w]
    cm = float(np.trapezoid(((d["v(ckq_p)"] + d["v(ckq_n)"]) / 2)[w], tw) / (tw[-1] - tw[0]))
    half = (d["v(ckq_p)"] - d["v(ckq_n)"])[w] / 2
    swing = float((half.max() - half.min()) / 2)
    levels = {o: (float(d[f"v({o})"][w].min()), float(d[f"v({o})"][w].max())) for o in OUTS}
    p_mw = ms.average_power(t, d["i(vddq)"], vdd, tw[0], tw[-1]) * 1e3
    mean_spacing = {p: float(np.mean(spacing[[i for i, q in enumerate(order) if q == p]])) for p in pairs}
    return dict(quad_err=quad_err, duty=duty, period=period, pairs=pairs, spac=mean_spacing,
                cm=cm, swing=swing, lv=levels, p_mw=p_mw)


def summarize(results):
    """Worst figures over mismatch samples and the spread of spacings and duty cycles."""
    if not results:
        raise ms.MeasureError("no samples to summarize")
    errors = np.array([[r["spac"][p] - 90.0 for p in sorted(r["spac"])] for r in results])
    duties = np.array([[r["duty"][o] for o in OUTS] for r in results])
    if not (np.all(np.isfinite(errors)) and np.all(np.isfinite(duties))):
        raise ms.MeasureError("a sample's figure is not finite")
    worst = int(np.argmax([r["quad_err"] for r in results]))
    out = dict(quad_err=results[worst]["quad_err"], worst_sample=worst,
               duty_min=float(duties.min()), duty_max=float(duties.max()),
               quad_err_mean=float(np.mean([r["quad_err"] for r in results])))
    if len(results) > 1:
        out["spacing_sigma"] = float(np.std(errors, ddof=1))
        out["duty_sigma"] = float(np.std(duties, ddof=1))
    return out


# ---------------------------------------------------------------------------------------------------------------
# Runs
# ---------------------------------------------------------------------------------------------------------------
def sample(seed, group, scale=1.0, vth_only=False, tag=None):
    """Header, netlist and folder of one sample: the corner's header under signoff, a mismatch sample with a
    seed, else nominal."""
    header = mismatch_header(seed, vth_only) if seed and not sr.under_signoff() else sr.header_text()
    netlist, kept, off = keep_mismatch(bench_netlist(), group)
    tag = tag or (f"{group}{'_vth' if vth_only else ''}_x{scale:g}_s{seed}" if seed else "nominal")
    return dict(header=header, netlist=netlist, folder=sr.run_dir("quad") / tag, kept=kept, off=off,
                probes=mismatch_probes(netlist))


def sample_job(vdd, drive, seed, group, scale, freq=FIN, probe=False):
    """One run from the operating point to the window's end, for the probe."""
    s = sample(seed, group, scale)
    text = assemble("quad bench", s["header"], s["netlist"], body(vdd, drive, freq, scale, probe))
    return (text, s["folder"], "run", ["done_flag"]), (s["kept"], s["off"])


def settle_job(vdd, drive, s, scale, freq):
    lines = circuit(vdd, drive, freq, scale) + settle_control(freq, restart_time(freq), s["probes"])
    text = assemble("quad bench, settling part", s["header"], s["netlist"], "\n".join(lines))
    return text, s["folder"] / "settle", "run", ["done_flag"] + [f"mm_{k}" for k in range(len(s["probes"]))]


def window_job(vdd, drive, s, scale, freq):
    t_restart = restart_time(freq)
    lines = (circuit(vdd, drive, freq, scale, 360.0 * ((t_restart * freq) % 1.0))
             + restart_lines(s["folder"] / "settle" / "settle.raw") + window_control(freq, t_restart, s["probes"]))
    text = assemble("quad bench, window", s["header"], s["netlist"], "\n".join(lines))
    return text, s["folder"] / "window", "run", ["done_flag"] + [f"mm_{k}" for k in range(len(s["probes"]))]


def run_two_part(vdd, drive, samples, scale, freq=FIN):
    """Both parts of every sample, the settling parts first; the figures of each window."""
    first = sr.run_many([settle_job(vdd, drive, s, scale, freq) for s in samples])
    second = sr.run_many([window_job(vdd, drive, s, scale, freq) for s in samples])
    for s, a, b in zip(samples, first, second):
        if not same_mismatch(a, b, len(s["probes"])):
            raise sr.SimError(f"the two parts in {s['folder']} drew different mismatch")
    return [measure(s["folder"] / "window", vdd, freq, shift=restart_time(freq)) for s in samples]


def print_one(m):
    for p in m["pairs"]:
        print(f"# spacing {p}: {m['spac'][p]:.3f} deg")
    for o in OUTS:
        print(f"# duty {o}: {m['duty'][o]:.3f} %")
    print(f"fout_ghz = {1 / m['period'] / 1e9:.5f}")
    print(f"quad_err_deg = {m['quad_err']:.4f}")
    print(f"duty_min_pct = {min(m['duty'].values()):.4f}")
    print(f"duty_max_pct = {max(m['duty'].values()):.4f}")
    print(f"cm_quad_v = {m['cm']:.4f}")
    print(f"swing_quad_v = {m['swing']:.4f}")
    print("# output levels " + ", ".join(f"{o} {a:.3f}..{b:.3f} V" for o, (a, b) in m["lv"].items()))
    print(f"p_quadgen_mw = {m['p_mw']:.3f}")


def run_samples(vdd, drive, samples, group, scale, vth_only=False):
    seeds = [None] if sr.under_signoff() or samples == 0 else list(range(1, samples + 1))
    parts = [sample(seed, group, scale, vth_only) for seed in seeds]
    print(f"# mismatch: {'header' if sr.under_signoff() else ('off' if seeds == [None] else group)}, "
          f"{parts[0]['kept']} devices kept, {parts[0]['off']} switched off")
    start = sr.children_cpu()
    results = run_two_part(vdd, drive, parts, scale)
    print(f"quad_core_s = {(sr.children_cpu() - start) / len(parts):.1f}")
    if len(results) == 1:
        print_one(results[0])
        return

    for seed, m in zip(seeds, results):
        spacing = " ".join(f"{m['spac'][p]:.2f}" for p in sorted(m["spac"]))
        duty = " ".join(f"{m['duty'][o]:.2f}" for o in OUTS)
        print(f"# sample {seed:2d}: quad_err {m['quad_err']:.3f} deg, spacings {spacing}, duty {duty}")
    s = summarize(results)
    print(f"# spacings in the order {', '.join(sorted(results[0]['spac']))}; duty in the order {', '.join(OUTS)}")
    print(f"quad_err_deg = {s['quad_err']:.4f}")
    print(f"duty_min_pct = {s['duty_min']:.4f}")
    print(f"duty_max_pct = {s['duty_max']:.4f}")
    print(f"quad_err_mean_deg = {s['quad_err_mean']:.4f}")
    print(f"spacing_sigma_deg = {s['spacing_sigma']:.4f}")
    print(f"duty_sigma_pct = {s['duty_sigma']:.4f}")
    print(f"worst_sample = {seeds[s['worst_sample']]}")
    print(f"cm_quad_v = {np.mean([m['cm'] for m in results]):.4f}")
    print(f"swing_quad_v = {np.mean([m['swing'] for m in results]):.4f}")
    print(f"p_quadgen_mw = {np.mean([m['p_mw'] for m in results]):.3f}")


def run_tank(vdd, drive):
    folder = sr.run_dir("quad") / "tank"
    text = tank.without_mismatch(sr.deck(tank_body(vdd, drive["band"], drive["vcp"]), title="quad bench, tank run",
                                         cells=["vco", "coil", "lf", "cmlbuf", "quadgen"]))
    sr.run(text, folder, "run", ["done_flag"])
    names = ["v(outp)", "v(outn)"] + [f"v({o})" for o in OUTS] + ["v(ckq_p)", "v(ckq_n)", "i(vddq)"]
    d = sr.read_wrdata(folder / "wave.txt", names)
    real_tank = tank.tank_figures(d, TANK_STOP, TANK_WINDOW)
    if abs(real_tank["drift_pct"]) > TANK_DRIFT_PCT:
        raise sr.SimError(f"tank amplitude still moves {real_tank['drift_pct']:.2f} % between the last two "
                          f"{TANK_WINDOW / 2 * 1e9:.0f} ns windows")
    real = analyse(d, vdd, real_tank["freq"], TANK_STOP - (COUNT + 1) * 2 / real_tank["freq"])

    model = run_two_part(vdd, dict(drive, amp=real_tank["amp"]), [sample(None, "both", tag="tank_model")], 1.0,
                         real_tank["freq"])[0]

    print(f"tank_freq_ghz = {real_tank['freq'] / 1e9:.5f}")
    print(f"tank_amp_v = {real_tank['amp']:.4f}")
    print(f"tank_amp_p_v = {real_tank['amp_p']:.4f}")
    print(f"tank_amp_n_v = {real_tank['amp_n']:.4f}")
    print(f"tank_h2_dbc = {real_tank['h2_dbc']:.1f}")
    print(f"tank_h3_dbc = {real_tank['h3_dbc']:.1f}")
    print(f"tank_cm_v = {real_tank['cm']:.4f}")
    print(f"tank_drift_pct = {real_tank['drift_pct']:.3f}")
    print("# figure                 tank      sine through R")
    rows = [("quad_err_deg", real["quad_err"], model["quad_err"]),
            ("duty_min_pct", min(real["duty"].values()), min(model["duty"].values())),
            ("duty_max_pct", max(real["duty"].values()), max(model["duty"].values())),
            ("cm_quad_v", real["cm"], model["cm"]),
            ("swing_quad_v", real["swing"], model["swing"]),
            ("p_quadgen_mw", real["p_mw"], model["p_mw"])]
    for label, a, b in rows:
        print(f"# {label:<20} {a:9.4f} {b:9.4f}")
    for label, a, b in rows:
        print(f"{label}_tank = {a:.4f}")
        print(f"{label}_model = {b:.4f}")


def main(argv=None):
    parser = argparse.ArgumentParser(description="quadgen behind cmlbuf a, driven like the tank")
    parser.add_argument("--samples", type=int, default=0, help="mismatch samples, seeds 1..N (stand-alone)")
    parser.add_argument("--group", choices=sorted(GROUPS), default="both", help="devices that keep mismatch")
    parser.add_argument("--scale", type=float, default=1.0, help="tank amplitude times this")
    parser.add_argument("--vth-only", action="store_true", help="threshold mismatch alone (stand-alone)")
    parser.add_argument("--tank", action="store_true", help="drive from the vco and coil, then compare")
    parser.add_argument("--quadgen", help="quadgen netlist in place of spice/quadgen.sp (stand-alone, not --tank)")
    parser.add_argument("--bench-vbn", action="store_true",
                        help="VBN from the bench's unit tail at 100 uA, not the bias block")
    parser.add_argument("--probe", action="store_true",
                        help="nominal run with quadgen's latch and preamplifier levels printed (stand-alone)")
    parser.add_argument("--drive", nargs=2, type=float, metavar=("AMPLITUDE", "OHM"),
                        help="this drive a side in place of the measured one (stand-alone, not --tank)")
    args = parser.parse_args(argv)
    global QUADGEN, BIAS_VBN
    QUADGEN = None
    # the tank run holds its vco on bench sources, and its sine model must see the same VBN
    BIAS_VBN = not (args.bench_vbn or args.tank)
    if args.drive:
        if sr.under_signoff() or args.tank:
            raise sr.SimError("--drive is for stand-alone runs without --tank")
        if args.drive[0] <= 0 or args.drive[1] <= 0:
            raise sr.SimError("--drive takes a positive amplitude and resistance")
    if args.quadgen:
        if sr.under_signoff() or args.tank:
            raise sr.SimError("--quadgen is for stand-alone runs without --tank")
        if not Path(args.quadgen).exists():
            raise sr.SimError(f"missing {args.quadgen}")
        QUADGEN = args.quadgen
    if args.probe and (sr.under_signoff() or args.tank or args.samples or args.quadgen):
        raise sr.SimError("--probe is for a stand-alone nominal run of spice/quadgen.sp")
    if args.vth_only and (sr.under_signoff() or not args.samples):
        raise sr.SimError("--vth-only needs --samples and a stand-alone run")

    vdd = sr.corner()["vdd"]
    if not sr.under_signoff():
        for cell in ("cmlbuf", "quadgen"):
            if not (sr.ROOT / "spice" / f"{cell}.sp").exists():
                raise sr.SimError(f"missing spice/{cell}.sp")
    start = sr.children_cpu()
    if args.drive:
        drive = tank.Drive(amp=args.drive[0], res=args.drive[1])
        print("# drive given on the command line")
    else:
        drive, source = tank.shared_drive()
        print(f"# drive: {source}")
        tank.print_drive(drive)
    print(f"drive_core_s = {sr.children_cpu() - start:.1f}")
    if args.tank:
        run_tank(vdd, drive)
        return 0

    print(f"# quadgen: {sr.netlist_kind('quadgen')} netlist{' from ' + QUADGEN if QUADGEN else ''}, cmlbuf: schematic")
    print(f"# VBN: {'the bias block' if BIAS_VBN else 'unit tail held at 100 uA'}")
    if args.scale != 1.0:
        print(f"# drive amplitude times {args.scale:g}: {drive['amp'] * args.scale:.4f} V")
    if args.probe:
        run_probe(vdd, drive, args.scale)
        return 0
    run_samples(vdd, drive, args.samples, args.group, args.scale, args.vth_only)
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.SimError, ms.MeasureError) as e:
        print(f"quad bench failed: {e}", file=sys.stderr)
        sys.exit(2)
