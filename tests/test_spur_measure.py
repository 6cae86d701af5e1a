# ======================================================================================================================
# test_spur_measure.py  Tests of the spur bench's measurements
# ======================================================================================================================
import math

import numpy as np
import pytest

import spicerun as sr
import spur
import spur_cases as sc
from measure import MeasureError

KVCO = 500e6


@pytest.fixture
def cased():
    def path(name):
        p = sc.HERE / name
        assert p.exists(), f"{p} is missing: run python3 tests/cases/spur_cases.py"
        return p
    return path


@pytest.fixture
def lock(cased):
    return sr.read_wrdata(cased("spur_lock.wrdata"), sc.NAMES[1:])


def tone(t, amplitude, f, phase=0.0):
    return amplitude * np.cos(2 * np.pi * f * t + phase)


# ====================================================================================================================
# Case file
# ====================================================================================================================
@pytest.mark.parametrize("name", sc.FILES)
def test_case_is_what_the_generator_writes(tmp_path, cased, name):
    sc.main(tmp_path)
    old, new = cased(name).read_text(), (tmp_path / name).read_text()
    assert cased(name).stat().st_size < 200_000
    assert old.splitlines()[0] == new.splitlines()[0]
    a, b = np.loadtxt(cased(name), skiprows=1), np.loadtxt(tmp_path / name, skiprows=1)
    assert a.shape == b.shape and np.allclose(a, b, rtol=1e-9, atol=1e-15)


# ====================================================================================================================
# Ripple at fref and its harmonics
# ====================================================================================================================
def test_lock_run_known_ripple(lock):
    # 1.0 / 0.5 / 0.3 mV at 1, 2, 3 fref on 18 mV at 2 f0, a drift and a decaying start
    f0, windows = spur.lock_figures(lock, KVCO)
    assert f0 == pytest.approx(sc.F0, rel=1e-6)
    assert [r["cycles"] for r in windows] == list(spur.LOCK_WINDOWS)
    for r in windows:
        assert r["vtune"][:3] == pytest.approx([a for a, _ in sc.VTUNE_FREF], rel=2e-3)
        assert r["vcp"][:3] == pytest.approx([a for a, _ in sc.VCP_FREF], rel=2e-3)
        assert r["vtune_mean"] == pytest.approx(sc.VTUNE_DC, abs=0.1e-3)
        assert r["i_pump"] == pytest.approx(sc.I_PUMP, abs=0.5e-9)
        assert r["i_vco"] == pytest.approx(sc.I_VCO, abs=0.5e-9)
        # beta = 500 MHz/V x 1 mV / 125 MHz = 4e-3: -53.98 dBc at the VCO, -60.00 after the divide-by-two
        assert r["spur_vco"] == pytest.approx(20 * math.log10(2e-3), abs=0.02)
        assert r["spur_out"] == pytest.approx(-60.0, abs=0.02)
    assert spur.settle_db(windows) < 0.01


def test_harmonics_are_not_taken_for_the_fundamental():
    # 40 uV at 2 fref alone, then 40 uV at fref beside 400 uV at 2 fref
    t = np.arange(0, 40e-9, 5e-12)
    mean, h = spur.ripple(t, 0.6 + tone(t, 40e-6, 2 * spur.FREF), 8e-9, 3)
    assert h[0] < 1e-9 and h[1] == pytest.approx(40e-6, rel=1e-4)
    _, h = spur.ripple(t, 0.6 + tone(t, 40e-6, spur.FREF, 1.0) + tone(t, 400e-6, 2 * spur.FREF), 8e-9, 3)
    assert h[0] == pytest.approx(40e-6, rel=1e-3) and h[1] == pytest.approx(400e-6, rel=1e-4)
    assert mean == pytest.approx(0.6, abs=1e-9)


def test_ripple_scales_with_the_signal():
    t = np.arange(0, 40e-9, 5e-12)
    _, h1 = spur.ripple(t, tone(t, 50e-6, spur.FREF), 8e-9, 2)
    _, h2 = spur.ripple(t, tone(t, 100e-6, spur.FREF), 8e-9, 2)
    assert h2[0] / h1[0] == pytest.approx(2.0, rel=1e-6)


def test_moving_average_removes_the_vco_tone():
    f0 = sc.F0
    t = np.arange(0, 10e-9, 4e-12)
    tc, avg = spur.moving_average(t, 0.6 + 0.02 * np.sin(4 * np.pi * f0 * t), 1 / f0)
    assert np.max(np.abs(avg - 0.6)) < 0.2e-3
    assert tc[0] >= 0.5 / f0 and tc[-1] <= t[-1] - 0.5 / f0


# ====================================================================================================================
# Missing or garbled waveforms
# ====================================================================================================================
def test_missing_waveform_file_fails(tmp_path):
    with pytest.raises(sr.SimError):
        sr.read_wrdata(tmp_path / "lock.txt", sc.NAMES[1:])


def test_lock_run_cut_short_fails(lock):
    short = {k: v[v.size // 2:] for k, v in lock.items()}
    with pytest.raises(MeasureError):
        spur.lock_figures(short, KVCO)


def test_lock_run_with_a_bad_sample_fails(lock):
    bad = dict(lock)
    bad["v(vtune)"] = lock["v(vtune)"].copy()
    bad["v(vtune)"][700] = np.nan
    with pytest.raises(MeasureError):
        spur.lock_figures(bad, KVCO)
    back = dict(lock)
    back["time"] = lock["time"].copy()
    back["time"][[300, 301]] = back["time"][[301, 300]]
    with pytest.raises(MeasureError):
        spur.lock_figures(back, KVCO)


def test_lock_run_without_a_column_fails(lock):
    with pytest.raises(KeyError):
        spur.lock_figures({k: v for k, v in lock.items() if k != "v(vtune)"}, KVCO)


def test_short_window_fails():
    t = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(MeasureError):
        spur.ripple(t, tone(t, 1e-3, spur.FREF), 8e-9, 1)
    with pytest.raises(MeasureError):
        spur.ripple(t, tone(t, 1e-3, spur.FREF), 30e-9, 2)


# ====================================================================================================================
# FM, landing and the larger gain
# ====================================================================================================================
def test_fm_spur_known_case():
    assert spur.fm_spur_dbc(500e6, 1e-3) == pytest.approx(20 * math.log10(2e-3), abs=1e-9)
    assert spur.fm_spur_dbc(500e6, 1e-3, divide=2) == pytest.approx(-60.0, abs=1e-9)
    # twice the gain or the ripple is 6.02 dB more; twice fref is 6.02 dB less
    assert spur.fm_spur_dbc(1e9, 1e-3) - spur.fm_spur_dbc(500e6, 1e-3) == pytest.approx(6.0206, abs=1e-4)
    assert spur.fm_spur_dbc(500e6, 2e-3) - spur.fm_spur_dbc(500e6, 1e-3) == pytest.approx(6.0206, abs=1e-4)
    assert spur.fm_spur_dbc(500e6, 1e-3, fref=250e6) - spur.fm_spur_dbc(500e6, 1e-3) == pytest.approx(-6.0206,
                                                                                                      abs=1e-4)


@pytest.mark.parametrize("args", [(0.0, 1e-3), (-500e6, 1e-3), (500e6, 0.0), (500e6, -1e-3), (np.nan, 1e-3),
                                  (500e6, np.inf)])
def test_fm_spur_refuses_bad_inputs(args):
    with pytest.raises(MeasureError):
        spur.fm_spur_dbc(*args)


def test_landing_both_orders():
    # f = 3.85 GHz + 450 MHz/V (v - 0.6 V): 3.875 GHz at 0.65556 V
    f = lambda v: 3.85e9 + 450e6 * (v - 0.6)
    points = [(0.6, f(0.6)), (0.7, f(0.7))]
    for order in (points, points[::-1]):
        v, k = spur.landing(order, 3.875e9)
        assert v == pytest.approx(0.6 + 25e6 / 450e6, abs=1e-9)
        assert k == pytest.approx(450e6, rel=1e-9)


def test_landing_refuses_bad_points():
    with pytest.raises(MeasureError):
        spur.landing([(0.6, 3.85e9), (0.6, 3.9e9)], 3.875e9)
    with pytest.raises(MeasureError):
        spur.landing([(0.6, 3.9e9), (0.7, 3.85e9)], 3.875e9)
    with pytest.raises(MeasureError):
        spur.landing([(0.6, 3.85e9)], 3.875e9)
    with pytest.raises(MeasureError):
        spur.landing([(0.6, np.nan), (0.7, 3.9e9)], 3.875e9)


def test_larger_in_both_orders():
    assert spur.larger({"filter": 503e6, "fallback": 474e6}) == ("filter", 503e6)
    assert spur.larger({"fallback": 474e6, "filter": 503e6}) == ("filter", 503e6)
    assert spur.larger({"filter": 474e6, "fallback": 503e6}) == ("fallback", 503e6)
    assert spur.larger({"fallback": 503e6, "filter": 474e6}) == ("fallback", 503e6)
    with pytest.raises(MeasureError):
        spur.larger({"filter": np.nan, "fallback": 474e6})
    with pytest.raises(MeasureError):
        spur.larger({})


def counted(current):
    calls = []

    def measure(delays):
        calls.append(list(delays))
        return [current(d) for d in delays]
    return measure, calls


def test_offset_of_a_balanced_pump_takes_two_runs():
    # 150 uA over 8 ns: 18.75 nA a ps, zero at +3 ps
    measure, calls = counted(lambda d: 150e-6 / spur.TREF * (d - 3e-12))
    d0, icp, points = spur.find_offset(measure)
    assert d0 == pytest.approx(3e-12, abs=1e-16) and icp == pytest.approx(150e-6, rel=1e-9)
    assert calls == [list(spur.OFFSET_DELAYS)]


@pytest.mark.parametrize("d_zero", [-1.9e-9, 1.4e-9])
def test_offset_far_from_balance_is_searched(d_zero):
    # charge grows faster than the delay far from balance, so the first line overshoots or falls short
    current = lambda d: 150e-6 / spur.TREF * ((d - d_zero) + 2e8 * (d - d_zero) ** 2 * np.sign(d - d_zero))
    measure, calls = counted(current)
    d0, _, points = spur.find_offset(measure)
    assert d0 == pytest.approx(d_zero, abs=1e-12)
    assert 2 < len(points) <= 2 + spur.OFFSET_RUNS


def test_offset_first_estimated_outside_the_range_is_searched():
    # slope near zero delay is half that near the balance at +5 ns, so the first line points to +10 ns
    k = 150e-6 / spur.TREF
    measure, calls = counted(lambda d: k * (d - 5e-9) * (1 + d / 10e-9))
    d0, _, points = spur.find_offset(measure)
    assert d0 == pytest.approx(5e-9, abs=1e-12)
    assert calls[1] == [spur.OFFSET_REACH[1]]


def test_offset_outside_the_pfd_range_fails():
    measure, _ = counted(lambda d: 150e-6 / spur.TREF * (d + 6e-9))
    with pytest.raises(MeasureError):
        spur.find_offset(measure)
    measure, calls = counted(lambda d: 150e-6 / spur.TREF * (d - 7.5e-9))
    with pytest.raises(MeasureError):
        spur.find_offset(measure)
    assert calls[1] == [spur.OFFSET_REACH[1]]
    measure, _ = counted(lambda d: -150e-6 / spur.TREF * d)       # swapped UP and DN: charge falls with delay
    with pytest.raises(sr.SimError):
        spur.find_offset(measure)


def test_settle_spread():
    assert spur.settle_db([{"spur_out": -88.2}, {"spur_out": -86.6}]) == pytest.approx(1.6, abs=1e-9)
    assert spur.settle_db([{"spur_out": -86.6}, {"spur_out": -88.2}]) == pytest.approx(1.6, abs=1e-9)


# ====================================================================================================================
# Decks
# ====================================================================================================================
def pulse_start(text, name):
    line = next(ln for ln in text.splitlines() if ln.startswith(name + " "))
    return float(line.split("pulse(")[1].split()[2])


def test_fb_follows_ref_by_the_delay():
    text, _ = spur.spur_deck(1.2, 0.64, -7e-12, spur.OFFSET_CYCLES, measure_from=spur.OFFSET_MEAN)
    assert pulse_start(text, "Vfb_in") - pulse_start(text, "Vref_in") == pytest.approx(-7e-12, abs=1e-16)
    text, _ = spur.spur_deck(1.2, 0.64, 12e-12, spur.LOCK_CYCLES, vco=(2, 1))
    assert pulse_start(text, "Vfb_in") - pulse_start(text, "Vref_in") == pytest.approx(12e-12, abs=1e-16)


def test_lock_deck_holds_the_vco_and_the_filter_start():
    text, t_stop = spur.spur_deck(1.2, 0.6444, 0.0, spur.LOCK_CYCLES, vco=(5, 0))
    assert "Xvco outp outn ctap vco_tune iref_vco b0 b1 b2 tail_en vdd 0 vco" in text
    assert "Vb0 b0 0 1.2" in text and "Vb1 b1 0 0" in text and "Vb2 b2 0 1.2" in text
    assert "Vtail tail_en 0 0" in text
    assert "v(xlf.nz)=0.64440" in text
    assert t_stop > spur.window_start(spur.LOCK_WINDOWS[-1][1])
    offset, _ = spur.spur_deck(1.2, 0.6444, 0.0, spur.OFFSET_CYCLES, measure_from=spur.OFFSET_MEAN)
    assert "Xvco" not in offset and "meas tran ipump" in offset


def test_wire_loads_come_from_pll_top():
    text = spur.top_wire_loads(("vcp", "vtune"))
    assert text.splitlines() == ["Cw_vcp vcp 0 60f", "Cw_vtune vtune 0 40f"]
    with pytest.raises(sr.SimError):
        spur.top_wire_loads(("vcp", "nowhere"))


def test_mode_spurs_follow_each_gain():
    # one ripple of 1 mV: 500 MHz/V gives -60.00 dBc at the outputs, 250 MHz/V 6.02 dB less
    gain = {"filter": {"kvco": 500e6}, "fallback": {"kvco": 250e6}}
    spurs = spur.mode_spurs(gain, 1e-3)
    assert spurs["filter"] == pytest.approx(-60.0, abs=1e-9)
    assert spurs["filter"] - spurs["fallback"] == pytest.approx(6.0206, abs=1e-4)
    assert spur.larger(spurs) == ("filter", spurs["filter"])
    with pytest.raises(MeasureError):
        spur.mode_spurs({}, 1e-3)
    with pytest.raises(MeasureError):
        spur.mode_spurs(gain, 0.0)
