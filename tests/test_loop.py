# ======================================================================================================================
# test_loop.py  Measurements and run control of benches/loop.py
# ======================================================================================================================
import sys
import types

import numpy as np
import pytest

import loop
import make_cases as mc
import measure as ms

NS = 1e-9
PS = 1e-12
VDD = 1.2
TEN_COLS = ["v(outp)", "v(outn)", "v(fb)", "v(ref_p)", "v(vtune)", "i(vdd)"]
SETTLE_COLS = ["v(ref_p)", "v(fb_p)", "v(vtune)", "v(x)"]

# f(VTUNE) cubics, highest power first: df/dV = 6e8 V^2 + 1e9 V - 3e8 is +5.2e8 Hz/V at 0.60 V and +5.5e8 at
# 0.62 V (the cases' VTUNE at the start), but -3e8 at 0 V; FIT_NEG is the same curve upside down.
FIT_POS = {"coef": np.array([2e8, 5e8, -3e8, 3.6e9])}
FIT_NEG = {"coef": -FIT_POS["coef"]}
T_EN = 8.5 * NS        # pump enabled 3.5 ns before the first REF edge at 12 ns
T_EN_BENCH = 8.0 * NS  # ten_cycles' choice: half a reference period before the first REF edge


def tv(n):
    return 1.0 / (n * 125e6)


# ---------------------------------------------------------------- analyse_ten
def test_ten_late_single_long_interval(wave):
    w = wave("ten_n30_late", TEN_COLS)
    r = loop.analyse_ten(w, VDD, 30, T_EN, FIT_POS)
    assert list(r["counts"]) == [30, 30, 30, 30, 31, 30, 30, 30, 30, 30]    # the 33 after the tenth is not seen
    assert r["count_err"] == 1
    # FB 100 ps late for the first five edges, then one VCO cycle (266.7 ps) later still
    assert r["errs"] == pytest.approx(np.array([100] * 5 + [100 + tv(30) / PS] * 6) * PS, abs=0.05 * PS)
    assert r["correction"] == pytest.approx(8e-3, abs=5e-6)        # VTUNE rose 8 mV, the way that cancels
    assert r["power"] == pytest.approx(6e-3, rel=1e-6)              # 1.2 V * 5 mA
    # VTUNE averaged over the two VCO cycles that end 0.5 ns before the first REF edge (12 ns)
    assert r["v_at"][0] == pytest.approx(0.60 + 1e5 * (11.5 * NS - tv(30)), abs=2e-8)


def test_ten_correction_sign_end_to_end(wave):
    # FB late, VTUNE rising: with Kvco > 0 that is the right way (positive), with Kvco < 0 the wrong way
    w = wave("ten_n30_late", TEN_COLS)
    assert loop.analyse_ten(w, VDD, 30, T_EN, FIT_POS)["correction"] == pytest.approx(8e-3, abs=5e-6)
    assert loop.analyse_ten(w, VDD, 30, T_EN, FIT_NEG)["correction"] == pytest.approx(-8e-3, abs=5e-6)
    # FB early, VTUNE falling: right way with Kvco > 0, wrong way with Kvco < 0
    w = wave("ten_n31_tie", TEN_COLS)
    assert loop.analyse_ten(w, VDD, 31, T_EN_BENCH, FIT_POS)["correction"] == pytest.approx(8e-3, abs=5e-6)
    assert loop.analyse_ten(w, VDD, 31, T_EN_BENCH, FIT_NEG)["correction"] == pytest.approx(-8e-3, abs=5e-6)


def test_ten_late_with_the_bench_enable_time(wave):
    w = wave("ten_n30_late", TEN_COLS)
    r = loop.analyse_ten(w, VDD, 30, T_EN_BENCH, FIT_POS)
    assert list(r["counts"]) == [30, 30, 30, 30, 31, 30, 30, 30, 30, 30]
    assert r["count_err"] == 1
    assert r["correction"] == pytest.approx(8e-3, abs=5e-6)


def test_ten_short_first_long_later_tie(wave):
    # N - 1 at interval 1, N + 1 at interval 6 (and a 28 after the tenth, not seen): equal magnitude, the
    # first is reported (measure.worst's rule)
    w = wave("ten_n31_tie", TEN_COLS)
    r = loop.analyse_ten(w, VDD, 31, T_EN_BENCH, FIT_POS)
    assert list(r["counts"]) == [31, 30, 31, 31, 31, 31, 32, 31, 31, 31]
    assert r["count_err"] == -1
    assert r["errs"][0] == pytest.approx(-100 * PS, abs=0.05 * PS)
    assert r["errs"][2] == pytest.approx(-100 * PS - tv(31), abs=0.05 * PS)
    assert r["power"] == pytest.approx(6e-3, rel=1e-6)


def test_ten_long_first_larger_short_later(wave):
    # N + 1 at interval 2, N - 2 at interval 7: the larger (negative) one, last, is reported
    w = wave("ten_n31_neg", TEN_COLS)
    r = loop.analyse_ten(w, VDD, 31, T_EN_BENCH, FIT_POS)
    assert list(r["counts"]) == [31, 31, 32, 31, 31, 31, 31, 29, 31, 31]
    assert r["count_err"] == -2
    assert r["errs"][3] == pytest.approx(-100 * PS + tv(31), abs=0.05 * PS)
    assert r["errs"][8] == pytest.approx(-100 * PS - tv(31), abs=0.05 * PS)


def test_ten_wrong_n_is_seen(wave):
    # the same waveform judged against N = 31 instead of 30: every interval is one short
    w = wave("ten_n30_late", TEN_COLS)
    assert loop.analyse_ten(w, VDD, 31, T_EN, FIT_POS)["count_err"] == -1


def _cut(w, t_stop):
    k = w["time"] <= t_stop
    return {c: v[k] for c, v in w.items()}


def test_ten_too_few_edges(wave):
    w = wave("ten_n30_late", TEN_COLS)
    with pytest.raises(ms.MeasureError):            # the run ends before the eleventh REF edge (92 ns)
        loop.analyse_ten(_cut(w, 85 * NS), VDD, 30, T_EN, FIT_POS)
    w2 = dict(w)
    w2["v(fb)"] = np.where(w["time"] > 60 * NS, 0.0, w["v(fb)"])     # the divider stops
    with pytest.raises(ms.MeasureError):
        loop.analyse_ten(w2, VDD, 30, T_EN, FIT_POS)
    w3 = dict(w)
    w3["v(outp)"] = np.where(w["time"] > 60 * NS, 0.9, w["v(outp)"])  # the VCO stops
    w3["v(outn)"] = np.where(w["time"] > 60 * NS, 0.9, w["v(outn)"])
    with pytest.raises(ms.MeasureError):
        loop.analyse_ten(w3, VDD, 30, T_EN, FIT_POS)


def test_ten_not_finite(wave):
    w = wave("ten_n30_late", TEN_COLS)
    for col in ("i(vdd)", "v(outp)", "v(fb)"):
        w2 = dict(w)
        w2[col] = w[col].copy()
        w2[col][1500] = np.nan
        with pytest.raises(ms.MeasureError):
            loop.analyse_ten(w2, VDD, 30, T_EN, FIT_POS)


def test_mean_before():
    t = np.linspace(0, 10e-9, 10001)
    v = 0.6 + 0.01 * np.sin(2 * np.pi * 7.75e9 * t) + 1e5 * t
    m = loop.mean_before(t, v, [5e-9, 8e-9], 4 / 7.75e9)          # four ripple periods: the ripple averages out
    assert m == pytest.approx(0.6 + 1e5 * (np.array([5e-9, 8e-9]) - 2 / 7.75e9), abs=2e-7)
    with pytest.raises(ms.MeasureError):
        loop.mean_before(t, v, [0.2e-9], 0.5e-9)
    with pytest.raises(ms.MeasureError):
        loop.mean_before(t, v, [11e-9], 0.5e-9)


def test_ten_flat_fit_refused(wave):
    w = wave("ten_n30_late", TEN_COLS)
    with pytest.raises(ms.MeasureError):
        loop.analyse_ten(w, VDD, 30, T_EN, {"coef": np.array([0.0, 0.0, 0.0, 3.75e9])})


# ---------------------------------------------------------------- analyse_settling
def expected_error(name, t):
    """The FB-REF error written into the case, restated here: held, then e_f + (e0 - e_f) exp(-(t - t_rel)/tau)."""
    e0, ef, tau, _, _ = mc.SETTLE[name]
    return ef + (e0 - ef) * np.exp(-(t - 50 * NS) / tau)


@pytest.mark.parametrize("name, lock_ps, err0_ps, settled_ns, vtune_end", [
    # -1 ns -> +7 ps, tau 100 ns: |err| > 25 ps up to t_rel + 344.9 ns, so the last such REF edge is 392 ns
    # (err -25.9 ps) and the next, 400 ns, is 350 ns after the release; err at the first REF edge after
    # t_rel + TREF (64 ns): 7 - 1007 exp(-0.14) = -868.44 ps
    ("settle_early", 7.0, -868.44, 350.0, 0.65),
    # +1 ns -> -9 ps, tau 120 ns: last |err| > 25 ps at 456 ns (+25.25 ps), next 464 ns: 414 ns after release;
    # err at 64 ns: -9 + 1009 exp(-14 / 120) = +888.89 ps
    ("settle_late", 9.0, 888.89, 414.0, 0.56),
])
def test_settling(wave, name, lock_ps, err0_ps, settled_ns, vtune_end):
    w = wave(name, SETTLE_COLS)
    r = loop.analyse_settling(w, VDD, mc.SETTLE_T_REL, mc.SETTLE_T_END)
    assert r["lock_err"] == pytest.approx(lock_ps * PS, abs=0.01 * PS)
    assert len(r["t_ref"]) == 249                               # 64, 72, ..., 2048 ns
    assert r["t_ref"][0] == pytest.approx(64 * NS, abs=0.01 * PS)
    assert r["t_ref"][-1] == pytest.approx(2048 * NS, abs=0.01 * PS)
    assert r["err"][0] == pytest.approx(err0_ps * PS, abs=0.01 * PS)
    assert r["err"] == pytest.approx(expected_error(name, r["t_ref"]), abs=0.01 * PS)
    assert r["t_settled"] == pytest.approx(settled_ns * NS, abs=0.01 * PS)
    assert r["vtune_end"] == pytest.approx(vtune_end, abs=2e-6)


def test_settling_never_within_25ps(wave):
    # settles to +40 ps: the lock error is 40 ps and no settling time may come out as a number
    w = wave("settle_never", SETTLE_COLS)
    try:
        r = loop.analyse_settling(w, VDD, mc.SETTLE_T_REL, mc.SETTLE_T_END)
    except ms.MeasureError:
        return
    assert r["lock_err"] == pytest.approx(40 * PS, abs=0.01 * PS)
    assert not np.isfinite(r["t_settled"])


def test_settling_lock_window_is_the_last_microsecond(wave):
    # a run cut at 1.05 us: its last microsecond, 50 ns .. 1.05 us, holds the first edges after the release
    w = wave("settle_early", SETTLE_COLS)
    r = loop.analyse_settling(_cut(w, 1050 * NS), VDD, mc.SETTLE_T_REL, 1050 * NS)
    # largest |err| over REF edges in [50 ns, 1050 ns] after t_rel + TREF: the first one, 868.44 ps
    assert r["lock_err"] == pytest.approx(868.44 * PS, abs=0.01 * PS)


def test_settling_refused(wave):
    w = wave("settle_early", SETTLE_COLS)
    w2 = dict(w)
    w2["v(fb_p)"] = np.where(w["time"] > 1500 * NS, 0.0, w["v(fb_p)"])     # feedback stops
    with pytest.raises(ms.MeasureError):
        loop.analyse_settling(w2, VDD, mc.SETTLE_T_REL, mc.SETTLE_T_END)
    with pytest.raises(ms.MeasureError):                                    # no REF edge after release + TREF
        loop.analyse_settling(w, VDD, 2045 * NS, mc.SETTLE_T_END)
    w3 = dict(w)
    w3["v(fb_p)"] = w["v(fb_p)"].copy()
    w3["v(fb_p)"][700] = np.nan
    with pytest.raises(ms.MeasureError):
        loop.analyse_settling(w3, VDD, mc.SETTLE_T_REL, mc.SETTLE_T_END)


# ---------------------------------------------------------------- band placement
def band_table(steps=(52e6, 48e6, 55e6, 50e6, 47e6, 53e6, 49e6), f0=4.0e9):
    f = [f0]
    for s in steps:
        f.append(f[-1] - s)
    return f


def placed(target, first, table=None):
    table = table or band_table()
    asked = []

    def measure(b):
        asked.append(b)
        return table[b]
    band, fmid = loop.place_band(measure, target, first)
    return band, fmid, asked


@pytest.mark.parametrize("target, first, band", [
    (3.875e9, 0, 2),        # bands 2 (3.900) and 3 (3.845): 25 MHz above, 30 below
    (3.875e9, 6, 2),        # the same from the other side
    (3.872e9, 3, 3),        # band 2 is 28 MHz above, band 3 27 below
    (3.750e9, 5, 5),        # band 4 (3.795) 45 above, band 5 (3.748) 2 below
    (3.750e9, 0, 5),
])
def test_place_band_nearest(target, first, band):
    b, fmid, asked = placed(target, first)
    table = band_table()
    assert b == band
    assert abs(table[b] - target) == min(abs(f - target) for f in table)
    assert len(asked) == len(set(asked)) and len(asked) <= 4
    assert {b - 1, b} <= set(asked) or {b, b + 1} <= set(asked)


def test_place_band_ends():
    assert placed(4.2e9, 3)[0] == 0           # above every band: band 0
    assert placed(3.5e9, 3)[0] == 7           # below every band: band 7
    assert placed(3.5e9, 3)[2][-1] == 7


def test_place_band_tie_takes_lower_code():
    table = [4.0e9 - 50e6 * b for b in range(8)]
    assert placed(3.875e9, 2, table)[0] == 2  # 25 MHz from band 2 and from band 3


def test_place_band_refuses_garbage():
    table = band_table()
    table[3] = table[1]                       # f rises from band 2 to band 3
    with pytest.raises(ms.MeasureError):
        placed(3.87e9, 2, table)
    table = band_table()
    table[3] = float("nan")
    with pytest.raises(ms.MeasureError):
        placed(3.87e9, 3, table)


# ---------------------------------------------------------------- VTUNE load and the accumulator's expressions
def test_load_figures():
    v = np.linspace(0.25, 0.95, 7)
    c_vco = 1.5e-12 - 1.6e-12 * (v - 0.6) + 0.5e-12 * (v - 0.6) ** 2
    r = loop.load_figures(v, np.full(7, 1 / 17.5e3), c_vco + 0.65e-12, np.full(7, 0.65e-12))
    assert r["r3"] == pytest.approx(17.5e3, rel=1e-9)
    assert r["c_vco"] == pytest.approx(c_vco, rel=1e-9)
    assert np.polyval(r["coef"], 0.6) == pytest.approx(1.5e-12, rel=1e-6)
    assert r["resid"] < 1e-18
    with pytest.raises(ms.MeasureError):      # chip and lone filter swapped: a negative VCO load
        loop.load_figures(v, np.full(7, 1 / 17.5e3), np.full(7, 0.65e-12), c_vco + 0.65e-12)
    with pytest.raises(ms.MeasureError):
        loop.load_figures(v[:6], np.full(7, 1e-4), c_vco, c_vco)
    bad = c_vco.copy()
    bad[2] = np.nan
    with pytest.raises(ms.MeasureError):
        loop.load_figures(v, np.full(7, 1e-4), bad + 1e-12, np.full(7, 1e-12))


def spice_eval(text, v):
    return eval(text.replace("v(vtune)", repr(float(v))).replace("^", "**"), {"min": min, "max": max})


def test_charge_expression_differentiates_to_c():
    c = np.array([3.2e-12, -5.8e-12, 1.2e-12, 2.2e-12])
    q = loop.charge_coefficients(c)
    assert np.polyval(q, 0.0) == 0.0
    for v in (0.3, 0.6, 0.9):
        dq = (np.polyval(q, v + 1e-6) - np.polyval(q, v - 1e-6)) / 2e-6
        assert dq == pytest.approx(np.polyval(c, v), rel=1e-6)
        assert spice_eval(loop.poly_text(q, "v(vtune)"), v) == pytest.approx(np.polyval(q, v), rel=1e-9)


FIT = {"coef": np.array([6.0e8, -3.0e8, 3.82e9]), "lo": 0.55, "hi": 0.69}


@pytest.mark.parametrize("v", [0.3, 0.55, 0.6, 0.69, 0.9])
def test_accumulator_f_text_and_function_agree(v):
    assert spice_eval(loop.accumulator_f_text(FIT), v) == pytest.approx(float(loop.accumulator_f(FIT, v)), rel=1e-12)


def test_accumulator_f_tangents_outside_span():
    k_hi = 2 * 6.0e8 * 0.69 - 3.0e8
    assert loop.accumulator_f(FIT, 0.79) == pytest.approx(np.polyval(FIT["coef"], 0.69) + 0.1 * k_hi, rel=1e-12)
    k_lo = 2 * 6.0e8 * 0.55 - 3.0e8
    assert loop.accumulator_f(FIT, 0.45) == pytest.approx(np.polyval(FIT["coef"], 0.55) - 0.1 * k_lo, rel=1e-12)
    assert loop.accumulator_f(FIT, 0.6) == pytest.approx(np.polyval(FIT["coef"], 0.6), rel=1e-12)


# ---------------------------------------------------------------- staircase
@pytest.mark.parametrize("v0, v1, tau", [(0.60, 0.65, 37e-9), (0.60, 0.55, 30e-9), (0.55, 0.69, 40e-9)])
def test_overdrive_lands_a_single_pole_on_target(v0, v1, tau):
    level, t_od = loop.overdrive(v0, v1, tau, 0.05, 1.15)
    vt = level + (v0 - level) * np.exp(-t_od / tau)
    assert vt == pytest.approx(v1, abs=1e-9)
    assert t_od < tau


def test_overdrive_cut_at_the_rail():
    level, t_od = loop.overdrive(0.60, 0.90, 37e-9, 0.05, 1.15)
    assert level == pytest.approx(1.15)
    assert 1.15 + (0.60 - 1.15) * np.exp(-t_od / 37e-9) == pytest.approx(0.90, abs=1e-9)
    assert loop.overdrive(0.6, 0.6, 37e-9, 0.05, 1.15) == (0.6, 0.0)


def stair_wave(f, vtune, t_stop=20e-9, steps=40):
    t = np.arange(int(t_stop * f * steps)) / (f * steps) + 0.25 / (f * steps)
    s = 0.2 * np.sin(2 * np.pi * f * t)
    return {"time": t, "v(outp)": 1.2 + s, "v(outn)": 1.2 - s, "v(vtune)": vtune(t)}


def test_window_point():
    w = stair_wave(3.86e9, lambda t: 0.60 + 1e6 * (t - 10e-9))   # VTUNE ramp through 0.60 V at 10 ns
    v, f = loop.window_point(w, 7e-9, 13e-9)
    assert f == pytest.approx(3.86e9, rel=1e-6)
    assert v == pytest.approx(0.60, abs=1e-5)
    v, f = loop.window_point(w, 12e-9, 18e-9)
    assert v == pytest.approx(0.605, abs=1e-5)


def test_window_point_refuses_a_stopped_vco():
    w = stair_wave(3.86e9, lambda t: 0.6 + 0 * t)
    w["v(outp)"] = np.where(w["time"] > 10e-9, 1.2, w["v(outp)"])
    w["v(outn)"] = np.where(w["time"] > 10e-9, 1.2, w["v(outn)"])
    with pytest.raises(ms.MeasureError):
        loop.window_point(w, 7e-9, 13e-9)
    with pytest.raises(ms.MeasureError):
        loop.window_point(w, 25e-9, 31e-9)


def test_stair_levels():
    assert loop.stair_levels(0.6, 0.62, 0.25, 0.95) == [0.55, 0.67]
    assert loop.stair_levels(0.6, 0.70, 0.25, 0.95) == [0.55, 0.7, 0.75]
    assert loop.stair_levels(0.6, 0.48, 0.25, 0.95) == [0.65, 0.48, 0.43]
    assert loop.stair_levels(0.6, 0.2, 0.25, 0.95) == [0.65, 0.25]       # the lock point below the window


def test_fit_landing():
    coef = np.array([6.0e8, -3.0e8, 3.82e9])
    pts = [(v, np.polyval(coef, v)) for v in (0.60, 0.55, 0.69)]
    r = loop.fit_landing(pts, 31)
    assert r["coef"] == pytest.approx(coef, rel=1e-6)
    assert np.polyval(coef, r["v_lock"]) == pytest.approx(3.875e9, rel=1e-9)
    assert r["kvco"] == pytest.approx(2 * 6.0e8 * r["v_lock"] - 3.0e8, rel=1e-6)
    assert (r["lo"], r["hi"]) == (0.55, 0.69)
    with pytest.raises(ms.MeasureError):      # 3.75 GHz is below the points
        loop.fit_landing(pts, 30)
    with pytest.raises(ms.MeasureError):      # f falls with VTUNE
        loop.fit_landing([(v, -f + 7.75e9) for v, f in pts], 31)


# ---------------------------------------------------------------- settling run control
def test_settled_from_and_held():
    t = np.arange(10) * 1e-7
    err = np.array([900, 300, 40, 20, -30, 10, 5, -8, 3, 2]) * PS
    assert loop.settled_from(t, err) == pytest.approx(5e-7)
    assert loop.held(t, err, hold=4e-7)
    assert not loop.held(t, err, hold=5e-7)
    assert loop.settled_from(t, err[::-1]) != loop.settled_from(t, err[::-1])   # last edge outside: nan
    assert not loop.held(t, err[::-1], hold=1e-7)
    assert loop.settled_from(t, np.zeros(10)) == 0.0
    with pytest.raises(ms.MeasureError):
        loop.settled_from(t, err[:5])


def test_error_sequence_from_the_first_edge_after_release(wave):
    w = wave("settle_late", SETTLE_COLS)
    t_ref, err = loop.error_sequence(w, VDD, mc.SETTLE_T_REL)
    assert t_ref[0] == pytest.approx(56 * NS, abs=0.01 * PS)
    assert err[0] == pytest.approx(expected_error("settle_late", 56 * NS), abs=0.01 * PS)
    assert err == pytest.approx(expected_error("settle_late", t_ref), abs=0.01 * PS)


# ---------------------------------------------------------------- step error against the model
def test_step_error_pct():
    sim = np.array([1000, 600, 200, -50, -20, 0]) * PS
    model = np.array([1000, 620, 150, -40, -20, 0]) * PS
    assert loop.step_error_pct(sim, model) == pytest.approx(5.0)          # 50 ps at the third edge
    assert loop.step_error_pct(model, sim) == pytest.approx(5.0)
    late = model.copy()
    late[5] = 120 * PS                                                    # the largest last
    assert loop.step_error_pct(sim, late) == pytest.approx(12.0)
    assert loop.step_error_pct(sim, sim * 0.5) == pytest.approx(50.0)     # half the response
    assert loop.step_error_pct(sim, -sim) == pytest.approx(200.0)         # sign swapped


def test_step_error_refused():
    a = np.array([1e-9, 5e-10, 0.0])
    with pytest.raises(ms.MeasureError):
        loop.step_error_pct(a, a[:2])
    with pytest.raises(ms.MeasureError):
        loop.step_error_pct(a, np.array([1e-9, np.nan, 0.0]))
    with pytest.raises(ms.MeasureError):
        loop.step_error_pct(a[:1], a[:1])


def fake_model(monkeypatch, lock):
    package = types.ModuleType("model")
    package.lock = lock
    monkeypatch.setitem(sys.modules, "model", package)
    monkeypatch.setitem(sys.modules, "model.lock", lock)


def test_model_step_response_missing_or_wrong(monkeypatch):
    fake_model(monkeypatch, types.ModuleType("model.lock"))
    with pytest.raises(loop.Missing):
        loop.model_step_response({}, "filter", 31, 2, 0.6, 1e-9, 5, 0.6)
    lock = types.ModuleType("model.lock")
    lock.step_response = lambda params, tail, n, band, vtune0, step, edges, v_c1: np.zeros(edges - 1)
    fake_model(monkeypatch, lock)
    with pytest.raises(ms.MeasureError):
        loop.model_step_response({}, "filter", 31, 2, 0.6, 1e-9, 5, 0.6)

    def refuses(params, tail, n, band, vtune0, step, edges, v_c1):
        raise ValueError("vco.f_hz.filter[0]: needs at least two finite numbers")
    lock.step_response = refuses
    with pytest.raises(loop.Missing):
        loop.model_step_response({}, "filter", 31, 2, 0.6, 1e-9, 5, 0.6)


def test_model_step_response_passes_its_arguments(monkeypatch):
    seen = {}

    def step_response(params, tail, n, band, vtune0, step, edges, v_c1):
        seen.update(tail=tail, n=n, band=band, vtune0=vtune0, step=step, v_c1=v_c1)
        return step * 0.5 ** np.arange(edges)
    lock = types.ModuleType("model.lock")
    lock.step_response = step_response
    fake_model(monkeypatch, lock)
    out = loop.model_step_response({"corner": "tt"}, "fallback", 30, 4, 0.57, 1.01e-9, 4, 0.59)
    assert out == pytest.approx([1.01e-9, 0.505e-9, 0.2525e-9, 0.12625e-9])
    assert seen == dict(tail="fallback", n=30, band=4, vtune0=0.57, step=1.01e-9, v_c1=0.59)


# ---------------------------------------------------------------- PFD timing in lock
PFD_COLS = ["v(ref)", "v(up)", "v(dn)"]


def test_pfd_timing(wave):
    # UP 70 -> 410 ps, DN 100 -> 420 ps after REF: both high from 100 to 410 ps
    w = wave("pfd", PFD_COLS)
    w["v(ref_p)"] = w["v(ref)"]
    overlap, delay = loop.pfd_timing(w, VDD, 0.0)
    assert overlap == pytest.approx(310 * PS, abs=0.05 * PS)
    assert delay == pytest.approx(70 * PS, abs=0.05 * PS)
    w["v(up)"], w["v(dn)"] = w["v(dn)"], w["v(up)"]
    overlap, delay = loop.pfd_timing(w, VDD, 0.0)
    assert overlap == pytest.approx(310 * PS, abs=0.05 * PS)
    assert delay == pytest.approx(100 * PS, abs=0.05 * PS)


def test_pfd_timing_needs_pulses(wave):
    w = wave("pfd", PFD_COLS)
    w["v(ref_p)"] = w["v(ref)"]
    w["v(dn)"] = np.zeros_like(w["v(dn)"])
    with pytest.raises(ms.MeasureError):
        loop.pfd_timing(w, VDD, 0.0)


# ---------------------------------------------------------------- REF placement in the whole-chip runs
def test_check_repeat():
    first = np.array([3.1, 11.1]) * NS
    assert loop.check_repeat(first, first + 0.5 * PS) == pytest.approx(0.5 * PS)
    with pytest.raises(ms.MeasureError):
        loop.check_repeat(first, first + 5 * PS)
    with pytest.raises(ms.MeasureError):
        loop.check_repeat(first, [])


def test_chip_deck_sources_from_the_start(monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    nodes = {"xtop.a": 0.5}
    held = loop.chip_deck(2, 1, 31, nodes, 0.58, 0.6, ["v(fb)"])
    assert "Vref refi 0 pulse(0 1.2 1 30p" in held and "Vcpen cpen 0 pwl(0 0 1 0)" in held
    placed = loop.chip_deck(2, 1, 31, nodes, 0.58, 0.6, ["v(fb)"], ref_delay=16.2e-9,
                            cpen=f"pwl({loop.cpen_pwl(1.2, 20.2e-9)})")
    assert "pulse(0 1.2 1.62e-08 30p" in placed and "Vcpen cpen 0 pwl(0 0 2.02e-08 0 2.022e-08 1.2 1 1.2)" in placed


def test_place_ref():
    tv = 1 / 3.875e9
    delay, t_en, t_fb = loop.place_ref([1.1e-9, 7.1e-9], tv, 31, 12e-9, 100 * PS, 30 * PS)
    assert t_fb == pytest.approx(7.1e-9 + 2 * 31 * tv)         # one period on would leave REF's first edge past
    t_ref1 = t_fb - 8e-9 - 130 * PS
    assert delay == pytest.approx(t_ref1 - 15 * PS)             # the ideal pulse's delay (30 ps ramp)
    assert t_en == pytest.approx(t_ref1 + 4e-9)
    assert t_ref1 > 12.5e-9
    delay2, _, t_fb2 = loop.place_ref([7.1e-9], tv, 31, 5e-9, 100 * PS, 30 * PS)
    assert t_fb2 == pytest.approx(7.1e-9 + 31 * tv)
    with pytest.raises(ms.MeasureError):
        loop.place_ref([], tv, 31, 12e-9, 100 * PS, 30 * PS)


def test_check_start():
    loop.check_start(0.6320, 0.6336, 95 * PS, 100 * PS)
    with pytest.raises(ms.MeasureError):
        loop.check_start(0.6400, 0.6336, 100 * PS, 100 * PS)
    with pytest.raises(ms.MeasureError):
        loop.check_start(0.6336, 0.6336, 130 * PS, 100 * PS)
    with pytest.raises(ms.MeasureError):
        loop.check_start(0.6336, 0.6336, -100 * PS, 100 * PS)


# ---------------------------------------------------------------- netlist and log parsing
LF_TEXT = """
* a filter
.subckt lf VCP VTUNE VSS
XR1 VCP nz VSS rppd w=1u l=20.04u b=0 $ R1
XC1A nz VSS cap_cmim w=138.9u l=138.9u $ C1 part
XC1B nz VSS cap_cmim w=138.9u l=138.9u
XC2 VCP VSS cap_cmim w=49.9u l=49.9u
XR3 VCP VTUNE VSS rppd w=1u l=67.9u b=0
XC3 VTUNE VSS cap_cmim w=20u l=20u
Cwvt VTUNE VSS 40f
.ends lf
"""


def test_lf_devices():
    g = loop.lf_devices(LF_TEXT)
    assert g["R1"] == ["rppd w=1u l=20.04u b=0"]
    assert g["C1"] == ["cap_cmim w=138.9u l=138.9u"] * 2
    assert g["R3"] == ["rppd w=1u l=67.9u b=0"]
    assert len(g["C2"]) == len(g["C3"]) == 1
    with pytest.raises(loop.sr.SimError):
        loop.lf_devices(LF_TEXT.replace("XC3 ", "XC9 "))
    with pytest.raises(loop.sr.SimError):
        loop.lf_devices(LF_TEXT.replace(".subckt lf", ".subckt lf2"))


def test_parse_nodes():
    text = ("b0 = 0.0000000000e+00\nvtune = 6.0001e-01\nxtop.xbias.vp = 5.7658e-01\n"
            "n.xtop.xbias.xma1.nsg13_lv_nmos#gp = 5.98e-01\nl.xtop.xcoil.l1#branch = -1.2e-03\nnonsense line\n")
    assert loop.parse_nodes(text) == {"b0": 0.0, "vtune": 0.60001, "xtop.xbias.vp": 0.57658}
    lines = loop.nodeset_lines(loop.parse_nodes(text), skip=("vtune",)).splitlines()
    assert lines == [".nodeset v(xtop.xbias.vp)=0.57658"]


@pytest.mark.parametrize("text, value", [("44n", 44e-9), ("4.4e-8", 4.4e-8), ("1u", 1e-6), ("2.5meg", 2.5e6),
                                         ("50ns", 50e-9), ("3", 3.0)])
def test_spice_number(text, value):
    assert loop.spice_number(text) == pytest.approx(value, rel=1e-12)


def test_spice_number_refused():
    with pytest.raises(ms.MeasureError):
        loop.spice_number("abc")


def test_pause_is_no_error():
    assert loop.sr._errors("doAnalyses: pause requested\ntran simulation interrupted\n") == []
    bad = loop.sr._errors("doAnalyses: TRAN:  Timestep too small; time = 1e-7\n")
    assert len(bad) == 1
    stale = ("Note: Source stepping completed\n7 : condition met: stop  when time > 5e-08\n"
             "doAnalyses: Too many iterations without convergence\ntran simulation interrupted\n")
    assert len(loop.sr._errors(stale)) == 1
    assert loop.sr._errors(loop.sr.without_stop_report(stale)) == []
    real = "doAnalyses: Too many iterations without convergence\n7 : condition met: stop  when time > 5e-08\n"
    assert len(loop.sr._errors(loop.sr.without_stop_report(real))) == 1


# ---------------------------------------------------------------- block figures
def test_block_figures_keys():
    fit = {"coef": FIT["coef"], "lo": 0.55, "hi": 0.69, "vts": np.array([0.55, 0.6, 0.69]),
           "f": np.array([3.84e9, 3.86e9, 3.90e9])}
    load = {"vtune": np.linspace(0.25, 0.95, 7), "coef": np.array([0.0, 0.0, -1.6e-12, 2.46e-12])}
    pump = dict(vcp_v=[0.25, 0.95], up_a=[150e-6, 151e-6], dn_a=[149e-6, 150e-6], charge_v=[0.35, 0.6, 0.85],
                charge_c=[2e-15, 1e-15, 5e-15], v_th=0.6, r_th=30.0)
    lf = dict(R1=5.2e3, C1=116e-12, C2=3.7e-12, R3=17.5e3, C3=0.6e-12)
    p = loop.block_figures("tt", "test", 1.2, 0.6, "filter", 2, fit, load, 31, 31, True, pump, (300e-12, 70e-12), lf)
    assert loop.check_block_figures(p) is p
    assert p["vco"]["f_hz"]["fallback"] == [None] * 8
    assert p["vco"]["f_hz"]["filter"][2][p["vco"]["vtune_v"].index(0.6)] == pytest.approx(np.polyval(FIT["coef"], 0.6))
    assert p["vco"]["vtune_v"][0] == 0.25 and p["vco"]["vtune_v"][-1] == 0.95
    assert p["filter"]["c_vtune_f"]["c_f"][3] == pytest.approx(1.5e-12)
    assert p["pfd"] == {"reset_s": 300e-12, "delay_s": 70e-12}
    del p["pump"]
    with pytest.raises(ms.MeasureError):
        loop.check_block_figures(p)


def test_path_offset(wave):
    # before release settle_late's FB is 1 ns late; an accumulator held at -0.1 cycle (0.8 ns) leaves 0.2 ns
    w = wave("settle_late", SETTLE_COLS)
    cut = {k: v[w["time"] < 49.5 * NS] for k, v in w.items()}
    assert loop.path_offset(cut, VDD, -0.1) == pytest.approx(0.2 * NS, abs=0.01 * PS)
    assert loop.path_offset(cut, VDD, -0.15) == pytest.approx(-0.2 * NS, abs=0.01 * PS)
    with pytest.raises(ms.MeasureError):
        loop.path_offset({k: v[w["time"] < 9 * NS] for k, v in w.items()}, VDD, -0.1)


def test_start_push():
    assert loop.start_push(2.2e-3, 15e-9, 38e-9) == pytest.approx(2.2e-3 * np.exp(15 / 38), rel=1e-12)
    assert loop.start_push(-1e-3, 0.0, 38e-9) == pytest.approx(-1e-3)
    with pytest.raises(ms.MeasureError):
        loop.start_push(2e-3, 15e-9, 0.0)


def test_simulated_in(tmp_path):
    (tmp_path / "a").mkdir()
    (tmp_path / "b" / "c").mkdir(parents=True)
    (tmp_path / "a" / "run.sp").write_text("* deck\n.tran 4p 50n 0 4p\n.end\n")
    (tmp_path / "b" / "c" / "run.sp").write_text("* deck\n.control\ntran 1p 44e-9\n.endc\n")
    (tmp_path / "b" / "op.sp").write_text("* deck\n.control\nop\n.endc\n")
    assert loop.simulated_in([tmp_path / "a", tmp_path / "b"]) == pytest.approx(94e-9)
    assert loop.simulated_in([tmp_path / "a"]) == pytest.approx(50e-9)


# ---------------------------------------------------------------- band check on pll_top
def test_band_pwl_switches_each_bit():
    history = [(0.0, 2), (10e-9, 3), (20e-9, 5)]
    assert loop.band_pwl(1.2, history, 0) == "0 0 1e-08 0 1.002e-08 1.2 1 1.2"
    assert loop.band_pwl(1.2, history, 1) == "0 1.2 2e-08 1.2 2.002e-08 0 1 0"
    assert loop.band_pwl(1.2, history, 2) == "0 0 2e-08 0 2.002e-08 1.2 1 1.2"
    text = loop.band_sources(1.2, [(0.0, 6)])
    assert text.splitlines() == ["Vb0 b0 0 pwl(0 0 1 0)", "Vb1 b1 0 pwl(0 1.2 1 1.2)", "Vb2 b2 0 pwl(0 1.2 1 1.2)"]


@pytest.mark.parametrize("history", [[], [(1e-9, 2)], [(0.0, 8)], [(0.0, 2), (5e-9, 3), (5e-9, 4)]])
def test_band_pwl_refused(history):
    with pytest.raises(loop.sr.SimError):
        loop.band_pwl(1.2, history, 0)


def test_band_step():
    assert loop.band_step({2: 3.90e9, 3: 3.85e9}) == pytest.approx(50e6)
    assert loop.band_step({3: 3.85e9, 1: 3.95e9, 4: 3.79e9}) == pytest.approx(55e6)    # 50 and 60 MHz a code
    assert loop.band_step({2: 3.90e9}) == loop.F_STEP
    with pytest.raises(ms.MeasureError):
        loop.band_step({2: 3.85e9, 3: 3.90e9})


def test_band_neighbour_and_nearest():
    vmid, target, step = 0.6, 3.875e9, 50e6
    # 3.895 GHz at VTUNE 0.62 V reads 3.886 GHz at VMID (450 MHz/V): 11 MHz off, within 0.4 steps
    assert loop.at_vmid((0.62, 3.895e9), vmid) == pytest.approx(3.886e9)
    assert loop.band_neighbour(2, (0.62, 3.895e9), vmid, target, step) is None
    assert loop.band_neighbour(2, (0.60, 3.900e9), vmid, target, step) == 3         # 25 MHz high: lower band
    assert loop.band_neighbour(2, (0.60, 3.850e9), vmid, target, step) == 1         # 25 MHz low: higher band
    assert loop.band_neighbour(7, (0.60, 3.900e9), vmid, target, step) is None      # no band beyond 7
    assert loop.band_neighbour(0, (0.60, 3.850e9), vmid, target, step) is None
    # nearest: 3.900 against 3.855 GHz is 25 against 20 MHz, in either order of measurement
    assert loop.nearest_band({2: (0.6, 3.900e9), 3: (0.6, 3.855e9)}, vmid, target) == 3
    assert loop.nearest_band({3: (0.6, 3.855e9), 2: (0.6, 3.900e9)}, vmid, target) == 3
    assert loop.nearest_band({2: (0.6, 3.895e9), 3: (0.6, 3.860e9)}, vmid, target) == 3
    assert loop.nearest_band({2: (0.6, 3.890e9), 3: (0.6, 3.860e9)}, vmid, target) == 2  # 15 against 15: lower code
    with pytest.raises(ms.MeasureError):
        loop.nearest_band({}, vmid, target)


def fbc_wave(f=3.875e9, n=31, lead=14, high=8, t_stop=60e-9, dt=1e-12, skew=0.0):
    """A tank at f, FB rising every n cycles, FBC rising `lead` cycles before FB and high for `high` cycles."""
    t = np.arange(0.0, t_stop, dt) + dt / 3
    vdiff = 0.3 * np.sin(2 * np.pi * f * t)
    fb_rise = (np.arange(1, int(t_stop * f / n)) * n + 0.25) / f
    fbc_rise = fb_rise - lead / f + skew * np.arange(len(fb_rise))
    fb, _ = mc.trapezoids(t, fb_rise, 0.4e-9, 20e-12)
    fbc, _ = mc.trapezoids(t, fbc_rise, high / f, 20e-12)
    return t, vdiff, fb, fbc


def test_fbc_timing():
    t, vdiff, fb, fbc = fbc_wave()
    r = loop.fbc_timing(t, vdiff, fb, fbc, 1.2, 5e-9)
    assert r["lead"] == pytest.approx(14.0, abs=2e-3)
    assert r["high"] == pytest.approx(8.0, abs=2e-3)
    t, vdiff, fb, fbc = fbc_wave(f=3.75e9, n=30, lead=13.5, high=7)
    r = loop.fbc_timing(t, vdiff, fb, fbc, 1.2, 5e-9)
    assert r["lead"] == pytest.approx(13.5, abs=2e-3)
    assert r["high"] == pytest.approx(7.0, abs=2e-3)


def test_fbc_timing_refused():
    t, vdiff, fb, fbc = fbc_wave()
    with pytest.raises(ms.MeasureError):
        loop.fbc_timing(t, vdiff, fb, np.zeros_like(fbc), 1.2, 5e-9)             # no FBC
    with pytest.raises(ms.MeasureError):
        loop.fbc_timing(t, vdiff, fb, fbc, 1.2, 50e-9)                           # one FB edge left
    t, vdiff, fb, fbc = fbc_wave(skew=40e-12)                                    # FBC drifts against FB
    with pytest.raises(ms.MeasureError):
        loop.fbc_timing(t, vdiff, fb, fbc, 1.2, 5e-9)
    t, vdiff, fb, fbc = fbc_wave()
    fbc[30000] = np.nan
    with pytest.raises(ms.MeasureError):
        loop.fbc_timing(t, vdiff, fb, fbc, 1.2, 5e-9)


# ---------------------------------------------------------------- pll_ctrl in the settling run
def test_register_words():
    assert loop.register_words(31, 1, 2) == [(0, 0b1101), (1, 31), (2, 2), (7, 0b0100)]
    assert loop.register_words(30, 0, 5) == [(0, 0b1001), (1, 30), (2, 5), (7, 0b0100)]
    for bad in ((15, 1, 2), (32, 1, 2), (31, 2, 2), (31, 1, 8)):
        with pytest.raises(loop.sr.SimError):
            loop.register_words(*bad)


def test_write_levels_and_slot_pwl():
    lv = loop.write_levels([(0, 0b1101), (1, 30), (2, 5)])
    assert lv["we"] == [1, 1, 1]
    assert lv["a0"] == [0, 1, 0] and lv["a1"] == [0, 0, 1] and lv["a2"] == [0, 0, 0]
    assert lv["w0"] == [1, 0, 1] and lv["w1"] == [0, 1, 0] and lv["w2"] == [1, 1, 1] and lv["w4"] == [0, 1, 0]
    assert loop.slot_pwl([1, 1, 1], 36e-9, 8e-9, 1.2) == "0 0 3.6e-08 0 3.61e-08 1.2 6e-08 1.2 6.01e-08 0 1 0"
    assert loop.slot_pwl([0, 1, 0], 36e-9, 8e-9, 1.2) == "0 0 4.4e-08 0 4.41e-08 1.2 5.2e-08 1.2 5.21e-08 0 1 0"
    assert loop.slot_pwl([0, 0, 0], 36e-9, 8e-9, 1.2) == "0 0 1 0"
    with pytest.raises(loop.sr.SimError):
        loop.slot_pwl([0, 2], 36e-9, 8e-9, 1.2)


def flag_wave(edges, t_stop=4e-6, dt=1e-9):
    """The lock flag: low, toggled (50 % crossing) at each time of `edges` with 50 ps ramps."""
    t = np.arange(0.0, t_stop, dt)
    level = np.zeros_like(t)
    for k, e in enumerate(edges):
        level = np.where(t >= e, 1.2 if k % 2 == 0 else 0.0, level)
    return t, level


def test_lock_flag():
    t, flag = flag_wave([3.1005e-6])
    up, at = loop.lock_flag(t, flag, 1.2, 1.0e-6)
    assert up == 1 and at == pytest.approx(3.1e-6, abs=1e-9)
    assert loop.lock_flag(*flag_wave([]), 1.2, 1e-6) == (0, pytest.approx(np.nan, nan_ok=True))
    up, at = loop.lock_flag(*flag_wave([2.5e-6, 3.0e-6]), 1.2, 1e-6)                # fell: no lock
    assert up == 0 and at == pytest.approx(2.5e-6, abs=1e-9)
    up, at = loop.lock_flag(*flag_wave([2.5e-6, 3.0e-6, 3.5e-6]), 1.2, 1e-6)        # up at the end, but it fell
    assert up == 0 and at == pytest.approx(2.5e-6, abs=1e-9)
    up, at = loop.lock_flag(*flag_wave([0.5e-6, 0.8e-6, 3.5e-6]), 1.2, 1e-6)        # a pulse before t_from
    assert up == 1 and at == pytest.approx(3.5e-6, abs=1e-9)


def test_lock_flag_refused():
    t, flag = flag_wave([3.1e-6])
    flag[100] = np.nan
    with pytest.raises(ms.MeasureError):
        loop.lock_flag(t, flag, 1.2, 1e-6)
    with pytest.raises(ms.MeasureError):
        loop.lock_flag(*flag_wave([3.1e-6]), 1.2, 5e-6)                            # nothing after t_from
    with pytest.raises(ms.MeasureError):
        loop.lock_flag(t[:10], flag_wave([3.1e-6])[1], 1.2, 0.0)


def test_release_time():
    t, cpen = flag_wave([1.0481e-6])
    assert loop.release_time({"time": t, "v(cpen)": cpen}, 1.2) == pytest.approx(1.048e-6, abs=1e-9)
    assert loop.release_time({"time": t, "v(cpen)": np.zeros_like(t)}, 1.2) is None


def levels_for(p, band, tail, icp, calfail=0, lol=0):
    lv = {f"p{i}": (p >> i) & 1 for i in range(4)}
    lv.update({f"b{i}": (band >> i) & 1 for i in range(3)})
    lv.update(tail=tail, i0=icp & 1, i1=icp >> 1, calfail=calfail, lol=lol)
    return lv


def test_check_codes():
    got = loop.check_codes(levels_for(15, 2, 1, 1), 31, 1, 2)
    assert got == dict(p=15, band=2, tail=1, icp=1, calfail=0)
    assert loop.check_codes(levels_for(14, 5, 0, 1), 30, 0, 5)["p"] == 14
    for wrong in (levels_for(15, 3, 1, 1), levels_for(15, 2, 0, 1), levels_for(14, 2, 1, 1),
                  levels_for(15, 2, 1, 2), levels_for(15, 2, 1, 1, calfail=1)):
        with pytest.raises(ms.MeasureError):
            loop.check_codes(wrong, 31, 1, 2)


class FakeSession:
    def __init__(self, values):
        self.values = values

    def cmd(self, line):
        if line.startswith("print"):
            return "\n".join(f"lv_{k} = {v:.6e}" for k, v in self.values.items()) + "\n"
        return ""


def test_logic_levels(monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    assert loop.logic_levels(FakeSession({"b0": 1.2, "b1": 1e-6}), ["b0", "b1"]) == {"b0": 1, "b1": 0}
    with pytest.raises(ms.MeasureError):
        loop.logic_levels(FakeSession({"b0": 0.6}), ["b0"])                      # neither 0 nor 1
    with pytest.raises(loop.sr.SimError):
        loop.logic_levels(FakeSession({"b0": 1.2}), ["b0", "b1"])                # not printed


def test_settling_deck_carries_the_logic(monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    fit = {"coef": np.array([6.0e8, -3.0e8, 3.82e9]), "lo": 0.55, "hi": 0.69}
    load = {"coef": np.array([0.0, 0.0, -1.6e-12, 2.46e-12])}
    deck = loop.settling_deck(fit, load, 31, {"lead": 14.0, "high": 8.0}, 1, 31, 2, -0.125, 0.6)
    assert 'd_cosim simulation="ivlng" sim_args=["pll_ctrl_cosim.vvp"] delay=10p' in deck
    assert "in_low=0.6 in_high=0.6" in deck
    assert "xcp up upb dn dnb vcp iref_cp icp0 icp1 cpen vforce vmid vwin vdd 0 cp" in deck
    assert "xs_cpen l_cpen cpen vdd 0 bench_shaper" in deck
    assert "-0.125*v(run)" in deck
    assert "v(xlf.nz)=0.60000" in deck                                    # filter from VMID
    for bad in ({"lead": 20.0, "high": 8.0}, {"lead": 14.0, "high": -1.0}):
        with pytest.raises(ms.MeasureError):
            loop.settling_deck(fit, load, 31, bad, 1, 31, 2, -0.125, 0.6)


def test_stair_counts():
    vco = np.arange(200) * 0.25e-9
    fb = vco[5::31] + 60e-12                       # one divider delay after every 31st VCO edge
    assert list(loop.stair_counts(vco, fb)) == [31, 31, 31, 31]
    assert list(loop.stair_counts(vco[:-23], fb)) == [31, 31, 31]     # last FB edge after the last VCO edge
    fb30 = vco[3::30] + 60e-12
    assert list(loop.stair_counts(vco, fb30)) == [30, 30, 30, 30]
    with pytest.raises(ms.MeasureError):
        loop.stair_counts(vco, fb[:3])                                 # one FB edge left
    with pytest.raises(ms.MeasureError):
        loop.stair_counts([], fb)


class RecordingSession:
    def __init__(self, stopped_at, met=True):
        self.lines, self.stopped_at, self.met = [], stopped_at, met
        self.folder, self.log_path, self.sim_s = "run", "run/run.log", 0.0

    def cmd(self, line, paused=False):
        self.lines.append(line)
        return "5 : condition met: stop  when time > 1e-08\n" if line.startswith("tran") and self.met else ""

    def now(self):
        return self.stopped_at


def test_start_tran_saves_after_the_delete():
    s = RecordingSession(1.0001e-8)
    loop.start_tran(s, 1e-8, "tran 1p 1u 0 5p", ["v(a)", "i(vdd)"])
    assert s.lines == ["delete all", "save v(a) i(vdd)", "stop when time > 1e-08", "tran 1p 1u 0 5p"]
    assert s.sim_s == 1e-8
    with pytest.raises(loop.sr.SimError):
        loop.start_tran(RecordingSession(0.5e-8), 1e-8, "tran 1p 1u 0 5p", ["v(a)"])           # stopped short
    with pytest.raises(loop.sr.SimError):
        loop.start_tran(RecordingSession(1.0001e-8, met=False), 1e-8, "tran 1p 1u", ["v(a)"])  # never stopped


def test_settling_run_saves_what_it_reads():
    read = set(loop.SETTLE_VECTORS)
    read |= {f"v(l_{x})" for x in loop.LOGIC_OUT if x not in ("cpen", "vforce", "locked")}   # logic_levels
    assert read <= set(loop.SETTLE_SAVED)
    assert len(loop.SETTLE_SAVED) == len(set(loop.SETTLE_SAVED)) < 40


def test_charge_deck_step(monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    from decks import offset_deck
    assert ".tran 2p 8.2e-08 0 10p\n" in offset_deck(0.6, 0.0, 1.2, False, "direct", cycles=(6, 10), max_step="10p")
    assert ".tran 2p 1.62e-07 0 5p\n" in offset_deck(0.6, 0.0, 1.2, False, "direct")
