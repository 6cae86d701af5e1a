#!/usr/bin/env python3
# ======================================================================================================================
# loop_plan.py  Loop filter sizing from measured landing gains
# ======================================================================================================================
import argparse
import json
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import loop as lp  # noqa: E402

BW_LIMITS  = (1.0e6, 2.0e6)
FC_CENTRE  = np.sqrt(BW_LIMITS[0] * BW_LIMITS[1])
C1_C2_MIN  = 30

# Ratios of the plan: zero at fc/5, C1/C2 = 45, third pole (C3 with the VCO's load) at 15 fc, C3 of 0.6 pF.
ZERO       = 5.0
C_RATIO    = 45.0
POLE       = 15.0
C3         = 0.6e-12


def load(paths):
    """Block figures of each corner, with tt among them (the element values scale from it)."""
    out = {}
    for p in paths:
        b = json.loads(Path(p).read_text())
        lp.check(b)
        out[b["corner"]] = b
    if "tt" not in out:
        raise lp.ModelError("the sizing needs the tt block figures")
    return out


def cases(corners):
    """Every operating case: one row of the loop model a corner, mode, N and landing end, with the corner's own
    factors on R and C (measured element over its tt value)."""
    tt = corners["tt"]["filter"]
    out = []
    for name, b in corners.items():
        f = b["filter"]
        scale = {k: f[k] / tt[k] for k in ("r1_ohm", "c1_f", "c2_f", "r3_ohm", "c3_f")}
        for r in lp.loop_points(b):
            out.append(dict(corner=name, mode=r["mode"], n=r["n"], end=r["end"], icp=r["icp"], kvco=r["kvco"],
                            c_vco=r["c_vco"], load=r["load"], delay=r["delay"], scale=scale, fc_now=r["fc"],
                            pm_now=r["pm"]))
    return out


def evaluate(rc, rows):
    """fc and PM of every case with the tt element values rc scaled to its corner."""
    out = []
    for r in rows:
        s = r["scale"]
        rc_c = (rc[0] * s["r1_ohm"], rc[1] * s["c1_f"], rc[2] * s["c2_f"], rc[3] * s["r3_ohm"], rc[4] * s["c3_f"])
        fc, pm = lp.crossover(r["icp"], r["kvco"], r["n"], rc_c, r["delay"], r["load"])
        out.append(dict(r, fc=fc, pm=pm))
    return out


def elements(r1, zero, c_ratio, pole, c3, c_vco):
    """tt element values for R1 with the zero at FC_CENTRE/zero, C1/C2 = c_ratio, and the third pole (C3 with
    the VCO's load) at pole x FC_CENTRE."""
    c1 = zero / (2 * np.pi * FC_CENTRE * r1)
    c2 = c1 / c_ratio
    r3 = 1 / (2 * np.pi * pole * FC_CENTRE * (c3 + c_vco))
    return (r1, c1, c2, r3, c3)


def centred(zero, c_ratio, pole, c3, c_vco, rows, r1=5e3):
    """R1 that centres the cases' fc on the window (geometric mean of the lowest and highest at FC_CENTRE).
    fc goes nearly as R1 at fixed ratios, so a few rescalings settle it."""
    for _ in range(6):
        rc = elements(r1, zero, c_ratio, pole, c3, c_vco)
        if rc[2] <= 0:
            raise lp.ModelError("C2 comes out negative")
        fc = [e["fc"] for e in evaluate(rc, rows)]
        err = FC_CENTRE / np.sqrt(min(fc) * max(fc))
        r1 *= err
        if abs(err - 1) < 1e-4:
            return elements(r1, zero, c_ratio, pole, c3, c_vco)
    raise lp.ModelError("R1 did not settle")


def bw_margin(ev):
    """Log distance of the cases' fc to the window's nearer edge, over log 2 (0 at an edge, 0.5 at the centre)."""
    fc = np.array([e["fc"] for e in ev])
    return float(min(np.log(fc.min() / BW_LIMITS[0]), np.log(BW_LIMITS[1] / fc.max())) / np.log(2))


def table(ev):
    out = ["| corner | mode | N | end | Kvco MHz/V | Icp uA | C_vco pF | fc MHz | PM deg |",
           "|---|---|---|---|---|---|---|---|---|"]
    for e in ev:
        out.append(f"| {e['corner']} | {e['mode']} | {e['n']} | {e['end']} | {e['kvco'] / 1e6:.0f} | "
                   f"{e['icp'] * 1e6:.1f} | {e['c_vco'] * 1e12:.2f} | {e['fc'] / 1e6:.3f} | {e['pm']:.1f} |")
    return "\n".join(out)


def summary(ev):
    fc = [e["fc"] for e in ev]
    pm = [e["pm"] for e in ev]
    return f"fc {min(fc) / 1e6:.3f} .. {max(fc) / 1e6:.3f} MHz, PM >= {min(pm):.1f} deg"


def main():
    ap = argparse.ArgumentParser(description="size the loop filter from block figures of the three corners")
    ap.add_argument("blocks", nargs="+", help="block figures (JSON) of tt and the other corners")
    ap.add_argument("--zero", type=float, default=ZERO, help="fc over the zero frequency")
    ap.add_argument("--c-ratio", type=float, default=C_RATIO, help="C1/C2")
    ap.add_argument("--pole", type=float, default=POLE, help="third pole over fc")
    ap.add_argument("--c3", type=float, default=C3, help="C3 of the filter itself at tt (F)")
    ap.add_argument("--check", nargs=5, type=float, metavar=("R1", "C1", "C2", "R3", "C3"),
                    help="evaluate these tt element values instead of sizing")
    a = ap.parse_args()
    corners = load(a.blocks)
    rows = cases(corners)
    c_vco = float(np.mean([r["c_vco"] for r in rows if r["corner"] == "tt"]))
    now = [dict(r, fc=r["fc_now"], pm=r["pm_now"]) for r in rows]
    print("Cases with the filter of the block figures:")
    print(table(now))
    print(summary(now) + f", fc margin {bw_margin(now):.3f} of an octave")
    if a.check:
        rc = tuple(a.check)
    else:
        rc = centred(a.zero, a.c_ratio, a.pole, a.c3, c_vco, rows)
        print(f"\nSized for zero at fc/{a.zero:g}, C1/C2 = {a.c_ratio:g}, third pole at {a.pole:g} fc with the "
              f"VCO's mean load at tt ({c_vco * 1e12:.2f} pF), C3 = {a.c3 * 1e12:.2f} pF, fc centred on "
              f"{FC_CENTRE / 1e6:.3f} MHz")
    if rc[1] / rc[2] < C1_C2_MIN:
        raise lp.ModelError(f"C1/C2 = {rc[1] / rc[2]:.1f} is below {C1_C2_MIN}")
    ev = evaluate(rc, rows)
    r1, c1, c2, r3, c3 = rc
    print(f"\nR1 = {r1:.1f} ohm, C1 = {c1 * 1e12:.2f} pF, C2 = {c2 * 1e12:.3f} pF, R3 = {r3:.1f} ohm, "
          f"C3 = {c3 * 1e12:.3f} pF (tt); C1/C2 = {c1 / c2:.1f}, fz = {1 / (2 * np.pi * r1 * c1) / 1e3:.1f} kHz")
    print(table(ev))
    print(summary(ev) + f", fc margin {bw_margin(ev):.3f} of an octave")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except lp.ModelError as e:
        print(f"loop plan failed: {e}", file=sys.stderr)
        sys.exit(1)
