#!/usr/bin/env python3
# ======================================================================================================================
# make_model_cases.py  Synthetic block figures for the model's tests
# ======================================================================================================================
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent))

from model import loop as lp  # noqa: E402

# ------------------------------------------------------------------------------------------------------------------
# Known inputs
# ------------------------------------------------------------------------------------------------------------------
VDD        = 1.2
VMID       = 0.6
GRID       = [0.25, 0.25 + 0.7 / 6, 0.25 + 1.4 / 6, 0.6, 0.25 + 2.8 / 6, 0.25 + 3.5 / 6, 0.95]
F_BAND0    = 3.96e9          # f(VMID) of band 0
STEP       = 50e6            # every band step
K_LOW      = 400e6           # Hz/V below VMID
K_HIGH     = 600e6           # Hz/V above VMID
LANDING_V  = [0.25, 0.42, 0.50, 0.60, 0.66, 0.74, 0.95]
ELEMENTS   = dict(r1_ohm=5e3, c1_f=100e-12, c2_f=3e-12, r3_ohm=10e3, c3_f=0.5e-12)
C_VCO      = 1.5e-12
ICP        = 150e-6
MISMATCH   = 3e-6            # up is this much above ICP and down as much below
R_LOAD     = 20e3            # model_blocks_load.json: the VCO's load is C_VCO behind this resistance


def shape(v):
    v = np.asarray(v, dtype=float)
    return np.where(v < VMID, K_LOW * (v - VMID), K_HIGH * (v - VMID))


def series_load(f):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * C_VCO / (1 + s * R_LOAD * C_VCO)


def blocks():
    fmid = [F_BAND0 - STEP * b for b in range(8)]
    table = [[float(f + x) for x in shape(GRID)] for f in fmid]
    landing = {}
    for mode in ("filter", "fallback"):
        landing[mode] = {}
        for n, band in ((31, 2), (30, 4)):
            landing[mode][str(n)] = {"band": band, "vtune_v": LANDING_V,
                                     "f_hz": [float(fmid[band] + x) for x in shape(LANDING_V)]}
    vcp = [round(0.25 + 0.05 * k, 2) for k in range(15)]
    f = np.logspace(4, 8, 41)
    rc = (ELEMENTS["r1_ohm"], ELEMENTS["c1_f"], ELEMENTS["c2_f"], ELEMENTS["r3_ohm"], ELEMENTS["c3_f"] + C_VCO)
    z = lp.z_filter(2j * np.pi * f, *rc)
    return {
        "corner": "tt",
        "source": "tests/cases/make_model_cases.py: synthetic block figures with known answers, no simulation",
        "fref_hz": 125e6,
        "vdd_v": VDD,
        "vmid_v": VMID,
        "window_v": [0.25, 0.95],
        "vco": {"vtune_v": GRID, "f_hz": {"filter": table, "fallback": table}},
        "divider": {"ratio_ok": True, "n_measured": {"30": 30, "31": 31}},
        "pump": {"icp_code": 1, "vcp_v": vcp, "up_a": [ICP + MISMATCH] * len(vcp),
                 "dn_a": [ICP - MISMATCH] * len(vcp), "charge_v": [0.35, 0.6, 0.85],
                 "charge_c": [2e-15, 1e-15, 5e-15]},
        "pfd": {"reset_s": 0.5e-9, "delay_s": 0.3e-9},
        "filter": dict(ELEMENTS, c_vtune_f={"vtune_v": GRID, "c_f": [C_VCO] * len(GRID)}),
        "vforce": {"v_th_v": 0.6, "r_th_ohm": 30.0},
        "lock_rules": {"w_count": 128, "settle_cycles": 32, "lock_windows": 8, "window_cycles": 32},
        "landing": landing,
        "z_vtune": {"f_hz": [float(x) for x in f], "re_ohm": [float(x) for x in z.real],
                    "im_ohm": [float(x) for x in z.imag], "vtune_v": VMID},
    }


def blocks_load():
    """As blocks(), with the VCO's load on VTUNE a series R-C given as a table of G and Im(Y)/w."""
    b = blocks()
    f = np.logspace(4, 8, 81)
    y = series_load(f)
    b["y_vtune"] = {"vtune_v": GRID, "f_hz": [float(x) for x in f], "g_s": [[float(x) for x in y.real]] * len(GRID),
                    "c_f": [[float(x) for x in y.imag / (2 * np.pi * f)]] * len(GRID)}
    fz = np.asarray(b["z_vtune"]["f_hz"])
    rc = (ELEMENTS["r1_ohm"], ELEMENTS["c1_f"], ELEMENTS["c2_f"], ELEMENTS["r3_ohm"], ELEMENTS["c3_f"])
    z = lp.z_filter(2j * np.pi * fz, *rc, y3=series_load(fz))
    b["z_vtune"]["re_ohm"] = [float(x) for x in z.real]
    b["z_vtune"]["im_ohm"] = [float(x) for x in z.imag]
    return b


def main(out=HERE):
    Path(out, "model_blocks.json").write_text(json.dumps(blocks(), indent=1) + "\n")
    Path(out, "model_blocks_load.json").write_text(json.dumps(blocks_load(), indent=1) + "\n")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
