#!/usr/bin/env python3
# ======================================================================================================================
# vco_cases.py  Writes the VCO bench's test cases
# ======================================================================================================================
import json
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
# Samples are placed symmetrically about each rising crossing, so linear interpolation finds it exactly,
# except at a change of frequency, where it is read within 0.4 ps.
SAMPLES = 16

# ====================================================================================================================
# Case constants
# ====================================================================================================================
# vco_point: one settled run
POINT_F       = 4e9
POINT_CYCLES  = 33
POINT_T_END   = 8e-9           # the run's end for the bench's windows
POINT_AMP     = 0.4            # differential peak
POINT_CM      = 1.2
POINT_VTUNE   = 0.603          # mean; 2 mV of ripple at 2 f0 on top
POINT_TAIL    = (0.75, 0.01)   # mean, 2 f0 amplitude
POINT_CML     = (0.8, 0.7, 0.25)
POINT_I       = (-3e-3, -4e-3)

# vco_point_chirp: as vco_point, the frequency rises by 3.2 MHz at 6 ns (a crossing)
CHIRP_F2      = 4.0032e9
CHIRP_AT      = 24             # cycles at POINT_F before the change
CHIRP_CYCLES  = 10             # cycles at CHIRP_F2 after it

# vco_stair: (cycles, Hz) segments; steps at 20 and 52 ns
STAIR = [(76, 3.80e9), (45, 3.75e9), (74, 3.70e9), (31, 3.875e9), (79, 3.95e9)]
STAIR_STEPS   = (0.0, 20e-9, 52e-9)
STAIR_END     = 80e-9
STAIR_SAMPLES = 8

# vco_drift: f(VMID) per band at -40 C and 105 C
DRIFT_COLD_HZ = [4.000e9, 3.950e9, 3.900e9, 3.850e9, 3.800e9, 3.750e9, 3.700e9, 3.650e9]
DRIFT_HZ      = [-12e6, -14e6, 9e6, -18e6, -11e6, 21e6, -16e6, -15e6]

# reach with drift on vco_bands.txt (make_cases.VCO_*)
BANDS_DRIFT_HZ = [5e6, -10e6, 15e6, -20e6, 25e6, -30e6, 35e6, -40e6]


# ====================================================================================================================
# Writers
# ====================================================================================================================
def phase_grid(segments, samples=SAMPLES):
    """Sample times and phases (cycles) of a sine whose frequency is constant over each (cycles, Hz) segment."""
    t, ph = [], []
    t0, c0 = 0.0, 0
    for cycles, f in segments:
        k = np.arange(cycles * samples)
        p = (k + 0.5) / samples
        t.append(t0 + p / f)
        ph.append(c0 + p)
        t0 += cycles / f
        c0 += cycles
    return np.concatenate(t), np.concatenate(ph)


def point_columns(t, ph):
    s = np.sin(2 * np.pi * ph)
    c2 = np.cos(4 * np.pi * ph)
    half = POINT_AMP / 2
    return [t, POINT_CM + half * s, POINT_CM - half * s,
            POINT_VTUNE + 0.002 * c2, POINT_TAIL[0] + POINT_TAIL[1] * c2,
            POINT_CML[0] + POINT_CML[2] * s, POINT_CML[1] - POINT_CML[2] * s,
            np.full_like(t, POINT_I[0]), np.full_like(t, POINT_I[1])]


NAMES = ["time", "v(outp)", "v(outn)", "v(vtune)", "v(xvco.tailn)", "v(oap)", "v(oan)", "i(vddv)", "i(vddb)"]


def write(path, names, cols):
    lines = [" ".join(names)]
    for row in zip(*cols):
        lines.append(" ".join(f"{x:.12e}" for x in row))
    path.write_text("\n".join(lines) + "\n")


def make_point(out):
    write(out / "vco_point.wrdata", NAMES, point_columns(*phase_grid([(POINT_CYCLES, POINT_F)])))


def make_chirp(out):
    t, ph = phase_grid([(CHIRP_AT, POINT_F), (CHIRP_CYCLES, CHIRP_F2)])
    write(out / "vco_point_chirp.wrdata", NAMES, point_columns(t, ph))


def make_stair(out):
    t, ph = phase_grid(STAIR, STAIR_SAMPLES)
    s = 0.2 * np.sin(2 * np.pi * ph)
    write(out / "vco_stair.wrdata", ["time", "v(outp)", "v(outn)"], [t, 1.2 + s, 1.2 - s])


def make_drift(out):
    hot = [c + d for c, d in zip(DRIFT_COLD_HZ, DRIFT_HZ)]
    (out / "vco_drift.json").write_text(json.dumps({"cold_hz": DRIFT_COLD_HZ, "hot_hz": hot}, indent=1) + "\n")


FILES = ["vco_point.wrdata", "vco_point_chirp.wrdata", "vco_stair.wrdata", "vco_drift.json"]


def main(out=HERE):
    out = Path(out)
    out.mkdir(parents=True, exist_ok=True)
    make_point(out)
    make_chirp(out)
    make_stair(out)
    make_drift(out)


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else HERE)
