# ======================================================================================================================
# noise_cases.py  Noise model test cases with known answers
# ======================================================================================================================
import numpy as np

# ------------------------------------------------------------------------------------------------------------------
# Profiles
# ------------------------------------------------------------------------------------------------------------------
FLAT_DBC      = -140.0          # flat L from 10 kHz to 62.5 MHz
SLOPE_A       = 1e-3            # L = a / df^2 (1/Hz^-1)
F_OUT         = 1.9375e9

# reference points of the architecture's profile (Hz, dBc/Hz)
REFERENCE_POINTS = [(1e4, -130.0), (3e4, -139.542), (1e5, -150.0), (1.778e5, -155.0), (1e6, -155.0),
                    (1e7, -155.0)]

# ------------------------------------------------------------------------------------------------------------------
# Loop
# ------------------------------------------------------------------------------------------------------------------
# Near the built loop: Icp 150 uA, 450 MHz/V, N = 31, the filter with C3 taking the VCO's load
LOOP = dict(icp=150e-6, kvco=450e6, n=31, rc=(9.0e3, 70e-12, 2.3e-12, 5.8e3, 0.6e-12), delay=4.3e-9)
VCO_LOAD_F = 1.2e-12

# ------------------------------------------------------------------------------------------------------------------
# VCO results as the phase-noise interface gives them
# ------------------------------------------------------------------------------------------------------------------
# filter: -110 dBc/Hz at 1 MHz, fallback -107 dBc/Hz, each split over the three sources with a flicker corner
# of 100 kHz on the tail


def vco_result(l_1mhz_dbc, tail_share=0.5, corner_hz=1e5):
    total = 10 ** (l_1mhz_dbc / 10) * 1e12
    tail_white = tail_share * total / (1 + corner_hz / 1e6)
    return {"f0_hz": 3.875e9, "alpha": 0.2, "q_max_c": 1e-12, "amplitude_v": 0.8, "core_s": 1.0,
            "netlist": "schematic",
            "sources": {"pair": {"white": 0.3 * total, "flicker": 0.0},
                        "tail": {"white": tail_white, "flicker": tail_white * corner_hz},
                        "tank": {"white": (0.7 - tail_share) * total, "flicker": 0.0}}}


VCO_FILTER   = vco_result(-110.0, tail_share=0.2)
VCO_FALLBACK = vco_result(-107.0, tail_share=0.5)

BAD_VCO = {
    "no_sources":      {"f0_hz": 3.875e9, "sources": {}},
    "negative":        {"f0_hz": 3.875e9, "sources": {"pair": {"white": -1e-3, "flicker": 0.0}}},
    "missing_flicker": {"f0_hz": 3.875e9, "sources": {"pair": {"white": 1e-3}}},
    "text":            {"f0_hz": 3.875e9, "sources": {"pair": {"white": "high", "flicker": 0.0}}},
    "nan":             {"f0_hz": 3.875e9, "sources": {"pair": {"white": float("nan"), "flicker": 0.0}}},
    "all_zero":        {"f0_hz": 3.875e9, "sources": {"pair": {"white": 0.0, "flicker": 0.0}}},
}

# ------------------------------------------------------------------------------------------------------------------
# Edge noise
# ------------------------------------------------------------------------------------------------------------------
# a node's voltage noise: S0 / (1 + (f / fp)^2), area S0 fp pi / 2, read at 1e3..1e12 Hz, 20 points a decade
NODE_S0       = 1e-16           # V^2/Hz
NODE_POLE     = 2e9             # Hz
NODE_SLOPE    = 2e10            # V/s at the crossing
EDGE_RATE     = 125e6


def node_spectrum(pole=NODE_POLE):
    f = np.logspace(3, 12, 181)
    return f, NODE_S0 / (1 + (f / pole) ** 2)


def cut_spectrum():
    """The same node swept only to 1 GHz, inside its band."""
    f = np.logspace(3, 9, 121)
    return f, NODE_S0 / (1 + (f / NODE_POLE) ** 2)


# a .noise spectrum as wrdata writes it (onoise_spectrum in V/sqrt(Hz)), and a garbled one
SPECTRUM_TEXT = "\n".join([" frequency         onoise_spectrum  "]
                          + [f" {f:.10e}  {np.sqrt(s):.10e} " for f, s in zip(*node_spectrum())]) + "\n"
SPECTRUM_GARBLED = SPECTRUM_TEXT.replace("e-08", "e-O8", 3)
SPECTRUM_FALLING = " frequency         onoise_spectrum  \n 1e3 1e-8\n 1e4 1e-8\n 1e2 1e-8\n 1e5 1e-8\n"

# a clock node: 0/1.2 V trapezoid at 125 MHz, rising in 100 ps and falling in 50 ps, 1 ps samples
CLOCK_RISE    = 100e-12
CLOCK_FALL    = 50e-12


def clock_wave(periods=4, period=8e-9, vdd=1.2):
    t = np.arange(0, periods * period, 1e-12)
    phase = np.mod(t, period)
    high = period / 2
    v = np.clip(phase / CLOCK_RISE, 0, 1)
    v = np.where(phase > high, np.clip(1 - (phase - high) / CLOCK_FALL, 0, 1), v)
    return t, vdd * v
