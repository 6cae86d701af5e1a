#!/usr/bin/env python3
"""Loop plan: size the pump current and the third-order loop filter from the measured VCO gain.

The architecture's loop plan (design review R1, R2):

    fc  = Icp * R1 * Kvco / (2 pi N)                      (crossover, with C1 >> C2)
    fz  = 1 / (2 pi R1 C1) = fc / 5.6                      (zero)
    C1 / C2 >= 30                                          (second pole fp2 = 1 / (2 pi R1 C1 C2 / (C1 + C2)))
    fp3 = 1 / (2 pi R3 C3) >= 10 fc                        (third pole)

and the open-loop gain checked numerically, with the PFD's half-period delay exp(-s T / 2):

    G(s) = (Icp / 2 pi) * Z(s) * (2 pi Kvco / s) / N * exp(-s T / 2)
    Z(s) = [ (R1 + 1/(s C1)) || 1/(s C2) || (R3 + 1/(s C3)) ] * 1 / (1 + s R3 C3)

    python3 model/loop_plan.py --kvco 180e6 [--n 31] [--icp 150e-6] [--fc 1.41e6]

prints R1, C1, C2, R3, C3 and the fc and phase margin of G(s) at the given Kvco and at +-20 % of it.
"""
import argparse

import numpy as np
from scipy.optimize import brentq

FREF = 125e6


def z_filter(s, r1, c1, c2, r3, c3):
    """Impedance seen by the pump, and the transfer from VCP to VTUNE through R3-C3."""
    y = 1 / (r1 + 1 / (s * c1)) + s * c2 + 1 / (r3 + 1 / (s * c3))
    return (1 / y) * (1 / (1 + s * r3 * c3))


def open_loop(f, icp, kvco, n, r1, c1, c2, r3, c3, tref=1 / FREF):
    s = 2j * np.pi * f
    return icp / (2 * np.pi) * z_filter(s, r1, c1, c2, r3, c3) * (2 * np.pi * kvco / s) / n * np.exp(-s * tref / 2)


def crossover(icp, kvco, n, *rc):
    """Unity-gain frequency fc and phase margin PM (degrees) of G(s)."""
    g = lambda f: np.log(abs(open_loop(f, icp, kvco, n, *rc)))
    fc = brentq(g, 1e4, 1e8)
    pm = 180 + np.degrees(np.angle(open_loop(fc, icp, kvco, n, *rc)))
    return fc, pm


def size(kvco, n, icp, fc, zero_ratio=5.6, c_ratio=31, pole_ratio=10, c3=1e-12):
    """R1 from fc, C1 from the zero, C2 from the capacitor ratio, R3 from the third pole."""
    r1 = 2 * np.pi * n * fc / (icp * kvco)
    c1 = zero_ratio / (2 * np.pi * fc * r1)
    c2 = c1 / c_ratio
    r3 = 1 / (2 * np.pi * pole_ratio * fc * c3)
    return r1, c1, c2, r3, c3


def main():
    ap = argparse.ArgumentParser(description="size the loop filter from the measured Kvco")
    ap.add_argument("--kvco", type=float, required=True, help="measured VCO gain at the landing point, Hz/V")
    ap.add_argument("--n", type=int, default=31)
    ap.add_argument("--icp", type=float, default=150e-6)
    ap.add_argument("--fc", type=float, default=1.41e6)
    ap.add_argument("--r1", type=float, help="check these values instead of sizing")
    ap.add_argument("--c1", type=float)
    ap.add_argument("--c2", type=float)
    ap.add_argument("--r3", type=float)
    ap.add_argument("--c3", type=float, default=1e-12)
    a = ap.parse_args()
    if a.r1:
        rc = (a.r1, a.c1, a.c2, a.r3, a.c3)
    else:
        rc = size(a.kvco, a.n, a.icp, a.fc, c3=a.c3)
    r1, c1, c2, r3, c3 = rc
    print(f"R1 = {r1:.4g} ohm, C1 = {c1:.4g} F, C2 = {c2:.4g} F, R3 = {r3:.4g} ohm, C3 = {c3:.4g} F")
    print(f"fz = {1 / (2 * np.pi * r1 * c1):.4g} Hz, fp3 = {1 / (2 * np.pi * r3 * c3):.4g} Hz, C1/C2 = {c1 / c2:.1f}")
    for n in (30, 31):
        for k in (0.8, 1.0, 1.2):
            fc, pm = crossover(a.icp, a.kvco * k, n, *rc)
            print(f"N = {n}, Kvco x {k:.1f}: fc = {fc / 1e6:.3f} MHz, PM = {pm:.1f} deg")


if __name__ == "__main__":
    main()
