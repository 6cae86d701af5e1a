# ======================================================================================================================
# measure.py  Waveform measurements shared by the benches
# ======================================================================================================================
import numpy as np


class MeasureError(ValueError):
    """The waveform can't give the figure asked for."""


def samples(t, *vs):
    t = np.asarray(t, dtype=float)
    out = [t]
    if t.ndim != 1 or len(t) < 2:
        raise MeasureError("a waveform needs at least two samples")
    if not np.all(np.isfinite(t)) or np.any(np.diff(t) < 0):
        raise MeasureError("time must be finite and non-decreasing")
    for v in vs:
        v = np.asarray(v, dtype=float)
        if v.shape != t.shape:
            raise MeasureError(f"a waveform of {v.shape} samples against {t.shape} time points")
        if not np.all(np.isfinite(v)):
            raise MeasureError("a waveform holds a value that is not finite")
        out.append(v)
    return out


def crossing_index(t, v, level, edge="rise"):
    """The samples as arrays and the index i of each crossing of level between samples i and i + 1.

    edge: 'rise' (from below to at-or-above), 'fall', or 'both'.
    """
    t, v = samples(t, v)
    above = v >= level
    idx = np.nonzero(above[1:] != above[:-1])[0]
    if edge == "rise":
        idx = idx[above[idx + 1]]
    elif edge == "fall":
        idx = idx[~above[idx + 1]]
    elif edge != "both":
        raise MeasureError(f"edge must be rise, fall or both, not {edge!r}")
    return t, v, idx


def crossings(t, v, level, edge="rise"):
    """Times at which v crosses level, by linear interpolation between samples."""
    t, v, idx = crossing_index(t, v, level, edge)
    v0, v1 = v[idx], v[idx + 1]
    return t[idx] + (level - v0) * (t[idx + 1] - t[idx]) / (v1 - v0)


def frequency(t, v, level=0.0, t_from=None, min_cycles=5):
    """Mean frequency of v from its rising crossings of level after t_from: slope of a line through the
    crossing times against their count (least squares), so one late edge does not bias it."""
    t, v = samples(t, v)
    tc = crossings(t, v, level, "rise")
    if t_from is not None:
        tc = tc[tc >= t_from]
    if len(tc) < min_cycles + 1:
        raise MeasureError(f"{len(tc)} rising crossings, fewer than the {min_cycles + 1} needed")
    k = np.arange(len(tc))
    period = np.polyfit(k, tc, 1)[0]
    if period <= 0:
        raise MeasureError("crossing times do not increase")
    return 1.0 / period


def envelope(t, v, t_from=None):
    """Peak of |v| in each cycle (between successive rising zero crossings): times and amplitudes."""
    t, v = samples(t, v)
    tc = crossings(t, v, 0.0, "rise")
    if t_from is not None:
        tc = tc[tc >= t_from]
    if len(tc) < 3:
        raise MeasureError("fewer than three cycles")
    amps = []
    for a, b in zip(tc[:-1], tc[1:]):
        sel = (t >= a) & (t <= b)
        if not np.any(sel):
            raise MeasureError("a cycle holds no sample: the time step is too coarse")
        amps.append(np.max(np.abs(v[sel])))
    return 0.5 * (tc[:-1] + tc[1:]), np.array(amps)


def _finite_edges(*edges):
    out = []
    for e in edges:
        e = np.asarray(e, dtype=float)
        if not np.all(np.isfinite(e)):
            raise MeasureError("an edge time is not finite")
        out.append(e)
    return out


def edge_errors(ref_edges, fb_edges, slips=False):
    """For each reference edge, the time of the nearest feedback edge less the reference edge's.

    Positive: the feedback edge is late. Reference edges with no feedback edge within half a reference period
    are an error (the loop has slipped or the feedback has stopped), unless slips=True (acquisition, where a
    slip is allowed and the nearest edge is taken however far)."""
    ref, fb = _finite_edges(ref_edges, fb_edges)
    if len(ref) < 2 or len(fb) < 1:
        raise MeasureError("too few edges to pair")
    half = 0.5 * np.median(np.diff(ref))
    j = np.searchsorted(fb, ref)
    errs = []
    for r, k in zip(ref, j):
        cands = [fb[i] for i in (k - 1, k) if 0 <= i < len(fb)]
        best = min(cands, key=lambda x: abs(x - r))
        if abs(best - r) > half and not slips:
            raise MeasureError(f"no feedback edge within half a period of the reference edge at {r:.4e} s")
        errs.append(best - r)
    return np.array(errs)


def lock_error(ref_edges, fb_edges, t_end, window=1e-6):
    """Largest |REF-to-FB edge error| over the last `window` seconds before t_end (seconds)."""
    ref, fb = _finite_edges(ref_edges, fb_edges)
    ref = ref[(ref >= t_end - window) & (ref <= t_end)]
    if len(ref) < 2:
        raise MeasureError(f"fewer than two reference edges in the last {window:g} s")
    errs = edge_errors(ref, fb)
    return float(np.max(np.abs(errs)))


def cycle_counts(vco_edges, fb_edges):
    """Number of VCO rising edges in each interval [FB edge k, FB edge k+1)."""
    vco, fb = _finite_edges(vco_edges, fb_edges)
    if len(fb) < 2:
        raise MeasureError("fewer than two feedback edges")
    if len(vco) == 0 or vco[0] > fb[0] or vco[-1] < fb[-1]:
        raise MeasureError("the VCO edges do not span the feedback edges")
    idx = np.searchsorted(vco, fb)
    return np.diff(idx)


def worst(values):
    """The value of largest magnitude, with its sign (the first such, if two tie)."""
    values = np.asarray(values, dtype=float)
    if values.size == 0:
        raise MeasureError("no values")
    return float(values[np.argmax(np.abs(values))])


def count_error(counts, n):
    """Worst (largest in magnitude, signed) of VCO cycles between feedback edges less N."""
    return worst(np.asarray(counts) - n)


def sample_at(t, v, times):
    """v interpolated at the given times, which must lie inside the waveform."""
    t, v = samples(t, v)
    times = np.atleast_1d(np.asarray(times, dtype=float))
    if np.any(times < t[0]) or np.any(times > t[-1]):
        raise MeasureError("a sample time lies outside the waveform")
    return np.interp(times, t, v)


def correction(v_start, v_end, cancel_sign):
    """Tuning-voltage move in the direction that cancels the phase error, in the units of v.

    cancel_sign: +1 where the error is cancelled by a rising tuning voltage, -1 where by a falling one.
    A move in the wrong direction comes out negative."""
    if cancel_sign not in (1, -1):
        raise MeasureError("cancel_sign must be +1 or -1")
    return float((v_end - v_start) * cancel_sign)


def cancel_sign(fb_late, kvco):
    """+1 where a rising tuning voltage cancels the error: a late feedback edge needs a faster VCO."""
    if kvco == 0 or not np.isfinite(kvco):
        raise MeasureError("the VCO gain is zero or not finite")
    return int(np.sign(kvco)) * (1 if fb_late else -1)


def average_power(t, i_supply, vdd, t_from, t_to):
    """Mean power drawn from a supply over [t_from, t_to], in watts. i_supply is the current of the
    ngspice voltage source (negative while it delivers power, as ngspice reports it)."""
    t, i = samples(t, i_supply)
    if not (t[0] <= t_from < t_to <= t[-1]):
        raise MeasureError("the averaging window lies outside the waveform")
    sel = (t >= t_from) & (t <= t_to)
    tt = np.concatenate([[t_from], t[sel], [t_to]])
    ii = np.concatenate([[np.interp(t_from, t, i)], i[sel], [np.interp(t_to, t, i)]])
    return float(-vdd * np.trapezoid(ii, tt) / (t_to - t_from))


def kvco_fit(vtune, freq, deg=3):
    """Polynomial fit of f(VTUNE) (coefficients, highest power first) and the gain df/dV at each point."""
    v = np.asarray(vtune, dtype=float)
    f = np.asarray(freq, dtype=float)
    if v.shape != f.shape or len(v) < deg + 1:
        raise MeasureError(f"{len(v)} points can't fit a polynomial of degree {deg}")
    if not (np.all(np.isfinite(v)) and np.all(np.isfinite(f))):
        raise MeasureError("a point is not finite")
    if len(np.unique(v)) != len(v):
        raise MeasureError("repeated tuning voltages")
    coef = np.polyfit(v, f, deg)
    return coef, np.polyval(np.polyder(coef), v)


def spread_pct(values):
    """Half the range of values as a share of their mean, in %: (max - min) / (max + min) * 100."""
    values = np.asarray(values, dtype=float)
    if values.size < 2:
        raise MeasureError("a spread needs two values")
    hi, lo = np.max(values), np.min(values)
    if hi + lo == 0:
        raise MeasureError("values average to zero")
    return float(100.0 * (hi - lo) / abs(hi + lo))


def invert(coef, f_target, v_lo, v_hi):
    """The tuning voltage in [v_lo, v_hi] at which the fitted f(VTUNE) equals f_target."""
    from scipy.optimize import brentq
    g = lambda x: np.polyval(coef, x) - f_target
    if g(v_lo) * g(v_hi) > 0:
        raise MeasureError(f"{f_target:.6e} Hz is outside the fit's range over {v_lo}..{v_hi} V")
    return float(brentq(g, v_lo, v_hi, xtol=1e-7))
