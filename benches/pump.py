# ======================================================================================================================
# pump.py  Charge pump bench: currents, VFORCE, VWIN
# ======================================================================================================================
import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402

CELLS = ["bias", "cp", "lf"]
WINDOW_EDGE = 0.25  # V from each rail
STEP = 0.025        # V, about the sweep step over the window
C_FREQ = 1e3        # Hz: R1 in series moves C1's reading by about 1e-5 here


def levels(vdd, **bits):
    """Bench sources for the cp's digital inputs (0 or vdd)."""
    return "\n".join(f"V{k} {k} 0 {vdd if v else 0}" for k, v in bits.items())


def resistor_line(cell, name, kind="rppd"):
    """The device line of resistor `name` in subcircuit `cell`, from `kind` on (to simulate the same device at
    the corner)."""
    text = sr.netlist_text(CELLS)
    m = re.search(rf"^\.subckt\s+{cell}\b.*?^\.ends", text, re.M | re.S | re.I)
    if not m:
        raise sr.SimError(f"subcircuit {cell} not found in the netlist")
    r = re.search(rf"^{name}\s+\S+\s+\S+\s+\S+\s+({kind}\s+[^$;\n]*)", m.group(0), re.M | re.I)
    if not r:
        raise sr.SimError(f"no {name} {kind} line in subcircuit {cell}")
    return r.group(1).strip()


def r1_line():
    """The lf subcircuit's R1 device line."""
    return resistor_line("lf", "XR1")


def sweep_deck(code, vdd, folder):
    """Two copies (UP on / DN on) with VCP held at the same swept voltage."""
    c0, c1 = code & 1, code >> 1
    lo, hi = WINDOW_EDGE, vdd - WINDOW_EDGE
    n = max(1, round((hi - lo) / STEP))
    step = (hi - lo) / n  # about STEP, with both window edges on the grid
    body = f"""
Vdd vdd 0 {vdd}
{levels(vdd, icp0=c0, icp1=c1, en=1, vfo=0, hi=1)}
Xbu vdd 0 irefu ivcou vbnu vmidu bias
Xcu hi 0 0 hi vcpu irefu icp0 icp1 en vfo vmidu vwu vdd 0 cp
Xlu vcpu vtu 0 lf
Xbd vdd 0 irefd ivcod vbnd vmidd bias
Xcd 0 hi hi 0 vcpd irefd icp0 icp1 en vfo vmidd vwd vdd 0 cp
Xld vcpd vtd 0 lf
Rvu ivcou 0 6k
Rvd ivcod 0 6k
Vsu vcpu 0 0.6
Esd vcpdx 0 vcpu 0 1
Vsd vcpdx vcpd 0
.control
dc vsu {lo:.9f} {hi + step / 100:.9f} {step:.9f}
let iup = i(vsu)
let idn = i(vsd)
set wr_singlescale
set wr_vecnames
wrdata {folder}/sweep.dat iup idn
let swept = length(iup)
print swept
.endc
"""
    return sr.deck(body, title=f"pump sweep code {code}", cells=CELLS)


def r1_deck(vdd):
    """R1 alone, and the whole filter's capacitance seen from VCP at C_FREQ with VCP at VMID."""
    body = f"""
Va a 0 1
XR1m a 0 0 {r1_line()}
Vf f 0 dc {vdd / 2:.4f} ac 1
Xf f ft 0 lf
.control
op
let r1 = -1/i(va)
print r1
ac lin 1 {C_FREQ:g} {C_FREQ:g}
let c_filter = imag(-i(vf))/(2*pi*{C_FREQ:g})
print c_filter
.endc
"""
    return sr.deck(body, title="R1 and the filter's capacitance at the corner", cells=CELLS)


def force_deck(vdd, folder):
    body = f"""
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
{levels(vdd, icp0=1, icp1=0, en=0, vfo=1, up=0, upb=1, dn=0, dnb=1)}
Xb vddb 0 iref ivco vbn vmid bias
Xc up upb dn dnb vcp iref icp0 icp1 en vfo vmid vw vddc 0 cp
Xl vcp vt 0 lf
Rv ivco 0 6k
Il vcp 0 0
.nodeset v(vcp)={vdd / 2} v(vmid)={vdd / 2}
.control
op
let pbias = -i(vddb)*{vdd}
let pcp_force = -i(vddc)*{vdd}
let voff = v(vcp)-v(vmid)
print pbias pcp_force voff
dc il -300u 300.1u 2u
let vout = v(vcp)
let vm = v(vmid)
set wr_singlescale
set wr_vecnames
wrdata {folder}/force.dat vout vm
.endc
"""
    return sr.deck(body, title="VFORCE Thevenin", cells=CELLS)


def vwin_deck(vdd, folder):
    body = f"""
Vdd vdd 0 {vdd}
{levels(vdd, icp0=1, icp1=0, en=0, vfo=0, up=0, upb=1, dn=0, dnb=1)}
Xb vdd 0 iref ivco vbn vmid bias
Xc up upb dn dnb vcp iref icp0 icp1 en vfo vmid vw vdd 0 cp
Rv ivco 0 6k
Vs vcp 0 0
.control
dc vs 0 {vdd:.4f} 0.002
let vwin = v(vw)
set wr_singlescale
set wr_vecnames
wrdata {folder}/vwin.dat vwin
.endc
"""
    return sr.deck(body, title="VWIN thresholds", cells=CELLS)


def power_deck(vdd, code):
    c0, c1 = code & 1, code >> 1
    body = f"""
Vddb vddb 0 {vdd}
Vddc vddc 0 {vdd}
{levels(vdd, icp0=c0, icp1=c1, en=1, vfo=0, up=0, upb=1, dn=0, dnb=1)}
Xb vddb 0 iref ivco vbn vmid bias
Xc up upb dn dnb vcp iref icp0 icp1 en vfo vmid vw vddc 0 cp
Rv ivco 0 6k
Vs vcp 0 {vdd / 2}
.control
op
let pbias = -i(vddb)*{vdd}
let pcp = -i(vddc)*{vdd}
print pbias pcp
.endc
"""
    return sr.deck(body, title=f"power code {code}", cells=CELLS)


def tran_deck(vdd, folder, en=1):
    """en = 1: lock-like drive, UP and DN high together for 1 ns of each 8 ns.
    en = 0: UP 3 ns and DN 0.5 ns each 8 ns, which must not reach VCP."""
    wu, wd = ("1n", "1n") if en else ("3n", "0.5n")
    body = f"""
Vdd vdd 0 {vdd}
{levels(vdd, icp0=1, icp1=0, en=en, vfo=0)}
Vup up 0 pulse(0 {vdd} 2n 20p 20p {wu} 8n)
Vupb upb 0 pulse({vdd} 0 2n 20p 20p {wu} 8n)
Vdn dn 0 pulse(0 {vdd} 2n 20p 20p {wd} 8n)
Vdnb dnb 0 pulse({vdd} 0 2n 20p 20p {wd} 8n)
Xb vdd 0 iref ivco vbn vmid bias
Xc up upb dn dnb vcp iref icp0 icp1 en vfo vmid vw vdd 0 cp
Xl vcp vt 0 lf
Rv ivco 0 6k
.ic v(vcp)={vdd / 2} v(xl.nz)={vdd / 2} v(vt)={vdd / 2}
.tran 10p 1.5u
.control
option method=trap
run
meas tran vcp_a avg v(vcp) from=0.49u to=0.51u
meas tran vcp_b avg v(vcp) from=1.49u to=1.5u
meas tran vbp_pp pp v(xc.vbp) from=1.3u to=1.5u
let dd = v(xc.dmp)-v(vcp)
meas tran dmp_pp pp dd from=1.3u to=1.5u
.endc
"""
    return sr.deck(body, title="pump lock-like transient", cells=CELLS)


BIAS_LOADS = """
Xc 0 vdd 0 vdd vcp irefc vdd 0 0 0 vmid vw vdd 0 cp
Vs vcp 0 {vmid}
Vmc iref irefc 0
Vmv ivco ivcod 0
XDv ivcod ivcod 0 0 sg13_lv_nmos w=8u l=1u ng=1 as=2.72p ad=2.72p ps=16.68u pd=16.68u
Vt3 t3 0 0.3
XT3 t3 vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
Vt5 t5 0 0.5
XT5 t5 vbn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u
"""


def bias_deck(vdd):
    body = f"""
Vdd vdd 0 {vdd}
Xb vdd 0 iref ivco vbn vmid bias
{BIAS_LOADS.format(vmid=vdd / 2)}
Vrl rla 0 1
XRLm rla 0 0 {resistor_line("bias", "XRL")}
.control
op
let iref_cp = i(vmc)
let iref_vco = i(vmv)
let vbn_cml = v(vbn)
let itail_03 = -i(vt3)
let itail_05 = -i(vt5)
let vmid_v = v(vmid)
let v_iref_pin = v(iref)
let v_ivco_pin = v(ivco)
let r_load = -1/i(vrl)
let drop_replica = v(vdd)-v(xb.rl)
let v_drep = v(xb.drep)
let pbias_loads = -i(vdd)*{vdd}
print iref_cp iref_vco vbn_cml itail_03 itail_05 vmid_v v_iref_pin v_ivco_pin r_load drop_replica v_drep
.endc
"""
    return sr.deck(body, title="bias outputs", cells=CELLS)


def step_deck(vdd, folder):
    """VBN_CML's loop answering a 2 uA current step into VBN_CML, on and off."""
    body = f"""
Vdd vdd 0 {vdd}
Xb vdd 0 iref ivco vbn vmid bias
{BIAS_LOADS.format(vmid=vdd / 2)}
Istep 0 vbn pulse(0 2u 1u 1n 1n 2u 10u)
.tran 1n 5u
.control
option method=trap
run
meas tran vbn_before avg v(vbn) from=0.8u to=1u
meas tran vbn_on avg v(vbn) from=2.8u to=3u
meas tran vbn_after avg v(vbn) from=4.8u to=5u
let vbn_v = v(vbn)
set wr_singlescale
set wr_vecnames
wrdata {folder}/step.dat vbn_v
.endc
"""
    return sr.deck(body, title="VBN_CML loop step", cells=CELLS)


def step_figures(w, t_on=1e-6, t_off=3e-6, t_end=5e-6):
    """A step response of VBN_CML (read_wrdata dict: 'time', 'vbn_v'), current stepped in at t_on and out at
    t_off. For each edge: the final move (mean of the last 0.2 us before the next edge less that before the edge),
    the overshoot beyond it in per cent of the move, and the 2 % settling time. Returns a list of two dicts."""
    t, v = w["time"], w["vbn_v"]
    if len(t) < 50 or t[0] > t_on - 0.2e-6 or t[-1] < t_end - 1e-9:
        raise sr.SimError(f"step run does not cover 0 .. {t_end} s")
    if not np.all(np.isfinite(v)):
        raise sr.SimError("VBN_CML is not finite")

    def level(t1):
        sel = (t >= t1 - 0.2e-6) & (t <= t1)
        return float(np.mean(v[sel]))

    out = []
    for t0, t1 in ((t_on, t_off), (t_off, t_end)):
        v0, v1 = level(t0), level(t1)
        move = v1 - v0
        if abs(move) < 1e-6:
            raise sr.SimError("VBN_CML did not move with the step")
        sel = (t > t0) & (t <= t1)
        excess = (v[sel] - v1) / move
        over = max(0.0, float(np.max(excess)) * 100)
        outside = np.nonzero(np.abs((v[sel] - v1) / move) > 0.02)[0]
        settle = float(t[sel][outside[-1]] - t0) if len(outside) else 0.0
        out.append(dict(move=move, overshoot_pct=over, settle_s=settle))
    return out


def ramp_deck(vdd, tr):
    """Start-up from a supply ramp of rise time tr, with no solver aid: the operating point at t = 0 has vdd at 0."""
    # The step is held to 0.1 us: without it the 50 us ramp at ss_cold stopped on a too small time step at 35 us.
    t_end = tr + 20e-6
    body = f"""
Vdd vdd 0 pwl(0 0 {tr:.3e} {vdd})
Xb vdd 0 iref ivco vbn vmid bias
{BIAS_LOADS.format(vmid=vdd / 2)}
.tran {tr / 200:.3e} {t_end:.3e} 0 {min(tr / 200, 1e-7):.3e}
.control
option method=trap
run
meas tran iref_end find i(vmc) at={t_end - 1e-7:.4e}
meas tran ivco_end find i(vmv) at={t_end - 1e-7:.4e}
meas tran vbn_end find v(vbn) at={t_end - 1e-7:.4e}
meas tran itail_end find i(vt3) at={t_end - 1e-7:.4e}
let ivco_90 = 0.9*ivco_end
let tail_90 = 0.9*itail_end
meas tran t_ivco_90 when i(vmv)=$&ivco_90 rise=1
meas tran t_tail_90 when i(vt3)=$&tail_90 fall=1
.endc
"""
    return sr.deck(body, title=f"bias start-up, ramp {tr}", cells=CELLS)


def sweep_figures(w, vdd):
    """Icp sweep of one code (read_wrdata dict: 'time' = VCP, 'iup', 'idn'): mismatch 200 (Iup - Idn) /
    (Iup + Idn) in % at each point, its largest magnitude and where, and Icp = (Iup + Idn) / 2 at the point
    nearest vdd/2. The sweep must cover the window WINDOW_EDGE .. vdd - WINDOW_EDGE."""
    v, iu, idn = w["time"], w["iup"], w["idn"]
    if len(v) < 10 or v[0] > WINDOW_EDGE + 1e-4 or v[-1] < vdd - WINDOW_EDGE - 1e-4:
        raise sr.SimError(f"sweep does not cover the window ({v[0]}..{v[-1]})")
    if not (np.all(np.isfinite(iu)) and np.all(np.isfinite(idn))):
        raise sr.SimError("a pump current is not finite")
    mm = 200 * (iu - idn) / (iu + idn)
    k = int(np.argmin(np.abs(v - vdd / 2)))
    j = int(np.argmax(np.abs(mm)))
    return dict(mm=mm, worst=float(np.max(np.abs(mm))), v_worst=float(v[j]), icp_mid=float((iu[k] + idn[k]) / 2))


def thevenin(w, dv=0.010):
    """VFORCE's Thevenin at VCP from a load sweep (read_wrdata dict: 'time' = load current il drawn out of VCP,
    'vout' = VCP): output resistance = -slope of VCP against il over |il| <= 20 uA (straight-line fit), and
    the source and sink currents at which VCP has moved dv from its no-load value (the sweep's limit when it
    never moves that far). Returns (rout_ohm, i_source, i_sink), currents positive."""
    il, vo = w["time"], w["vout"]
    if not np.all(np.isfinite(vo)):
        raise sr.SimError("VCP is not finite")
    k0 = int(np.argmin(np.abs(il)))
    v0 = vo[k0]
    sel = np.abs(il) <= 20e-6
    rth = -float(ms.kvco_fit(il[sel], vo[sel], deg=1)[0][0])
    dev = np.abs(vo - v0)
    sink = il[(il > 0) & (dev > dv)]
    src = il[(il < 0) & (dev > dv)]
    # il > 0: the load draws current out of VCP (the amplifier sources); il < 0: the amplifier sinks
    i_src = float(np.min(sink)) if len(sink) else float(np.max(il))
    i_sink = float(-np.max(src)) if len(src) else float(-np.min(il))
    return rth, i_src, i_sink


def vwin_thresholds(w, vdd):
    """VWIN's thresholds from a VCP sweep (read_wrdata dict: 'time' = VCP swept up, 'vwin'): the VCP at which
    VWIN falls through vdd/2 (low threshold) and rises through it (high), linear interpolation
    (measure.crossings). Anything but one fall and one rise is an error."""
    falls = ms.crossings(w["time"], w["vwin"], vdd / 2, "fall")
    rises = ms.crossings(w["time"], w["vwin"], vdd / 2, "rise")
    if len(falls) != 1 or len(rises) != 1:
        raise sr.SimError(f"VWIN crossings not one fall and one rise: falls {list(falls)}, rises {list(rises)}")
    return float(falls[0]), float(rises[0])


RAMPS = (1e-6, 50e-6)  # s, supply rise times of the start-up runs


def bias_jobs(vdd, base):
    """The bias block's own runs: outputs, power, VBN_CML's loop step and start-up from supply ramps."""
    jobs = {"bias": (bias_deck(vdd), base / "bias", "bias",
                     ["iref_cp", "iref_vco", "vbn_cml", "itail_03", "itail_05", "vmid_v", "r_load",
                      "drop_replica", "v_drep"]),
            "step": (step_deck(vdd, base / "step"), base / "step", "step", ["vbn_before", "vbn_on", "vbn_after"])}
    for code in (1, 3):
        jobs[f"power{code}"] = (power_deck(vdd, code), base / f"power{code}", "power", ["pbias", "pcp"])
    for j, tr in enumerate(RAMPS):
        jobs[f"ramp{j}"] = (ramp_deck(vdd, tr), base / f"ramp{j}", "ramp",
                            ["iref_end", "ivco_end", "vbn_end", "itail_end", "t_ivco_90", "t_tail_90"])
    return jobs


def bias_report(res, base):
    b = res["bias"]
    print("\n## Bias outputs (op; IREF_CP into the cp, IREF_VCO into an NMOS 8/1 um diode stand-in)")
    print(f"IREF_CP = {b['iref_cp'] * 1e6:.2f} uA (pin at {b['v_iref_pin']:.3f} V); "
          f"IREF_VCO = {b['iref_vco'] * 1e6:.2f} uA (pin at {b['v_ivco_pin']:.3f} V)")
    print(f"VBN_CML = {b['vbn_cml']:.4f} V: unit tail 2/0.5 um carries {b['itail_03'] * 1e6:.1f} uA at Vds 0.3 V, "
          f"{b['itail_05'] * 1e6:.1f} uA at Vds 0.5 V; VMID = {b['vmid_v']:.4f} V")
    print(f"replica: load {b['r_load']:.1f} ohm, drop {b['drop_replica'] * 1e3:.1f} mV, tail drain at "
          f"{b['v_drep']:.3f} V; unit tail at Vds 0.3 V x load = {b['itail_03'] * b['r_load'] * 1e3:.1f} mV")
    print(f"iref_cp_ua = {b['iref_cp'] * 1e6:.2f}")
    print(f"iref_vco_ua = {b['iref_vco'] * 1e6:.2f}")
    print(f"itail_unit_ua = {b['itail_03'] * 1e6:.2f}")
    print(f"vbn_cml_v = {b['vbn_cml']:.4f}")
    print(f"p_bias_mw = {res['power1']['pbias'] * 1e3:.4f}")

    s = res["step"]
    w = sr.read_wrdata(base / "step" / "step.dat", ["vbn_v"])
    edges = step_figures(w)
    print("\n## VBN_CML loop, 2 uA stepped into VBN_CML at 1 us and out at 3 us")
    print(f"VBN_CML {s['vbn_before']:.4f} V before, {s['vbn_on']:.4f} V with the step, {s['vbn_after']:.4f} V after")
    for name, e in zip(("on", "off"), edges):
        print(f"step {name}: move {e['move'] * 1e3:+.3f} mV, overshoot {e['overshoot_pct']:.1f} %, "
              f"2 % settling {e['settle_s'] * 1e9:.0f} ns")

    print("\n## Start-up from a supply ramp (no solver aid), figures 20 us after the ramp's end")
    started = True
    for j, tr in enumerate(RAMPS):
        r = res[f"ramp{j}"]
        ok = (abs(r["iref_end"] / b["iref_cp"] - 1) < 0.02 and abs(r["ivco_end"] / b["iref_vco"] - 1) < 0.02
              and abs(-r["itail_end"] / b["itail_03"] - 1) < 0.02)
        started = started and ok
        print(f"ramp {tr * 1e6:g} us: IREF_CP {r['iref_end'] * 1e6:.2f} uA, IREF_VCO {r['ivco_end'] * 1e6:.2f} uA, "
              f"VBN_CML {r['vbn_end']:.4f} V, unit tail {-r['itail_end'] * 1e6:.1f} uA; IREF_VCO at 90 % at "
              f"{r['t_ivco_90'] * 1e6:.3f} us, unit tail at {r['t_tail_90'] * 1e6:.3f} us: "
              f"{'started' if ok else 'NOT STARTED'}")
    print(f"bias_started = {1 if started else 0}")
    return started


def main():
    parser = argparse.ArgumentParser(description="charge pump bench")
    parser.add_argument("--bias-only", action="store_true",
                        help="the bias block's runs alone: outputs, power, VBN_CML's loop step, supply ramps")
    args = parser.parse_args()
    cor = sr.corner()
    vdd = cor["vdd"]
    base = sr.run_dir("pump")
    jobs = bias_jobs(vdd, base)
    if not args.bias_only:
        for code in range(4):
            f = base / f"sweep{code}"
            jobs[f"sweep{code}"] = (sweep_deck(code, vdd, f), f, "sweep", ["swept"])
        jobs["r1"] = (r1_deck(vdd), base / "r1", "r1", ["r1", "c_filter"])
        jobs["force"] = (force_deck(vdd, base / "force"), base / "force", "force", ["pbias", "pcp_force", "voff"])
        jobs["vwin"] = (vwin_deck(vdd, base / "vwin"), base / "vwin", "vwin", [])
        for name, en in (("tran", 1), ("tran_en0", 0)):
            jobs[name] = (tran_deck(vdd, base / name, en=en), base / name, "tran",
                          ["vcp_a", "vcp_b", "vbp_pp", "dmp_pp"])
    res = dict(zip(jobs, sr.run_many(list(jobs.values()))))

    print(f"# pump bench, corner {cor['point']} (vdd {vdd} V, {cor['temp']} C)")
    if args.bias_only:
        print("\n## Power (mW); the bias's IREF_VCO output into a 6 kohm stand-in for the vco diode")
        for code in (1, 3):
            print(f"code {code}, EN = 1, VCP = vdd/2: bias {res[f'power{code}']['pbias'] * 1e3:.3f}, "
                  f"cp {res[f'power{code}']['pcp'] * 1e3:.3f}")
        if not bias_report(res, base):
            raise sr.SimError("the bias block did not start from a supply ramp")
        return

    r1 = res["r1"]["r1"]
    worst = 0.0
    icp_mid = {}
    print("\n## Icp versus VCP (uA), up / down, mismatch (up-down)/mean in %")
    for code in range(4):
        w = sr.read_wrdata(base / f"sweep{code}" / "sweep.dat", ["iup", "idn"])
        v, iu, idn = w["time"], w["iup"], w["idn"]
        try:
            sw = sweep_figures(w, vdd)
        except sr.SimError as e:
            raise sr.SimError(f"code {code}: {e}")
        mm = sw["mm"]
        worst = max(worst, sw["worst"])
        icp_mid[code] = sw["icp_mid"]
        print(f"\ncode {code} (nominal {75 * (code + 1)} uA): largest |mismatch| {sw['worst']:.2f} %"
              f" at VCP = {sw['v_worst']:.3f} V")
        print("| VCP (V) | Iup (uA) | Idn (uA) | mismatch (%) |")
        print("|---|---|---|---|")
        for j in range(0, len(v), 4):
            print(f"| {v[j]:.3f} | {iu[j] * 1e6:.1f} | {idn[j] * 1e6:.1f} | {mm[j]:+.2f} |")
        if (len(v) - 1) % 4:
            j = len(v) - 1
            print(f"| {v[j]:.3f} | {iu[j] * 1e6:.1f} | {idn[j] * 1e6:.1f} | {mm[j]:+.2f} |")
        print(f"span of (Iup+Idn)/2 over the window: {np.min((iu + idn) / 2) * 1e6:.1f} .. "
              f"{np.max((iu + idn) / 2) * 1e6:.1f} uA")
    print(f"\nmismatch_max_pct = {worst:.3f}")
    print(f"\n## Icp*R1 at VCP = vdd/2\nR1 (lf's XR1 at this corner) = {r1:.1f} ohm")
    for code in range(4):
        print(f"code {code}: Icp = {icp_mid[code] * 1e6:.2f} uA, Icp*R1 = {icp_mid[code] * r1:.4f} V")
    print(f"icp1_ua = {icp_mid[1] * 1e6:.2f}")
    print(f"icp1_r1_v = {icp_mid[1] * r1:.4f}")

    fr = res["force"]
    w = sr.read_wrdata(base / "force" / "force.dat", ["vout", "vm"])
    rth, i_src, i_sink = thevenin(w)
    print("\n## VFORCE = 1 (EN = 0), Thevenin at VCP")
    print(f"VCP - VMID at no load = {fr['voff'] * 1e3:.2f} mV")
    print(f"vforce_rout_ohm = {rth:.2f}")
    print(f"current for 10 mV: sink {i_sink * 1e6:.0f} uA, source {i_src * 1e6:.0f} uA "
          f"(sweep limit 300 uA)")
    print(f"vforce_i_min_ua = {min(i_sink, i_src) * 1e6:.0f}")

    w = sr.read_wrdata(base / "vwin" / "vwin.dat", ["vwin"])
    v_low, v_high = vwin_thresholds(w, vdd)
    print("\n## VWIN thresholds (VCP swept up)")
    print(f"vwin_low_v = {v_low:.4f}   (target 0.25)")
    print(f"vwin_high_v = {v_high:.4f}   (target vdd-0.25 = {vdd - 0.25:.3f})")

    print("\n## Power (mW); the bias's IREF_VCO output into a 6 kohm stand-in for the vco diode")
    for code in (1, 3):
        print(f"code {code}, EN = 1, VCP = vdd/2: bias {res[f'power{code}']['pbias'] * 1e3:.3f}, "
              f"cp {res[f'power{code}']['pcp'] * 1e3:.3f}")
    print(f"VFORCE = 1, code 1: bias {fr['pbias'] * 1e3:.3f}, cp {fr['pcp_force'] * 1e3:.3f}")
    print(f"p_cp_mw = {res['power1']['pcp'] * 1e3:.4f}")

    started = bias_report(res, base)

    t = res["tran"]
    c_tot = res["r1"]["c_filter"]
    drift = (t["vcp_b"] - t["vcp_a"]) / 1e-6
    print("\n## Lock-like transient (UP = DN = 1 ns each 8 ns, code 1)")
    print(f"filter_cap_pf = {c_tot * 1e12:.2f}   (seen from VCP at {C_FREQ:g} Hz, this corner)")
    print(f"VCP drift {drift * 1e-3:.3f} mV/us -> net current about {drift * c_tot * 1e9:.2f} nA")
    print(f"lock_net_current_na = {drift * c_tot * 1e9:.3f}")
    print(f"vbp peak-to-peak over 1.3-1.5 us = {t['vbp_pp'] * 1e3:.2f} mV; dmp - VCP peak-to-peak "
          f"= {t['dmp_pp'] * 1e3:.2f} mV")
    t0 = res["tran_en0"]
    d0 = (t0["vcp_b"] - t0["vcp_a"]) / 1e-6
    print("\n## EN = 0, VFORCE = 0, UP 3 ns / DN 0.5 ns each 8 ns (code 1)")
    print(f"VCP drift {d0 * 1e-3:.4f} mV/us -> {d0 * c_tot * 1e9:.2f} nA into VCP (a 3 ns UP would give "
          f"{0.375 * 150:.0f} uA average if it reached VCP)")
    print(f"en0_leak_na = {d0 * c_tot * 1e9:.3f}")
    if not started:
        raise sr.SimError("the bias block did not start from a supply ramp")


if __name__ == "__main__":
    try:
        main()
    except sr.SimError as e:
        print(f"pump bench FAILED: {e}", file=sys.stderr)
        sys.exit(1)
