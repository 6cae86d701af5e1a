# ======================================================================================================================
# test_measure.py  benches/measure.py against known answers
# ======================================================================================================================
import numpy as np
import pytest

import make_cases as mc
import measure as ms
from measure import MeasureError

NS = 1e-9
PS = 1e-12
VDD = 1.2


# ---------------------------------------------------------------- crossings
def test_crossings_rise_and_fall(wave):
    w = wave("edges", ["v(a)"])
    rise = ms.crossings(w["time"], w["v(a)"], VDD / 2, "rise")
    fall = ms.crossings(w["time"], w["v(a)"], VDD / 2, "fall")
    # v(a) rises (50 %) at 1.013 + 4k ns and falls 1.5 ns later (make_cases.EDGES_*)
    assert rise == pytest.approx([1.013 * NS, 5.013 * NS, 9.013 * NS, 13.013 * NS, 17.013 * NS], abs=0.01 * PS)
    assert fall == pytest.approx([2.513 * NS, 6.513 * NS, 10.513 * NS, 14.513 * NS, 18.513 * NS], abs=0.01 * PS)


def test_crossings_both_are_sorted_and_alternate(wave):
    w = wave("edges", ["v(a)"])
    both = ms.crossings(w["time"], w["v(a)"], VDD / 2, "both")
    expect = sorted([(1.013 + 4 * k) * NS for k in range(5)] + [(2.513 + 4 * k) * NS for k in range(5)])
    assert both == pytest.approx(expect, abs=0.01 * PS)


def test_crossings_level_is_used(wave):
    # the 100 ps ramps pass 0.3 V (a quarter of VDD) 25 ps before the midpoint on a rise, 25 ps after on a fall
    w = wave("edges", ["v(a)"])
    rise = ms.crossings(w["time"], w["v(a)"], 0.3, "rise")
    fall = ms.crossings(w["time"], w["v(a)"], 0.3, "fall")
    assert rise[0] == pytest.approx(1.013 * NS - 25 * PS, abs=0.01 * PS)
    assert fall[0] == pytest.approx(2.513 * NS + 25 * PS, abs=0.01 * PS)


def test_crossings_bad_edge_name(wave):
    w = wave("edges", ["v(a)"])
    with pytest.raises(MeasureError):
        ms.crossings(w["time"], w["v(a)"], 0.6, "rising")


@pytest.mark.parametrize("t, v", [
    ([0, 1, 2], [0, 1]),                       # unequal lengths
    ([0, 1, 2, 3], [0, 1, 2]),                 # unequal lengths, the other way
    ([0, 1, 2], [0, np.nan, 1]),               # not finite
    ([0, 1, 2], [0, np.inf, 1]),
    ([0, np.nan, 2], [0, 1, 0]),               # time not finite
    ([0, 2, 1, 3], [0, 1, 0, 1]),              # time goes back
    ([0], [0]),                                # one sample
    ([], []),
])
def test_garbled_waveforms_are_refused(t, v):
    with pytest.raises(MeasureError):
        ms.crossings(t, v, 0.5, "rise")
    with pytest.raises(MeasureError):
        ms.sample_at(t, v, [0.5])


# ---------------------------------------------------------------- frequency, envelope
def test_frequency_of_sines(wave):
    w = wave("sine", ["v(outp)", "v(outn)"])
    assert ms.frequency(w["time"], w["v(outp)"]) == pytest.approx(mc.SINE_F, rel=1e-9)      # 3.875 GHz
    assert ms.frequency(w["time"], w["v(outn)"]) == pytest.approx(mc.SINE_F / 2, rel=1e-9)  # 1.9375 GHz
    assert ms.frequency(w["time"], w["v(outp)"], t_from=3 * NS) == pytest.approx(3.875e9, rel=1e-9)


def test_frequency_of_pulses_and_too_few_edges(wave):
    w = wave("edges", ["v(a)"])
    # five rising edges, 4 ns apart: 250 MHz; the default asks for six edges (five cycles)
    assert ms.frequency(w["time"], w["v(a)"], VDD / 2, min_cycles=4) == pytest.approx(250e6, rel=1e-9)
    with pytest.raises(MeasureError):
        ms.frequency(w["time"], w["v(a)"], VDD / 2)
    with pytest.raises(MeasureError):
        ms.frequency(w["time"], w["v(a)"], VDD / 2, t_from=6 * NS, min_cycles=3)   # three edges left
    with pytest.raises(MeasureError):
        ms.frequency(w["time"], w["v(a)"], 2.0, min_cycles=1)                          # never crosses


def test_frequency_ignores_a_level_it_never_crosses(wave):
    w = wave("sine", ["v(outp)"])
    with pytest.raises(MeasureError):
        ms.frequency(w["time"], w["v(outp)"], level=0.5)      # above the 0.3 V peak


def test_envelope_amplitudes_and_times(wave):
    w = wave("sine", ["v(outp)", "v(outn)"])
    t_mid, amp = ms.envelope(w["time"], w["v(outp)"])
    # rising zero crossings at k / f for k = 1..23 (t = 0 lies before the first sample): 22 cycles
    assert len(amp) == 22
    assert t_mid[0] == pytest.approx(1.5 / mc.SINE_F, abs=0.01 * PS)
    assert t_mid[-1] == pytest.approx(22.5 / mc.SINE_F, abs=0.01 * PS)
    # 0.3 V; the sampled peak is at most 0.3 * (1 - cos(pi / 40)) = 0.9 mV low
    assert amp == pytest.approx(np.full(22, 0.3), abs=1.0e-3)
    _, amp2 = ms.envelope(w["time"], w["v(outn)"])
    assert amp2 == pytest.approx(np.full(len(amp2), 0.15), abs=0.3e-3)


def test_envelope_too_few_cycles(wave):
    w = wave("sine", ["v(outp)"])
    k = 2 * mc.SINE_STEPS        # two cycles: at most two rising crossings
    with pytest.raises(MeasureError):
        ms.envelope(w["time"][:k], w["v(outp)"][:k])
    with pytest.raises(MeasureError):
        ms.envelope(w["time"], w["v(outp)"], t_from=21.5 / mc.SINE_F)     # crossings at 22/f, 23/f


# ---------------------------------------------------------------- edge errors and lock error
def test_edge_errors_signs():
    ref = np.array([8, 16, 24, 32]) * NS
    fb = ref + np.array([100, -200, 300, -50]) * PS
    assert ms.edge_errors(ref, fb) == pytest.approx(np.array([100, -200, 300, -50]) * PS, abs=1e-3 * PS)


def test_edge_errors_pick_the_nearest_feedback_edge_either_side():
    ref = np.array([8, 16, 24]) * NS
    # around 8 ns: the later FB edge is nearer; around 16 ns: the earlier one is
    fb = np.array([7.7, 8.1, 15.9, 16.3, 24.2]) * NS
    assert ms.edge_errors(ref, fb) == pytest.approx(np.array([100, -100, 200]) * PS, abs=1e-3 * PS)


def test_edge_errors_missing_feedback_and_too_few_edges():
    ref = np.array([8, 16, 24, 32]) * NS
    with pytest.raises(MeasureError):
        ms.edge_errors(ref, np.array([8.1, 16.1, 32.1]) * NS)      # none near 24 ns: a slipped cycle
    with pytest.raises(MeasureError):
        ms.edge_errors(ref, np.array([8.1, 16.1, 24.1]) * NS)      # feedback stopped before 32 ns
    with pytest.raises(MeasureError):
        ms.edge_errors(ref[:1], ref[:1])
    with pytest.raises(MeasureError):
        ms.edge_errors(ref, [])


def test_edge_errors_nan_reference_edge():
    ref = np.array([8, np.nan, 24, 32]) * NS
    with pytest.raises(MeasureError):
        ms.edge_errors(ref, np.array([8.1, 16.1, 24.1, 32.1]) * NS)


def test_edge_errors_nan_feedback_edge():
    ref = np.array([8, 16, 24, 32]) * NS
    with pytest.raises(MeasureError):
        ms.edge_errors(ref, np.array([8.1, np.nan, 24.1, 32.1]) * NS)


REFS = np.arange(1, 251) * 8 * NS          # 8 ns .. 2000 ns


def _fb(errs_ps):
    """FB edges: REF + 1 ps everywhere, except the given {ref index: error in ps}."""
    e = np.full(len(REFS), 1.0)
    for k, v in errs_ps.items():
        e[k] = v
    return REFS + e * PS


@pytest.mark.parametrize("errs, expect", [
    ({130: 12, 200: -5, 240: 3}, 12),      # positive, larger first
    ({130: 3, 200: -5, 249: 12}, 12),      # positive, larger last (the edge at t_end itself)
    ({130: -12, 200: 5}, 12),              # negative, larger first
    ({130: 5, 249: -12}, 12),              # negative, larger last
    ({100: 500, 200: -7}, 7),              # 500 ps at 808 ns lies before the last microsecond
])
def test_lock_error_largest_in_last_microsecond(errs, expect):
    assert ms.lock_error(REFS, _fb(errs), 2000 * NS) == pytest.approx(expect * PS, abs=1e-3 * PS)


def test_lock_error_window_and_t_end():
    fb = _fb({123: 30, 130: 12})            # 30 ps at 992 ns (before the last microsecond), 12 ps at 1048 ns
    assert ms.lock_error(REFS, fb, 2000 * NS) == pytest.approx(12 * PS, abs=1e-3 * PS)
    assert ms.lock_error(REFS, fb, 2000 * NS, window=1.012e-6) == pytest.approx(30 * PS, abs=1e-3 * PS)
    assert ms.lock_error(REFS, fb, 1500 * NS) == pytest.approx(30 * PS, abs=1e-3 * PS)


def test_lock_error_too_few_edges():
    with pytest.raises(MeasureError):
        ms.lock_error(REFS, _fb({}), 3100 * NS)           # no REF edge in the last microsecond
    with pytest.raises(MeasureError):
        ms.lock_error(REFS[:1], _fb({})[:1], 8 * NS)
    with pytest.raises(MeasureError):                       # feedback stopped at 1.5 us
        ms.lock_error(REFS, _fb({})[:187], 2000 * NS)


def test_lock_error_nan_edge():
    ref = np.array([8, np.nan, 24]) * NS
    with pytest.raises(MeasureError):
        ms.lock_error(ref, np.array([8.01, 16.01, 24.01]) * NS, 24 * NS)


# ---------------------------------------------------------------- cycle counts, worst, count error
def test_cycle_counts_half_open_intervals():
    vco = np.arange(0, 100) * 0.25 * NS + 0.01 * NS           # VCO rising edges
    fb = vco[[3, 33, 64, 94]] + 0.06 * NS                      # 30, 31, 30 VCO edges between FB edges
    assert list(ms.cycle_counts(vco, fb)) == [30, 31, 30]
    fb_on = vco[[3, 33, 64]]                                   # FB exactly on a VCO edge: [fb_k, fb_k+1)
    assert list(ms.cycle_counts(vco, fb_on)) == [30, 31]
    fb_mix = np.array([vco[3], vco[33] + 0.06 * NS, vco[64]])  # on, between, on: edges 3..33, then 34..63
    assert list(ms.cycle_counts(vco, fb_mix)) == [31, 30]


def test_cycle_counts_refused():
    vco = np.arange(0, 100) * 0.25 * NS
    with pytest.raises(MeasureError):
        ms.cycle_counts(vco, vco[[5]])                         # one FB edge
    with pytest.raises(MeasureError):
        ms.cycle_counts(vco[10:], vco[[5, 35]])                # VCO edges start after the first FB edge
    with pytest.raises(MeasureError):
        ms.cycle_counts(vco[:30], vco[[5, 35]])                # VCO stopped before the last FB edge
    with pytest.raises(MeasureError):
        ms.cycle_counts([], vco[[5, 35]])


def test_cycle_counts_nan_edge():
    vco = np.arange(0, 100) * 0.25 * NS
    vco[50] = np.nan
    with pytest.raises(MeasureError):
        ms.cycle_counts(vco, vco[[5, 35, 65]] + 0.01 * NS)


@pytest.mark.parametrize("values, expect", [
    ([3, -5, 2], -5), ([2, 3, -5], -5), ([-5, 3], -5),     # negative largest: middle, last, first
    ([5, -3, 1], 5), ([-3, 1, 5], 5),                      # positive largest: first, last
    ([-4, 4], -4), ([4, -4], 4),                           # a tie: the first
    ([0.5], 0.5),
])
def test_worst(values, expect):
    assert ms.worst(values) == expect


def test_worst_empty():
    with pytest.raises(MeasureError):
        ms.worst([])


@pytest.mark.parametrize("counts, expect", [
    ([30, 31, 30, 28], -2),       # negative larger, last
    ([28, 31, 30, 30], -2),       # negative larger, first
    ([30, 29, 30, 32], 2),        # positive larger, last
    ([32, 29, 30, 30], 2),        # positive larger, first
    ([30, 30, 30], 0),
    ([29, 31], -1), ([31, 29], 1),
])
def test_count_error(counts, expect):
    assert ms.count_error(np.array(counts), 30) == expect


def test_count_error_empty():
    with pytest.raises(MeasureError):
        ms.count_error(np.array([], dtype=int), 30)


# ---------------------------------------------------------------- sampling, correction sign
def test_sample_at(wave):
    w = wave("edges", ["v(a)"])
    # the rising ramp of v(a): 0 V at 0.963 ns, 1.2 V at 1.063 ns
    assert ms.sample_at(w["time"], w["v(a)"], [1.013 * NS, 1.038 * NS]) == pytest.approx([0.6, 0.9], abs=1e-5)
    assert ms.sample_at(w["time"], w["v(a)"], 2.0 * NS) == pytest.approx([1.2], abs=1e-6)
    with pytest.raises(MeasureError):
        ms.sample_at(w["time"], w["v(a)"], [1 * NS, 20.01 * NS])
    with pytest.raises(MeasureError):
        ms.sample_at(w["time"], w["v(a)"], -1 * PS)


@pytest.mark.parametrize("late, kvco, expect", [
    (True, 1.0e9, 1), (True, -1.0e9, -1), (False, 1.0e9, -1), (False, -1.0e9, 1),
    (np.bool_(True), 2.5e8, 1),
])
def test_cancel_sign(late, kvco, expect):
    assert ms.cancel_sign(late, kvco) == expect


@pytest.mark.parametrize("kvco", [0.0, np.nan, np.inf])
def test_cancel_sign_refused(kvco):
    with pytest.raises(MeasureError):
        ms.cancel_sign(True, kvco)


def test_correction():
    assert ms.correction(0.600, 0.608, 1) == pytest.approx(8e-3, abs=1e-12)
    assert ms.correction(0.600, 0.608, -1) == pytest.approx(-8e-3, abs=1e-12)
    assert ms.correction(0.608, 0.600, -1) == pytest.approx(8e-3, abs=1e-12)
    assert ms.correction(0.608, 0.600, 1) == pytest.approx(-8e-3, abs=1e-12)
    for bad in (0, 2, -2, 0.5):
        with pytest.raises(MeasureError):
            ms.correction(0.6, 0.608, bad)


def test_correction_sign_chain():
    # FB late, Kvco > 0, VTUNE rising: the right way, positive; the same with Kvco < 0: the wrong way, negative
    assert ms.correction(0.60, 0.61, ms.cancel_sign(True, 1.2e9)) > 0
    assert ms.correction(0.60, 0.61, ms.cancel_sign(True, -1.2e9)) < 0
    assert ms.correction(0.61, 0.60, ms.cancel_sign(False, 1.2e9)) > 0
    assert ms.correction(0.61, 0.60, ms.cancel_sign(False, -1.2e9)) < 0


# ---------------------------------------------------------------- power
@pytest.mark.parametrize("vdd, t0, t1, expect_mw", [
    # i(VDD) = -2 mA to 10 ns, a ramp to -6 mA at 12 ns, -6 mA after (make_cases.supply_current)
    (1.2, 5, 15, 1.2 * (2 * 5 + 4 * 2 + 6 * 3) / 10),      # 4.32 mW
    (1.2, 0, 20, 1.2 * (2 * 10 + 4 * 2 + 6 * 8) / 20),     # 4.56 mW: the whole waveform
    (1.2, 10.5, 11.5, 1.2 * 4.0),                          # inside the ramp, ends between samples
    (1.14, 0, 5, 1.14 * 2),                                # 2.28 mW
    (1.26, 13, 19.99, 1.26 * 6),
])
def test_average_power(wave, vdd, t0, t1, expect_mw):
    w = wave("edges", ["i(VDD)"])
    p = ms.average_power(w["time"], w["i(vdd)"], vdd, t0 * NS, t1 * NS)
    assert p == pytest.approx(expect_mw * 1e-3, rel=1e-6)


def test_average_power_window_refused(wave):
    w = wave("edges", ["i(VDD)"])
    for t0, t1 in [(5, 5), (15, 5), (-1, 5), (5, 20.1)]:
        with pytest.raises(MeasureError):
            ms.average_power(w["time"], w["i(vdd)"], 1.2, t0 * NS, t1 * NS)
    i = w["i(vdd)"].copy()
    i[100] = np.nan
    with pytest.raises(MeasureError):
        ms.average_power(w["time"], i, 1.2, 0, 10 * NS)
    with pytest.raises(MeasureError):
        ms.average_power(w["time"], i[:-1], 1.2, 0, 10 * NS)


# ---------------------------------------------------------------- Kvco fit, spread, inversion
V7 = np.linspace(0.15, 1.05, 7)


@pytest.mark.parametrize("coef", [
    [1e8, -2e8, 4e8, 3.70e9],        # rising f(VTUNE)
    [0.0, 1e8, -6e8, 3.90e9],        # falling f(VTUNE)
])
def test_kvco_fit_exact_cubic(coef):
    f = np.polyval(coef, V7)
    c, kv = ms.kvco_fit(V7, f)
    assert c == pytest.approx(coef, rel=1e-6, abs=1.0)
    a3, a2, a1, _ = coef
    assert kv == pytest.approx(3 * a3 * V7 ** 2 + 2 * a2 * V7 + a1, rel=1e-6)


def test_kvco_fit_linear():
    c, kv = ms.kvco_fit(V7, 3.8e9 - 5e8 * V7, deg=1)
    assert c == pytest.approx([-5e8, 3.8e9], rel=1e-9)
    assert kv == pytest.approx(np.full(7, -5e8), rel=1e-9)


def test_kvco_fit_refused():
    f = 3.8e9 + 5e8 * V7
    with pytest.raises(MeasureError):
        ms.kvco_fit(V7[:3], f[:3])                     # three points, cubic
    with pytest.raises(MeasureError):
        ms.kvco_fit(V7, f[:-1])                        # unequal lengths
    g = f.copy()
    g[2] = np.nan
    with pytest.raises(MeasureError):
        ms.kvco_fit(V7, g)
    v = V7.copy()
    v[3] = v[2]
    with pytest.raises(MeasureError):
        ms.kvco_fit(v, f)


@pytest.mark.parametrize("values, expect", [
    ([90, 110], 10.0), ([110, 90], 10.0), ([100, 95, 105], 5.0), ([-110, -90], 10.0), ([3, 1], 50.0),
])
def test_spread_pct(values, expect):
    assert ms.spread_pct(values) == pytest.approx(expect, rel=1e-12)


def test_spread_pct_refused():
    for bad in ([], [100], [-1, 1]):
        with pytest.raises(MeasureError):
            ms.spread_pct(bad)


@pytest.mark.parametrize("coef", [[1e8, -2e8, 4e8, 3.70e9], [0.0, 1e8, -6e8, 3.90e9]])
def test_invert(coef):
    v = ms.invert(coef, np.polyval(coef, 0.7), 0.05, 1.15)
    assert v == pytest.approx(0.7, abs=1e-6)
    with pytest.raises(MeasureError):
        ms.invert(coef, 10e9, 0.05, 1.15)


def test_edge_errors_slips_allowed_in_acquisition():
    # feedback period 8.6 ns against 8 ns: some reference edges have no feedback edge within 4 ns
    ref = np.arange(1, 12) * 8 * NS
    fb = np.arange(1, 12) * 8.6 * NS
    with pytest.raises(MeasureError):
        ms.edge_errors(ref, fb)
    e = ms.edge_errors(ref, fb, slips=True)
    # the nearest edge, however far: at the 8th reference edge (64 ns) the nearest feedback edge is 60.2 ns
    assert e[7] == pytest.approx(-3.8 * NS, abs=1e-15)
    # at the 6th (48 ns): 51.6 ns, more than half a period late
    assert e[5] == pytest.approx(3.6 * NS, abs=1e-15)
    assert e[0] == pytest.approx(0.6 * NS, abs=1e-15)
