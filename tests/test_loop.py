"""benches/loop.py: analyse_settling and analyse_ten on synthetic whole-run waveforms (tests/cases/).

The ten-cycle cases (make_cases.TEN): a differential sine at N * 125 MHz on v(outp)/v(outn), FB rising 60 ps after
every N-th VCO rising edge (with the odd intervals listed there), REF every 8 ns with its first edge after the
pump enable at 12 ns, VTUNE a ramp of +-1e5 V/s (8 mV over the ten cycles), i(vdd) -5 mA (6 mW at 1.2 V).
The settling cases (make_cases.SETTLE): REF every 8 ns, FB edge error held until the release at 50 ns, then
decaying exponentially to a final error; the run ends at 2.05 us.
"""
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
    assert r["v_at"][0] == pytest.approx(0.60 + 1e5 * 11.5 * NS, abs=2e-6)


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
