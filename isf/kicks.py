# ======================================================================================================================
# kicks.py  Impulse sensitivity functions from charge kicks
# ======================================================================================================================
import math
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.optimize import least_squares

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402

# ====================================================================================================================
# Settings
# ====================================================================================================================
NODES           = ("tail", "pair", "tank")
KICKS_PER_NODE  = 16
KICK_CYCLES     = 2            # cycles between kicks, plus 1/KICKS_PER_NODE of a cycle for the phase step
NODE_GAP        = 1            # kick intervals left empty between one node's kicks and the next
PRE_CYCLES      = 10           # settled cycles before the first kick
POST_CYCLES     = 8            # cycles after the last kick
KICK_FRACTION   = 0.0025       # of q_max
KICK_LIMIT      = 0.01         # of q_max
MIN_STEPS       = 200          # time steps a cycle
RUN_STEPS       = 205          # a few more than MIN_STEPS, because the run's period is known only roughly
SKIP_CYCLES     = 1.0          # crossings this soon after a kick are left out of the fit
GUARD_CYCLES    = 0.02         # and this soon before it
SLOW_HARMONICS  = 2            # of the slow mode's excitation against kick phase
ENVELOPE_FROM   = 1 / 3        # of the settling time: the envelope's mode is read from there to the first kick
ENVELOPE_MIN    = 0.02         # of the amplitude: the least settling that still gives the envelope's mode
MODE_MISFIT     = 1.5          # the envelope's mode must fit the kicks within this factor of their own best
MODE_GAIN       = 0.5          # a slow mode must at least halve the misfit of the kicks' steps alone,
MODE_FLOOR      = 0.002        # and that misfit must exceed this share of a unit ISF (rms)
MATCH_FRACTION  = 0.125        # of a period: largest crossing shift that still pairs two crossings

# Kick sources, each injecting its charge in the orientation of the paper's impulse (charge onto the first node
# named, taken from the second): the tail node from ground, M1's drain from the tail node (a drain-to-source
# charge of M1), and OUTP from OUTN across the tank.
KICK_NODES = {
    "tail": ("xvco.tailn", "0"),
    "pair": ("outp", "xvco.tailn"),
    "tank": ("outp", "outn"),
}

WAVE = ["v(outp)", "v(outn)", "v(xvco.tailn)"]


class IsfError(sr.SimError):
    """A waveform, table or setting that can't give an impulse sensitivity function."""


@dataclass
class Kick:
    time: float
    node: str
    index: int


# ====================================================================================================================
# Schedule and sources
# ====================================================================================================================
def check_settings(charge, q_max, step, period):
    """Refuse kicks above KICK_LIMIT of q_max and fewer than MIN_STEPS time steps a cycle."""
    values = (charge, q_max, step, period)
    if not all(isinstance(x, (int, float)) and math.isfinite(x) and x > 0 for x in values):
        raise IsfError(f"kick charge {charge}, q_max {q_max}, step {step} and period {period} must be positive")
    if charge > KICK_LIMIT * q_max * (1 + 1e-9):
        raise IsfError(f"kick of {charge * 1e15:.3g} fC is {100 * charge / q_max:.2f} % of q_max, "
                       f"above {100 * KICK_LIMIT:.0f} %")
    if period / step < MIN_STEPS * (1 - 1e-9):
        raise IsfError(f"{period / step:.1f} time steps a cycle, fewer than {MIN_STEPS}")


def schedule(t_first, period, per_node=KICKS_PER_NODE, nodes=NODES, cycles=KICK_CYCLES, gap=NODE_GAP):
    """Kick times, node by node: per_node kicks a node, each `cycles` + 1/per_node cycle after the last, so a
    node's kicks fall on per_node phases a 1/per_node cycle apart (cycles a whole or half number)."""
    if abs(2 * cycles - round(2 * cycles)) > 1e-9:
        raise IsfError(f"kicks {cycles} cycles apart: a whole or half number is needed")
    if per_node < 2 or period <= 0 or t_first <= 0:
        raise IsfError(f"schedule of {per_node} kicks a node, period {period}, start {t_first}")
    interval = (cycles + 1 / per_node) * period
    if len({round((k * (cycles + 1 / per_node) % 1) * per_node) % per_node for k in range(per_node)}) != per_node:
        raise IsfError(f"{per_node} kicks {cycles} cycles apart fall on fewer than {per_node} phases")
    kicks, t = [], t_first
    for node in nodes:
        for k in range(per_node):
            kicks.append(Kick(t, node, k))
            t += interval
        t += gap * interval
    return kicks


def kick_pwl(times, charge, step, t_end):
    """One node's kicks: a triangle two time steps wide at each time, of area `charge`. The reference run uses
    the same time points with charge 0, so both runs step alike."""
    points = [(0.0, 0.0)]
    for t in sorted(times):
        points += [(t - step, 0.0), (t, charge / step), (t + step, 0.0)]
    points.append((t_end, 0.0))
    if any(b[0] <= a[0] for a, b in zip(points, points[1:])):
        raise IsfError("kicks overlap or fall outside the run")
    return "pwl(" + " ".join(f"{t:.12e} {i:.6e}" for t, i in points) + ")"


def kick_sources(kicks, charge, step, t_end):
    """Deck lines of the kick sources, one a node."""
    lines = []
    for node in NODES:
        times = [k.time for k in kicks if k.node == node]
        if times:
            into, out_of = KICK_NODES[node]
            lines.append(f"Ik{node} {out_of} {into} {kick_pwl(times, charge, step, t_end)}")
    return "\n".join(lines) + "\n"


# ====================================================================================================================
# Waveforms
# ====================================================================================================================
def differential(w):
    for name in ("v(outp)", "v(outn)"):
        if name not in w:
            raise IsfError(f"waveform has no column {name}")
    return np.asarray(w["v(outp)"], dtype=float) - np.asarray(w["v(outn)"], dtype=float)


def fundamental_amplitude(w):
    """Peak of the fundamental of v(OUTP) - v(OUTN) over the waveform's last whole cycle."""
    t = np.asarray(w["time"], dtype=float)
    v = differential(w)
    try:
        rise = ms.crossings(t, v, 0.0, "rise")
    except ms.MeasureError as e:
        raise IsfError(f"amplitude: {e}")
    if len(rise) < 2:
        raise IsfError("no whole cycle to read the amplitude from")
    a, b = rise[-2], rise[-1]
    n = 256
    samples = np.interp(a + (b - a) * np.arange(n) / n, t, v)
    return float(2 * abs(np.mean(samples * np.exp(-2j * math.pi * np.arange(n) / n))))


def check_grids(t_ref, t_kick, period):
    """Both runs on one time grid of at least MIN_STEPS steps a cycle."""
    t_ref, t_kick = np.asarray(t_ref, dtype=float), np.asarray(t_kick, dtype=float)
    if t_ref.shape != t_kick.shape or len(t_ref) < 3:
        raise IsfError(f"the reference run holds {t_ref.shape} time points, the kicked run {t_kick.shape}")
    step = float(np.diff(t_ref).max())
    if np.abs(t_ref - t_kick).max() > 1e-6 * step:
        raise IsfError("the kicked run and the reference run took different time steps")
    if period / step < MIN_STEPS * (1 - 1e-9):
        raise IsfError(f"{period / step:.1f} time steps a cycle, fewer than {MIN_STEPS}")
    return step


def crossing_shifts(t, v_ref, v_kick, period):
    """Zero crossings (both edges) of the reference and the kicked difference voltage, paired:
    (reference crossing times, kicked minus reference time)."""
    try:
        c_ref = ms.crossings(t, v_ref, 0.0, "both")
        c_kick = ms.crossings(t, v_kick, 0.0, "both")
    except ms.MeasureError as e:
        raise IsfError(f"zero crossings: {e}")
    if len(c_ref) != len(c_kick):
        raise IsfError(f"{len(c_ref)} zero crossings in the reference run against {len(c_kick)} kicked")
    if len(c_ref) < 4:
        raise IsfError(f"only {len(c_ref)} zero crossings")
    shift = c_kick - c_ref
    if np.abs(shift).max() > MATCH_FRACTION * period:
        raise IsfError("a kicked crossing lies too far from its reference crossing to pair with it")
    return c_ref, shift


def kick_phases(rise, times):
    """Phase of the difference voltage at each time, 0 at its rising zero crossing (v = A sin phi)."""
    rise = np.asarray(rise, dtype=float)
    out = []
    for t in times:
        i = np.searchsorted(rise, t)
        if i == 0 or i >= len(rise):
            raise IsfError(f"no whole cycle of the reference run around the kick at {t * 1e9:.3f} ns")
        out.append(2 * math.pi * (t - rise[i - 1]) / (rise[i] - rise[i - 1]))
    return np.array(out)


def check_coverage(c_ref, kicks, period, skip):
    """Enough settled cycles before the first kick, and crossings after every kick and the last."""
    times = np.array([k.time for k in kicks])
    if np.sum(c_ref < times[0]) < 2 * PRE_CYCLES - 2:
        raise IsfError(f"fewer than {PRE_CYCLES - 1} cycles before the first kick")
    if np.sum(c_ref > times[-1] + skip) < 2 * (POST_CYCLES - 2):
        raise IsfError(f"fewer than {POST_CYCLES - 2} cycles after the last kick: the waveform is cut short")
    ends = np.append(times[1:], np.inf)
    for k, t, end in zip(kicks, times, ends):
        n = np.sum((c_ref > t + skip) & (c_ref < end))
        if n < 2:
            raise IsfError(f"{k.node} kick {k.index} at {t * 1e9:.3f} ns has {n} usable crossings after it")


# ====================================================================================================================
# Settled phase shifts
# ====================================================================================================================
# A kick's phase shift goes on moving for some nanoseconds after it: the envelope and, in filter mode, the tail
# node recover slowly and turn amplitude into phase. The kicks come faster than that, so the run's phase is
# fitted as a sum over kicks of
#     h_k(s) = E_k + B_k exp(-sigma s) cos(omega s) + C_k exp(-sigma s) sin(omega s) / omega,
# one decaying mode (sigma, omega) shared by every kick, with E_k the settled shift of kick k and B_k, C_k smooth
# in the kick's phase (SLOW_HARMONICS harmonics a node). Crossings within SKIP_CYCLES of a kick are left out.
# A mode slower than a node's block of kicks trades against the E_k with hardly a change of misfit, so where the
# start-up's envelope is still settling before the kicks, its decay gives the mode; otherwise (a fast mode) the
# kicks' own phase gives it.
# The ISF is h_k one period after the kick, where the crossings pin the fit. The VCO's envelope takes 4 to 11
# cycles to recover, longer than the kick spacing, so the settled E_k scatter from kick to kick and are only
# reported.
def slow_basis(s, sigma, omega):
    decay = np.exp(-sigma * s)
    return decay * np.cos(omega * s), decay * s * np.sinc(omega * s / np.pi)


def _fourier(phase, harmonics):
    return [1.0] + [f(h * phase) for h in range(1, harmonics + 1) for f in (np.cos, np.sin)]


def _design(c, times, phases, groups, n_groups, sigma, omega, harmonics):
    n_kicks = len(times)
    width = 2 * harmonics + 1
    a = np.zeros((len(c), 1 + n_kicks + 2 * width * n_groups))
    a[:, 0] = 1.0
    for k, (t, phase, g) in enumerate(zip(times, phases, groups)):
        s = c - t
        after = s > 0
        a[after, 1 + k] = 1.0
        b1, b2 = slow_basis(s[after], sigma, omega)
        col = 1 + n_kicks + 2 * width * g
        for j, weight in enumerate(_fourier(phase, harmonics)):
            a[after, col + j] += weight * b1
            a[after, col + width + j] += weight * b2
    return a


def _solve(a, y):
    scale = np.linalg.norm(a, axis=0)
    scale[scale == 0] = 1.0
    coef, *_ = np.linalg.lstsq(a / scale, y, rcond=None)
    return coef / scale


def _best_mode(misfit, lower, upper, grid, starts=6):
    """Least-squares (sigma, omega) in units of 1/period: a grid, then a bounded refinement from each of its best
    few points, because the misfit has local minima."""
    ranked = sorted(grid, key=lambda p: float(np.sum(misfit(p) ** 2)))
    scale = float(np.sqrt(np.mean(misfit(ranked[0]) ** 2))) or 1.0
    fits = [least_squares(lambda p: misfit(p) / scale, p, bounds=(lower, upper), x_scale=0.1, ftol=1e-12,
                          xtol=1e-10, gtol=1e-12) for p in ranked[:starts]]
    return min(fits, key=lambda f: f.cost).x


def envelope_mode(t, v, t_from, t_to, period):
    """Decaying mode of the envelope's settling over [t_from, t_to]: peak |v| of each half cycle fitted with
    A + exp(-sigma t)(a cos(omega t) + b sin(omega t)). Returns (sigma, omega, deviation, residual); deviation
    is the envelope's largest distance from A in the window."""
    try:
        c = ms.crossings(t, v, 0.0, "both")
    except ms.MeasureError as e:
        raise IsfError(f"envelope: {e}")
    c = c[(c >= t_from) & (c <= t_to)]
    if len(c) < 20:
        raise IsfError(f"{len(c)} zero crossings in the envelope window")
    mid, peak = [], []
    for a, b in zip(c[:-1], c[1:]):
        inside = (t > a) & (t < b)
        if not np.any(inside):
            raise IsfError("a half cycle holds no sample")
        mid.append((a + b) / 2)
        peak.append(np.abs(v[inside]).max())
    x, y = (np.array(mid) - t_from) / period, np.array(peak)

    def misfit(p):
        decay = np.exp(-p[0] * x)
        a = np.array([np.ones_like(x), decay * np.cos(p[1] * x), decay * np.sin(p[1] * x)]).T
        return a @ np.linalg.lstsq(a, y, rcond=None)[0] - y

    grid = [(s, w) for s in np.geomspace(0.003, 3, 16) for w in np.linspace(0, 0.6, 13)]
    sigma, omega = _best_mode(misfit, [0.001, 0.0], [10.0, 5.0], grid)
    res = misfit((sigma, omega))
    decay = np.exp(-sigma * x)
    a = np.array([np.ones_like(x), decay * np.cos(omega * x), decay * np.sin(omega * x)]).T
    final = np.linalg.lstsq(a, y, rcond=None)[0][0]
    return sigma / period, omega / period, float(np.abs(y - final).max()), float(np.sqrt(np.mean(res ** 2)))


def settled_shifts(c_ref, dphi, kicks, phases, period, mode=None, floor=0.0, harmonics=SLOW_HARMONICS):
    """Settled phase shift of every kick (rad) from the phase at the reference crossings c_ref.

    mode: (sigma, omega) to use where the kicks alone can't pin it, or None. It is used only if it fits the kicks
    within MODE_MISFIT of the kicks' own best mode. floor: the steps' misfit (rad) below which no slow mode is
    fitted. Returns dict(settled, one_period, sigma, omega, residual,
    residual_free, residual_steps, source, used): one_period is the model's shift one period after each kick,
    residual the rms misfit (rad) over the `used` crossings, source 'envelope', 'kicks' or 'none' (no slow mode
    worth fitting)."""
    c_ref, dphi = np.asarray(c_ref, dtype=float), np.asarray(dphi, dtype=float)
    if c_ref.shape != dphi.shape or not np.all(np.isfinite(dphi)):
        raise IsfError("phase shifts not finite or not one a crossing")
    skip = SKIP_CYCLES * period
    check_coverage(c_ref, kicks, period, skip)
    times = np.array([k.time for k in kicks])
    names = sorted({k.node for k in kicks})
    groups = [names.index(k.node) for k in kicks]
    # a crossing inside a kick's own triangle is partly kicked, so the guard before each kick
    guard = GUARD_CYCLES * period
    keep = c_ref > times[0] - PRE_CYCLES * period
    for t in times:
        keep &= ~((c_ref > t - guard) & (c_ref < t + skip))
    c, y = c_ref[keep], dphi[keep]
    n_unknown = 1 + len(times) + 2 * (2 * harmonics + 1) * len(names)
    if len(c) < 1.5 * n_unknown:
        raise IsfError(f"{len(c)} usable crossings for {n_unknown} unknowns")

    def misfit(p):
        a = _design(c, times, phases, groups, len(names), p[0] / period, p[1] / period, harmonics)
        return a @ _solve(a, y) - y

    # steps alone first: a slow mode that hardly lowers their misfit is left out, because it would trade
    # against the steps freely
    steps = _design(c, times, phases, groups, len(names), 1.0, 0.0, harmonics)[:, :1 + len(times)]
    residual_steps = float(np.sqrt(np.mean((steps @ _solve(steps, y) - y) ** 2)))
    grid = [(s, w) for s in np.geomspace(0.003, 3, 16) for w in np.linspace(0, 0.6, 13)]
    free = _best_mode(misfit, [0.003, 0.0], [5.0, 5.0], grid) if residual_steps > floor else np.array([1.0, 0.0])
    residual_free = float(np.sqrt(np.mean(misfit(free) ** 2)))
    source, chosen = "kicks", free
    if mode is not None:
        given = (mode[0] * period, mode[1] * period)
        if np.sqrt(np.mean(misfit(given) ** 2)) <= MODE_MISFIT * residual_free:
            source, chosen = "envelope", given
    sigma, omega = chosen[0] / period, chosen[1] / period
    a = _design(c, times, phases, groups, len(names), sigma, omega, harmonics)
    coef = _solve(a, y)
    if residual_steps <= floor or np.sqrt(np.mean((a @ coef - y) ** 2)) > MODE_GAIN * residual_steps:
        source, a = "none", steps
        coef = np.concatenate([_solve(a, y), np.zeros(2 * (2 * harmonics + 1) * len(names))])
    settled = coef[1:1 + len(times)]

    width = 2 * harmonics + 1
    b1, b2 = slow_basis(np.array([period]), sigma, omega)
    one_period = []
    for k, (phase, g) in enumerate(zip(phases, groups)):
        col = 1 + len(times) + 2 * width * g
        four = np.array(_fourier(phase, harmonics))
        one_period.append(settled[k] + four @ coef[col:col + width] * b1[0] + four @ coef[col + width:col + 2 * width]
                          * b2[0])
    residual = float(np.sqrt(np.mean((a @ coef[:a.shape[1]] - y) ** 2)))
    return dict(settled=settled, one_period=np.array(one_period), sigma=sigma, omega=omega, residual=residual,
                residual_free=residual_free, residual_steps=residual_steps, source=source, used=int(len(c)))


# ====================================================================================================================
# ISF of each node
# ====================================================================================================================
def isf_from_runs(w_ref, w_kick, kicks, charge, q_max, f0, t_settle):
    """Gamma(phi) = delta_phi q_max / delta_q of each kick, from the reference and the kicked run, both saved from
    the start-up at t = 0 so that the envelope's settling can give the slow mode.

    Returns {node: dict(phi, settled, one_period)} sorted by phase, plus '_fit' with the slow mode's figures;
    one_period is the ISF."""
    period = 1.0 / f0
    if not kicks:
        raise IsfError("no kicks")
    t = np.asarray(w_ref["time"], dtype=float)
    step = check_grids(t, w_kick["time"], period)
    check_settings(charge, q_max, step, period)
    v_ref, v_kick = differential(w_ref), differential(w_kick)
    c_ref, shift = crossing_shifts(t, v_ref, v_kick, period)
    try:
        rise = ms.crossings(t, v_ref, 0.0, "rise")
    except ms.MeasureError as e:
        raise IsfError(f"rising crossings: {e}")
    phases = kick_phases(rise, [k.time for k in kicks])
    dphi = -2 * math.pi * f0 * shift
    check_coverage(c_ref, kicks, period, SKIP_CYCLES * period)
    if t[0] > ENVELOPE_FROM * t_settle:
        raise IsfError(f"the reference run is saved from {t[0] * 1e9:.2f} ns, after its envelope window")
    sigma_e, omega_e, deviation, misfit_e = envelope_mode(t, v_ref, ENVELOPE_FROM * t_settle, kicks[0].time, period)
    amplitude = float(np.abs(v_ref[(t > kicks[0].time - 2 * period) & (t < kicks[0].time)]).max())
    mode = (sigma_e, omega_e) if deviation >= ENVELOPE_MIN * amplitude and misfit_e <= 0.1 * deviation else None
    fit = settled_shifts(c_ref, dphi, kicks, phases, period, mode, MODE_FLOOR * charge / q_max)
    scale = q_max / charge
    out = {}
    for node in NODES:
        idx = [i for i, k in enumerate(kicks) if k.node == node]
        if not idx:
            continue
        order = np.argsort(phases[idx])
        pick = np.array(idx)[order]
        out[node] = dict(phi=phases[pick], settled=fit["settled"][pick] * scale,
                         one_period=fit["one_period"][pick] * scale)
    out["_fit"] = dict(sigma=fit["sigma"], omega=fit["omega"], residual=fit["residual"] * scale,
                       residual_free=fit["residual_free"] * scale, residual_steps=fit["residual_steps"] * scale,
                       source=fit["source"], used=fit["used"],
                       steps_per_cycle=period / step, envelope_sigma=sigma_e, envelope_omega=omega_e,
                       envelope_deviation=deviation / amplitude)
    return out


def periodic_interp(phi_grid, phi, values):
    """values(phi) at phi_grid by linear interpolation around the cycle."""
    phi, values = np.asarray(phi, dtype=float), np.asarray(values, dtype=float)
    if phi.shape != values.shape or len(phi) < 2 or not np.all(np.isfinite(values)):
        raise IsfError("interpolation needs two or more finite samples, one a phase")
    order = np.argsort(np.mod(phi, 2 * math.pi))
    p, v = np.mod(phi, 2 * math.pi)[order], values[order]
    return np.interp(np.mod(phi_grid, 2 * math.pi), p, v, period=2 * math.pi)


# ====================================================================================================================
# Known tank
# ====================================================================================================================
# An ideal LC tank held by a smooth cubic negative conductance (a van der Pol oscillator of Q near 80), a
# measurement fixture and no part of the IP, so its behavioural source is allowed. Started on its steady orbit,
# it has the ideal tank's ISF cos(phi) within about 1/Q. Kicked with the VCO runs' kick size, step and
# schedule, it must give that ISF within KNOWN_TOLERANCE at every kick.
KNOWN_F         = 3.9e9
KNOWN_C         = 1.7e-12
KNOWN_R         = 2e3
KNOWN_EXCESS    = 1.1          # negative conductance over 1/R
KNOWN_AMPLITUDE = 0.35
KNOWN_TOLERANCE = 0.02         # of the ISF's peak
HALVING_LIMIT   = 0.01         # of the ISF's peak: change when the kick or the step is halved
KNOWN_SETTLE    = 1e-9


def known_tank():
    """Element values and the steady amplitude's cubic term: (L, g1, g3)."""
    inductance = 1 / ((2 * math.pi * KNOWN_F) ** 2 * KNOWN_C)
    g1 = KNOWN_EXCESS / KNOWN_R
    g3 = 4 * (g1 - 1 / KNOWN_R) / (3 * KNOWN_AMPLITUDE ** 2)
    return inductance, g1, g3


def known_tank_deck(kicks, charge, step, t_end):
    inductance, g1, g3 = known_tank()
    v = "v(outp,outn)"
    body = f"""* tank and negative conductance, started at the peak of the steady orbit
Vn outn 0 0
Lt outp outn {inductance:.9e} ic=0
Ct outp outn {KNOWN_C:.9e} ic={KNOWN_AMPLITUDE}
Rt outp outn {KNOWN_R}
Bnl outn outp I = {g1:.9e}*{v} - {g3:.9e}*{v}*{v}*{v}
{kick_sources(kicks, charge, step, t_end + 1e-9)}
.options method=trap
.tran {step:.9e} {t_end:.9e} 0 {step:.9e} uic
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt v(outp) v(outn)
.endc
.end
"""
    return "* isf known tank: LC with a cubic negative conductance (measurement fixture)\n" + body


def known_tank_plan(kick_scale=1.0, step_scale=1.0):
    """Kick schedule, charge, step and end of the known-tank runs, from the VCO runs' settings."""
    period = 1 / KNOWN_F
    kicks = schedule(KNOWN_SETTLE + (PRE_CYCLES + 2) * period, period, nodes=("tank",))
    charge = kick_scale * KICK_FRACTION * KNOWN_C * KNOWN_AMPLITUDE
    return kicks, charge, step_scale * period / RUN_STEPS, kicks[-1].time + POST_CYCLES * period


def isf_change(a, b, node="tank"):
    """Largest change of one node's ISF between two results of one schedule, b read at a's kick phases."""
    moved = periodic_interp(a[node]["phi"], b[node]["phi"], b[node]["one_period"])
    return float(np.abs(np.asarray(a[node]["one_period"]) - moved).max())


def known_tank_errors(result):
    """Largest and rms distance of the kick ISF from cos(phi), in units of its peak."""
    tank = result["tank"]
    err = tank["one_period"] - np.cos(tank["phi"])
    return float(np.abs(err).max()), float(np.sqrt(np.mean(err ** 2)))
