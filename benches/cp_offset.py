# ======================================================================================================================
# cp_offset.py  static phase offset of pfd and cp
# ======================================================================================================================
"""Static phase offset of pfd + cp: the FB - REF delay at which the pump's net charge per reference cycle is zero.

Run from the project root:  CORNER=tt|ss|ff BENCH_WORKERS=2 python3 benches/cp_offset.py
Transistor bias, pfd and cp (code 1, EN = 1, VFORCE = 0); REF and FB are 125 MHz edges (30 ps ideal ramps
through the loop bench's two-inverter shaper), FB delayed by d from REF; VCP is held by a bench source at
0.35 V, VMID (vdd/2) and 0.85 V: by default (CPOFF_HOLD=filter) the source stands in for C1 of the real filter,
so VCP sees R1, C2 and R3-C3 as in lock and the source holds its mean; CPOFF_HOLD=direct puts the source on VCP
itself. In periodic steady state the capacitors carry no mean current, so the average current into that source over cycles 8..20 (after the replica and
dump amplifiers have settled) is measured at d = -30, 0, +30 ps; a straight line through the three gives the
pump's net current at d = 0 (as a charge per cycle) and the offset d0 at which it is zero (the loop settles
with FB at d0 from REF: d0 < 0 means FB early).
Prints per VCP point the charge per cycle at d = 0 (fC), the slope times T (the effective Icp, uA), the fit's
largest residual, and `offset_<point>_ps = d0`; then `offset_max_abs_ps`.
Env CPOFF_POINTS=mid (or 0v35, 0v85, comma-separated) limits the VCP points and CPOFF_FAST=1 to d = -20, +20 ps (design iterations only);
CPOFF_WAVES=1 writes waveforms. CPOFF_VCP=0.51 adds a VCP point (volts, comma-separated) and CPOFF_CYCLES=40,60
averages other reference cycles (both for tracing, the bench's record uses neither).
Any failed simulation or missing measure raises SimError: the script exits non-zero.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr  # noqa: E402
from decks import PUMP_CELLS as CELLS, TREF, lf_held, offset_deck  # noqa: E402,F401

DELAYS = (-30e-12, 0.0, 30e-12)


def offset_fit(delays, currents):
    """Straight line through the mean current into VCP (A) against FB's delay from REF (s).
    Returns the charge per reference cycle at zero delay (C, + charges VCP up), the slope times TREF (the
    effective Icp, A), the delay at which the charge is zero (s, < 0: FB early in lock) and the largest residual
    (A). A slope that is not positive (FB later must charge VCP up) or a value that is not finite fails."""
    d = np.asarray(delays, dtype=float)
    i = np.asarray(currents, dtype=float)
    if d.shape != i.shape or len(d) < 2 or len(set(d)) < 2:
        raise sr.SimError(f"offset fit needs two or more distinct delays, got {list(d)}")
    if not (np.all(np.isfinite(d)) and np.all(np.isfinite(i))):
        raise sr.SimError("offset fit: a delay or current is not finite")
    k, c = np.polyfit(d, i, 1)
    if k <= 0:
        raise sr.SimError(f"net current does not rise with FB delay (slope {k:.4g} A/s)")
    residual = float(np.max(np.abs(np.polyval([k, c], d) - i)))
    return float(c * TREF), float(k * TREF), float(-c / k), residual


def pump_block(charge_vcp, code=1, folder=None):
    """Pump figures for the phase-domain model at the present corner (signoff's or $CORNER).

    charge_vcp: three VCP voltages (V) at which the net charge per reference cycle is measured in lock at zero
    phase error (pfd driving cp, REF and FB edges aligned, VCP held behind the filter as in the bench).
    code: pump current code ICP1:ICP0.
    folder: run folder (default sr.run_dir("pump_block")).
    Returns, in SI units, {"icp_code", "vcp_v", "up_a", "dn_a", "charge_v", "charge_c"}: Icp up and down through
    the bias block at each VCP of the window sweep of benches/pump.py (0.25 V to vdd - 0.25 V), and charge_c at
    charge_vcp (+ charges VCP up). Runs 1 + len(charge_vcp) decks through spicerun.run_many. A failed run,
    a missing measure or a charge_vcp outside the window raises SimError."""
    import pump

    vdd = sr.corner()["vdd"]
    points = [float(v) for v in charge_vcp]
    if len(points) != 3 or not all(pump.WINDOW_EDGE <= v <= vdd - pump.WINDOW_EDGE for v in points):
        raise sr.SimError(f"charge_vcp must be three voltages inside the window, got {charge_vcp}")
    base = Path(folder) if folder else sr.run_dir("pump_block")

    jobs = [(pump.sweep_deck(code, vdd, base / "sweep"), base / "sweep", "sweep", ["swept"])]
    for k, v in enumerate(points):
        f = base / f"charge{k}"
        jobs.append((sr.deck(offset_deck(v, 0.0, vdd, False, "filter", code), "cp charge per cycle", CELLS),
                     f, "off", ["iavg"]))
    res = sr.run_many(jobs)

    w = sr.read_wrdata(base / "sweep" / "sweep.dat", ["iup", "idn"])
    pump.sweep_figures(w, vdd)
    return {"icp_code": code, "vcp_v": [float(x) for x in w["time"]], "up_a": [float(x) for x in w["iup"]],
            "dn_a": [float(x) for x in w["idn"]], "charge_v": points,
            "charge_c": [charge_per_cycle(r["iavg"]) for r in res[1:]]}


def charge_per_cycle(iavg):
    """Mean current into VCP over whole reference cycles (A) as a charge per cycle (C)."""
    if not np.isfinite(iavg):
        raise sr.SimError(f"mean current {iavg} is not finite")
    return float(iavg * TREF)


def main():
    cor = sr.corner()
    vdd = cor["vdd"]
    pts = {"0v35": 0.35, "mid": vdd / 2, "0v85": 0.85}
    if os.environ.get("CPOFF_POINTS"):
        pts = {k: v for k, v in pts.items() if k in os.environ["CPOFF_POINTS"].split(",")}
    for text in filter(None, os.environ.get("CPOFF_VCP", "").split(",")):
        pts[f"{float(text):.3f}".replace(".", "v")] = float(text)
    cycles = tuple(int(x) for x in os.environ.get("CPOFF_CYCLES", "8,20").split(","))
    if len(cycles) != 2 or not 0 < cycles[0] < cycles[1]:
        raise sr.SimError(f"CPOFF_CYCLES must be two cycle numbers, first below last, not {cycles}")
    waves = os.environ.get("CPOFF_WAVES") == "1"
    hold = os.environ.get("CPOFF_HOLD", "filter")
    if hold not in ("filter", "direct"):
        raise sr.SimError(f"CPOFF_HOLD must be filter or direct, not {hold!r}")
    delays = (-20e-12, 20e-12) if os.environ.get("CPOFF_FAST") == "1" else DELAYS
    base = sr.run_dir(f"cp_offset_{hold}")
    jobs, keys = [], []
    for name, v in pts.items():
        for d in delays:
            f = base / f"{name}_{round(d * 1e12):+d}ps"
            # solver aid: at ss_cold the 0.35 V point has no operating point without it (note cross-08)
            jobs.append((sr.deck(offset_deck(v, d, vdd, waves, hold, cycles=cycles), "cp static offset", CELLS,
                                 op_aid=True), f,
                         "off", ["iavg"]))
            keys.append((name, d))
    res = sr.run_many(jobs)
    print(f"# cp static offset, corner {cor['name']} (vdd {vdd} V, {cor['temp']} C), code 1, pfd driving cp, "
          f"VCP held {'behind the filter (C1 replaced by the source)' if hold == 'filter' else 'directly'}, "
          f"cycles {cycles[0]} to {cycles[1]} averaged")
    print("| VCP (V) | I at each d (nA) | charge per cycle at d=0 (fC) | slope x T = Icp (uA) | offset (ps) |")
    print("|---|---|---|---|---|")
    worst = 0.0
    out = []
    for name, v in pts.items():
        d = [dd for (n, dd) in keys if n == name]
        i = [r["iavg"] for (n, dd), r in zip(keys, res) if n == name]
        charge, icp, d0, resid = offset_fit(d, i)
        worst = max(worst, abs(d0))
        print(f"| {v:.3f} | {' / '.join(f'{x * 1e9:.1f}' for x in i)} | {charge * 1e15:+.3f} | "
              f"{icp * 1e6:.1f} | {d0 * 1e12:+.2f} |")
        out.append(f"offset_{name}_ps = {d0 * 1e12:.3f}   (fit residual {resid * 1e9:.2f} nA)")
    print()
    print("\n".join(out))
    print(f"offset_max_abs_ps = {worst * 1e12:.3f}")


if __name__ == "__main__":
    try:
        main()
    except sr.SimError as e:
        print(f"cp_offset bench FAILED: {e}", file=sys.stderr)
        sys.exit(1)
