#!/usr/bin/env python3
# ======================================================================================================================
# spur_cases.py  Writes the spur bench's test cases
# ======================================================================================================================
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent

# ====================================================================================================================
# Case constants
# ====================================================================================================================
# spur_lock: a lock run's saved waveforms, as benches/spur.py writes them
FREF          = 125e6
T_FIRST       = 2e-9                       # first REF edge, the bench's
T_START       = 24.7e-9                    # the bench saves from 24.5 ns
T_END         = 57.2e-9
STEPS         = (17e-12, 23e-12)           # alternate, as a variable-step run has no even grid

F0            = 3.8746e9                   # not a multiple of FREF: the 2 f0 ripple does not fit the windows
TANK_AMP      = 0.2                        # a side

VTUNE_DC      = 0.64
VTUNE_DRIFT   = 2e3 * 1e-6                 # V/s
VTUNE_SETTLE  = (0.5e-3, 12.5e-9)          # V, s: the filter's decay after the start
VTUNE_FREF    = [(1.0e-3, 0.7), (0.5e-3, -1.1), (0.3e-3, 2.0)]   # amplitude, phase at 1, 2, 3 fref
VTUNE_2F0     = 18e-3

VCP_DC        = 0.639
VCP_FREF      = [(2.0e-3, -0.4), (1.5e-3, 0.9), (1.0e-3, 0.0)]

I_PUMP        = 40e-9                      # mean
I_PUMP_2F0    = 20e-6
I_VCO         = -5e-9
I_VCO_2F0     = 1e-3

NAMES = ["time", "v(vtune)", "v(vcp)", "i(vpump)", "i(vvco)", "v(outp)", "v(outn)"]


# ====================================================================================================================
# Writers
# ====================================================================================================================
def tones(x, parts):
    return sum(a * np.cos(2 * np.pi * k * FREF * x + p) for k, (a, p) in enumerate(parts, start=1))


def lock_columns():
    t = T_START + np.concatenate([[0.0], np.cumsum(np.resize(STEPS, 2000))])
    t = t[t <= T_END]
    x = t - T_FIRST
    wave = np.sin(2 * np.pi * F0 * t)
    double = np.sin(4 * np.pi * F0 * t + 0.3)
    a, tau = VTUNE_SETTLE
    vtune = VTUNE_DC + VTUNE_DRIFT * (t - T_START) + a * np.exp(-x / tau) + tones(x, VTUNE_FREF) + VTUNE_2F0 * double
    vcp = VCP_DC + tones(x, VCP_FREF)
    return [t, vtune, vcp, I_PUMP + I_PUMP_2F0 * double, I_VCO + I_VCO_2F0 * double,
            1.2 + TANK_AMP * wave, 1.2 - TANK_AMP * wave]


def write(path, names, cols):
    lines = [" ".join(names)]
    for row in zip(*cols):
        lines.append(" ".join(f"{x:.9e}" for x in row))
    path.write_text("\n".join(lines) + "\n")


FILES = ["spur_lock.wrdata"]


def main(out=HERE):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    write(out / "spur_lock.wrdata", NAMES, lock_columns())


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
