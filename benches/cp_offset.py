"""Static phase offset of pfd + cp: the FB - REF delay at which the pump's net charge per reference cycle is zero.

Run from the project root:  CORNER=tt|ss|ff BENCH_WORKERS=2 python3 benches/cp_offset.py
Transistor bias, pfd and cp (code 1, EN = 1, VFORCE = 0); REF and FB are 125 MHz edges (30 ps ideal ramps
through the loop bench's two-inverter shaper), FB delayed by d from REF; VCP is held by a bench source at
0.35 V, VMID (vdd/2) and 0.85 V. The average current into that source over cycles 8..20 (after the replica and
dump amplifiers have settled) is measured at d = -30, 0, +30 ps; a straight line through the three gives the
pump's net current at d = 0 (as a charge per cycle) and the offset d0 at which it is zero (the loop settles
with FB at d0 from REF: d0 < 0 means FB early).
Prints per VCP point the charge per cycle at d = 0 (fC), the slope times T (the effective Icp, uA), the fit's
largest residual, and `offset_<point>_ps = d0`; then `offset_max_abs_ps`.
Env CPOFF_POINTS=mid limits the run to VMID and CPOFF_FAST=1 to d = -20, +20 ps (design iterations only);
CPOFF_WAVES=1 writes waveforms.
Any failed simulation or missing measure raises SimError: the script exits non-zero.
"""
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr  # noqa: E402
from loop import SHAPER  # noqa: E402

CELLS = ["bias", "pfd", "cp"]
TREF = 8e-9
DELAYS = (-30e-12, 0.0, 30e-12)
T0 = 2e-9          # first REF edge
N_START, N_END = 8, 20  # cycles averaged


def offset_deck(vcp, d, vdd, waves):
    t_end = T0 + N_END * TREF
    t_a = T0 + N_START * TREF - 1e-9
    t_b = t_end - 1e-9
    wr = ("wrdata waves.dat v(up) v(dn) v(upb) v(dnb) i(vs) v(xc.dmp) v(xc.ps) v(xc.ns) v(xc.a_up) v(xc.ab_up)"
          " v(xc.d_dn) v(xc.db_dn)") if waves else ""
    body = f"""
* static offset bench: bias + pfd + cp, VCP held by Vs, FB delayed {d * 1e12:.1f} ps from REF
Vdd vdd 0 {vdd}
Vicp0 icp0 0 {vdd}
Vicp1 icp1 0 0
Ven en 0 {vdd}
Vvfo vfo 0 0
Xb vdd 0 iref ivco vbn vmid bias
XMd ivco ivco 0 0 sg13_lv_nmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
Vrefi refi 0 pulse(0 {vdd} {T0 - 15e-12:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})
Vfbi fbi 0 pulse(0 {vdd} {T0 + d - 15e-12:.6g} 30p 30p {TREF / 2 - 30e-12:.6g} {TREF:.6g})
Xsr refi ref vdd 0 bench_shaper
Xsf fbi fb vdd 0 bench_shaper
Cwr ref 0 20f
Cwf fb 0 20f
Xp ref fb up upb dn dnb vdd 0 pfd
Xc up upb dn dnb vcp iref icp0 icp1 en vfo vmid vw vdd 0 cp
Vs vcp 0 {vcp:.4f}
.tran 2p {t_end:.6g} 0 5p
.control
option method=trap
run
meas tran iavg avg i(vs) from={t_a:.6g} to={t_b:.6g}
set wr_singlescale
set wr_vecnames
{wr}
.endc
"""
    return SHAPER + body


def main():
    cor = sr.corner()
    vdd = cor["vdd"]
    pts = {"0v35": 0.35, "mid": vdd / 2, "0v85": 0.85}
    if os.environ.get("CPOFF_POINTS") == "mid":
        pts = {"mid": vdd / 2}
    waves = os.environ.get("CPOFF_WAVES") == "1"
    delays = (-20e-12, 20e-12) if os.environ.get("CPOFF_FAST") == "1" else DELAYS
    base = sr.run_dir("cp_offset")
    jobs, keys = [], []
    for name, v in pts.items():
        for d in delays:
            f = base / f"{name}_{round(d * 1e12):+d}ps"
            jobs.append((sr.deck(offset_deck(v, d, vdd, waves), "cp static offset", CELLS), f, "off", ["iavg"]))
            keys.append((name, d))
    res = sr.run_many(jobs)
    print(f"# cp static offset, corner {cor['name']} (vdd {vdd} V, {cor['temp']} C), code 1, pfd driving cp")
    print("| VCP (V) | I at each d (nA) | charge per cycle at d=0 (fC) | slope x T = Icp (uA) | offset (ps) |")
    print("|---|---|---|---|---|")
    worst = 0.0
    out = []
    for name, v in pts.items():
        d = np.array([dd for (n, dd) in keys if n == name])
        i = np.array([r["iavg"] for (n, dd), r in zip(keys, res) if n == name])
        k, c = np.polyfit(d, i, 1)
        resid = float(np.max(np.abs(np.polyval([k, c], d) - i)))
        if k <= 0:
            raise sr.SimError(f"VCP {v}: net current does not rise with FB delay (slope {k})")
        d0 = -c / k
        worst = max(worst, abs(d0))
        print(f"| {v:.3f} | {' / '.join(f'{x * 1e9:.1f}' for x in i)} | {c * TREF * 1e15:+.3f} | "
              f"{k * TREF * 1e6:.1f} | {d0 * 1e12:+.2f} |")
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
