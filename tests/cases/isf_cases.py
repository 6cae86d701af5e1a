# ======================================================================================================================
# isf_cases.py  ISF test cases built in memory
# ======================================================================================================================
import math
import sys
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent.parent / "isf"))
import kicks as kk  # noqa: E402
import nmf  # noqa: E402

# ====================================================================================================================
# Case constants
# ====================================================================================================================
# lossless LC: differential amplitude, capacitance, frequency
LC_F          = 3.9e9
LC_C          = 1.7e-12
LC_AMPLITUDE  = 0.35
LC_CM         = 1.1
LC_TAIL       = 0.6

# slow-mode phase case: settled ISF E(phi) = 0.8 cos(phi) + 0.2 sin(phi) + 0.05 (half of it on the tail node),
# slow excitation B(phi) = -0.3 sin(phi), C(phi) = (0.1 + 0.2 cos(phi)) sigma; the mode of the filter mode's
# envelope (sigma 1/s, omega rad/s) and a fast one as in fallback
SLOW_F        = 3.9e9
SLOW_SIGMA    = 0.35e9
SLOW_OMEGA    = 0.42e9
FAST_SIGMA    = 2.6e9

# noise tables: 32 bias points at f0, sweep f0/1e5 .. f0
NOISE_F0      = 3.88e9
NOISE_POINTS  = 32


# ====================================================================================================================
# Lossless LC with kicks
# ====================================================================================================================
EXACT = []


def lc_exact():
    """(phase, ISF) of each kick of the last lc_runs, sorted by phase: atan2 of the kicked state, not its
    first-order cos(phi), and referred to the q_max before the kicks."""
    e = sorted(EXACT)
    return np.array([p for p, _ in e]), np.array([g for _, g in e])


def lc_runs(per_node=kk.KICKS_PER_NODE, fraction=kk.KICK_FRACTION, steps=kk.RUN_STEPS, sign=1.0, phase0=0.3):
    """The reference and kicked waveforms of a lossless LC (exact), kicks across the tank at the schedule's
    times: (w_ref, w_kick, kicks, charge, q_max, f0, t_settle). Each kick moves v by sign * charge / C at once
    and leaves the inductor current alone. lc_exact() gives each kick's exact ISF."""
    period = 1 / LC_F
    omega = 2 * math.pi * LC_F
    t_settle = 0.0
    kicks = kk.schedule(t_settle + (kk.PRE_CYCLES + 2) * period, period, per_node=per_node, nodes=("tank",))
    t_end = kicks[-1].time + kk.POST_CYCLES * period
    t = np.arange(0.0, t_end, period / steps)
    q_max = LC_C * LC_AMPLITUDE
    charge = fraction * q_max
    dv = sign * charge / LC_C

    v_ref = LC_AMPLITUDE * np.sin(omega * t + phase0)
    # state as v = A sin(psi), w = A cos(psi); a kick adds dv to v only
    amp, psi0 = LC_AMPLITUDE, phase0
    v_kick = np.empty_like(t)
    EXACT.clear()
    edges = [k.time for k in kicks] + [np.inf]
    start = 0.0
    for t_next in edges:
        seg = (t >= start) & (t < t_next)
        v_kick[seg] = amp * np.sin(omega * t[seg] + psi0)
        if np.isinf(t_next):
            break
        psi = omega * t_next + psi0
        v_new, w_new = amp * math.sin(psi) + dv, amp * math.cos(psi)
        amp = math.hypot(v_new, w_new)
        psi0_new = math.atan2(v_new, w_new) - omega * t_next
        shift = (psi0_new - psi0 + math.pi) % (2 * math.pi) - math.pi
        EXACT.append((psi % (2 * math.pi), shift * q_max / charge))
        psi0 = psi0_new
        start = t_next

    def wave(v):
        return {"time": t, "v(outp)": LC_CM + v / 2, "v(outn)": LC_CM - v / 2,
                "v(xvco.tailn)": np.full_like(t, LC_TAIL)}

    return wave(v_ref), wave(v_kick), kicks, charge, q_max, LC_F, t_settle


# ====================================================================================================================
# Phase with a known slow mode
# ====================================================================================================================
def slow_truth(phi):
    return 0.8 * np.cos(phi) + 0.2 * np.sin(phi) + 0.05


def slow_phase(sigma=SLOW_SIGMA, omega=SLOW_OMEGA, per_node=kk.KICKS_PER_NODE):
    """Crossing times and phase (rad) of two nodes' kicks whose responses follow one decaying mode exactly:
    (c_ref, dphi, kicks, phases, settled truth in rad, scale). scale: rad of a unit ISF."""
    period = 1 / SLOW_F
    kicks = kk.schedule((kk.PRE_CYCLES + 2) * period, period, per_node=per_node, nodes=("tail", "tank"))
    t_end = kicks[-1].time + kk.POST_CYCLES * period
    c_ref = np.arange(0.0, t_end, period / 2) + 0.1 * period
    phases = np.array([2 * math.pi * ((k.time - 0.1 * period) / period % 1) for k in kicks])
    scale = 0.005
    settled = scale * slow_truth(phases) * np.array([1.0 if k.node == "tank" else 0.5 for k in kicks])
    b = -0.3 * scale * np.sin(phases)
    c = scale * (0.1 + 0.2 * np.cos(phases)) * sigma
    dphi = np.zeros_like(c_ref)
    for k, kick in enumerate(kicks):
        s = c_ref - kick.time
        after = s > 0
        b1, b2 = kk.slow_basis(s[after], sigma, omega)
        dphi[after] += settled[k] + b[k] * b1 + c[k] * b2
    return c_ref, dphi, kicks, phases, settled, scale


# ====================================================================================================================
# Noise decks' printed values
# ====================================================================================================================
def noise_truth(n=NOISE_POINTS, f0=NOISE_F0):
    """Per point: conductances, currents, tail capacitance and the PSDs (white at f0 plus K/f) of M1, the tail
    devices and the tank, on the sweep's frequencies."""
    phi = 2 * math.pi * np.arange(n) / n
    freqs = f0 / 10.0 ** np.arange(nmf.DECADES, -1, -1)
    g1 = 20e-3 * (1 - np.sin(phi)) + 1e-4
    g2 = 20e-3 * (1 + np.sin(phi)) + 1e-4
    m1_white, m1_k = 1e-21 * (1 - np.sin(phi)) + 1e-24, 2e-15 * (1 - np.sin(phi)) ** 2
    tail_white, tail_k = 2e-22 * (1 + 0.1 * np.cos(2 * phi)), 3e-14 * np.ones(n)
    tank_white, tank_k = 9e-23 * np.ones(n), np.zeros(n)
    return dict(phi=phi, freqs=freqs, g1=g1, g2=g2, gmb_share=0.08, id1=1e-3 * (1 - np.sin(phi)),
                id2=1e-3 * (1 + np.sin(phi)), c_tail=80e-12 * np.ones(n),
                m1=(m1_white, m1_k), tail=(tail_white, tail_k), tank=(tank_white, tank_k))


def noise_values(n=NOISE_POINTS, f0=NOISE_F0):
    """The two decks' printed values, {name: value}, for noise_truth."""
    tr = noise_truth(n, f0)
    f = tr["freqs"]

    def psd(pair, i):
        white, k = pair
        return white[i] + k[i] / f

    values, pair = {}, {}
    for i in range(n):
        share = tr["gmb_share"]
        for dev, g, cur in (("1", tr["g1"][i], tr["id1"][i]), ("2", tr["g2"][i], tr["id2"][i])):
            values[f"gm{dev}_{i}"] = g / (1 + share)
            values[f"gmb{dev}_{i}"] = g * share / (1 + share)
            values[f"ids{dev}_{i}"] = cur
        values[f"ct_{i}"] = tr["c_tail"][i]
        m1 = psd(tr["m1"], i)
        m2 = psd(tr["m1"], (i + n // 2) % n)
        st = psd(tr["tail"], i) + m1 + m2
        sd = psd(tr["tank"], i) + (m1 + m2) / 4
        for j in range(len(f)):
            pair[f"sm_{i}_{j}"] = m1[j]
            values[f"st_{i}_{j}"] = st[j]
            values[f"sd_{i}_{j}"] = sd[j]
    return values, pair

