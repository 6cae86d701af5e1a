# ======================================================================================================================
# test_vco_measure.py  Tests of the VCO bench's measurements
# ======================================================================================================================
import json
import math

import numpy as np
import pytest

import make_cases as mc
import spicerun as sr
import vco
import vco_cases as vc
from measure import MeasureError

C16 = math.sin(7 * math.pi / 16)     # sampled peak of a unit sine, 16 samples a cycle
ENV_TSTOP = 24e-9                    # vco_env.txt's end
ENV_COLS = ["v(outp)", "v(outn)"]


@pytest.fixture
def cased():
    def path(name):
        p = vc.HERE / name
        assert p.exists(), f"{p} is missing: run python3 tests/cases/vco_cases.py"
        return p
    return path


def point(cased, name="vco_point.wrdata"):
    return sr.read_wrdata(cased(name), vco.WAVE)


# ====================================================================================================================
# Case files
# ====================================================================================================================
@pytest.mark.parametrize("name", vc.FILES)
def test_case_is_what_the_generator_writes(tmp_path, cased, name):
    vc.main(tmp_path)
    old, new = cased(name).read_text(), (tmp_path / name).read_text()
    assert cased(name).stat().st_size < 200_000
    if name.endswith(".json"):
        assert json.loads(old) == json.loads(new)
        return
    assert old.splitlines()[0] == new.splitlines()[0]
    a, b = np.loadtxt(cased(name), skiprows=1), np.loadtxt(tmp_path / name, skiprows=1)
    assert a.shape == b.shape and np.allclose(a, b, rtol=1e-9, atol=1e-15)


# ====================================================================================================================
# One run: frequency, VTUNE and loads over whole cycles
# ====================================================================================================================
def test_point_figures(cased):
    r = vco.point_figures(point(cased), vc.POINT_T_END)
    assert r["f"] == pytest.approx(vc.POINT_F, rel=1e-9)
    assert r["f_halves"] == pytest.approx((vc.POINT_F, vc.POINT_F), rel=1e-9)
    assert r["amp"] == pytest.approx(vc.POINT_AMP * C16, rel=1e-9)
    # 2 f0 ripple averages out over whole cycles
    assert r["vtune"] == pytest.approx(vc.POINT_VTUNE, abs=1e-9)
    assert r["tail_mean"] == pytest.approx(vc.POINT_TAIL[0], abs=1e-9)
    assert r["tail_pp"] == pytest.approx(2 * vc.POINT_TAIL[1] * math.cos(math.pi / 8), rel=1e-9)
    assert r["tank_cm"] == pytest.approx(vc.POINT_CM, abs=1e-9)
    assert r["cml_cm"] == pytest.approx((vc.POINT_CML[0] + vc.POINT_CML[1]) / 2, abs=1e-9)
    assert r["cml_swing"] == pytest.approx(vc.POINT_CML[2] * C16, rel=1e-9)
    assert r["ivddv"] == pytest.approx(-vc.POINT_I[0], rel=1e-9)
    assert r["ivddb"] == pytest.approx(-vc.POINT_I[1], rel=1e-9)
    assert r["steps_per_cycle"] == pytest.approx(16, rel=1e-6)
    assert vco.unsettled(r) == ""


def test_point_figures_refuse_bad_runs(cased):
    w = point(cased)
    dead = dict(w, **{"v(outn)": w["v(outp)"].copy()})
    with pytest.raises(sr.SimError):
        vco.point_figures(dead, vc.POINT_T_END)
    gap = dict(w)
    gap["v(vtune)"] = w["v(vtune)"].copy()
    gap["v(vtune)"][-20] = np.nan
    with pytest.raises(sr.SimError):
        vco.point_figures(gap, vc.POINT_T_END)
    short = dict(w)
    del short["v(xvco.tailn)"]
    with pytest.raises(sr.SimError):
        vco.point_figures(short, vc.POINT_T_END)
    with pytest.raises(sr.SimError):
        vco.point_figures(w, vc.POINT_T_END + 1e-9)              # past the waveform's end
    with pytest.raises(sr.SimError):
        vco.point_figures(w, vc.POINT_T_END, half=0.5e-9)        # two cycles a half


def test_settled_detection_on_a_frequency_step(cased):
    r = vco.point_figures(point(cased, "vco_point_chirp.wrdata"), vc.POINT_T_END)
    f1, f2 = r["f_halves"]
    assert f1 == pytest.approx(vc.POINT_F, rel=1e-5)
    assert f2 == pytest.approx(vc.CHIRP_F2, rel=1e-5)
    assert f2 - f1 == pytest.approx(3.2e6, abs=20e3)
    assert vco.unsettled(r).startswith("f moved +3.")
    assert vco.unsettled(r, hz=4e6) == ""


@pytest.mark.parametrize("amps, flagged", [((0.400, 0.410), True), ((0.410, 0.400), True),
                                           ((0.400, 0.405), False), ((0.405, 0.400), False)])
def test_settled_detection_on_amplitude(amps, flagged):
    r = dict(f_halves=(3.8e9, 3.8e9 + 0.5e6), amp_halves=amps)
    assert bool(vco.unsettled(r)) is flagged


def test_span_frequency_and_mean():
    tc = np.arange(41) * 0.25e-9
    f, a, b = vco.span_frequency(tc, 2e-9, 4e-9)
    assert (f, a, b) == (pytest.approx(4e9, rel=1e-12), pytest.approx(2e-9), pytest.approx(4e-9))
    with pytest.raises(sr.SimError):
        vco.span_frequency(tc, 2e-9, 2.9e-9)
    with pytest.raises(sr.SimError):
        vco.span_frequency(np.full(10, 1e-9), 0, 2e-9)
    t = np.linspace(0, 1e-9, 11)
    assert vco.span_mean(t, 2 * t / 1e-9, 0.25e-9, 0.75e-9) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(sr.SimError):
        vco.span_mean(t, t, 0.5e-9, 1.5e-9)


# ====================================================================================================================
# Referral to the target VTUNE
# ====================================================================================================================
def curve(v):
    x = np.asarray(v) - 0.6
    return 3.8e9 + 400e6 * x + 200e6 * x ** 2


@pytest.mark.parametrize("slips", [(3e-3, 6e-3, 1e-3), (-2e-3, -6e-3, 4e-3)])
def test_refer_three_points(slips):
    targets = np.array([0.25, 0.6, 0.95])
    vt = targets + np.array(slips)
    f, slip = vco.refer_to_targets(targets, vt, curve(vt))
    assert slip == pytest.approx(slips, abs=1e-15)
    # the parabola through the points is the curve: f(target) - Q slip^2
    assert f == pytest.approx(curve(targets) - 200e6 * np.array(slips) ** 2, abs=1.0)
    assert f == pytest.approx(curve(targets), abs=10e3)


def test_refer_two_and_seven_points():
    targets = np.array([0.5, 0.6])
    vt = targets + np.array([4e-3, -3e-3])
    f, _ = vco.refer_to_targets(targets, vt, curve(vt))
    secant = (curve(vt[1]) - curve(vt[0])) / (vt[1] - vt[0])
    assert f == pytest.approx(curve(vt) - secant * (vt - targets), abs=1e-3)
    targets = 0.25 + 0.7 * np.arange(7) / 6
    slips = np.array([2, 5, -3, 6, 1, -4, 3]) * 1e-3
    f, _ = vco.refer_to_targets(targets, targets + slips, curve(targets + slips))
    assert f == pytest.approx(curve(targets) - 200e6 * slips ** 2, abs=1.0)


def test_refer_refuses():
    t = np.array([0.25, 0.6, 0.95])
    vco.refer_to_targets(t, t + [0, 19e-3, 0], curve(t + [0, 19e-3, 0]))
    with pytest.raises(sr.SimError):
        vco.refer_to_targets(t, t + [0, 21e-3, 0], curve(t + [0, 21e-3, 0]))     # never settled
    with pytest.raises(sr.SimError):
        vco.refer_to_targets(t, t + [0, 0, -21e-3], curve(t + [0, 0, -21e-3]))
    with pytest.raises(sr.SimError):
        vco.refer_to_targets(t, t, [3.7e9, np.nan, 3.9e9])
    with pytest.raises(sr.SimError):
        vco.refer_to_targets(t[::-1], t[::-1], curve(t[::-1]))
    with pytest.raises(sr.SimError):
        vco.refer_to_targets(t[:1], t[:1], curve(t[:1]))
    with pytest.raises(sr.SimError):
        vco.refer_to_targets(t, t[:2], curve(t))


def test_plan_points():
    win = (0.25, 0.95)
    assert vco.plan_points([0.6], win) == pytest.approx([0.5, 0.6])
    assert vco.plan_points([0.3], win) == pytest.approx([0.3, 0.4])
    assert vco.plan_points([0.95, 0.25, 0.6, 0.6], win) == pytest.approx([0.25, 0.6, 0.95])
    for bad in ([], [0.2], [0.6, 1.0]):
        with pytest.raises(sr.SimError):
            vco.plan_points(bad, win)


# ====================================================================================================================
# Band figures, reach and drift
# ====================================================================================================================
@pytest.fixture
def bands(case):
    a = np.loadtxt(case("vco_bands"), skiprows=1)
    return a[:, 1:].T, a[:, 0]


def band_step(b):
    steps = mc.VCO_STEPS_HZ
    return max(steps[max(b - 1, 0)], steps[min(b, 6)])


def test_band_figures(bands):
    f, pts = bands
    r = vco.band_figures(f, pts, 3)
    steps = np.array(mc.VCO_STEPS_HZ)
    q, k = np.array(mc.VCO_Q), mc.VCO_K
    assert r["steps"] == pytest.approx(steps, rel=1e-9)
    # f = f_VMID + K x + Q x^2 over x = +-0.35 V
    ov = [(0.7 * k - steps[b] + 0.1225 * (q[b + 1] - q[b])) / steps[b] * 100 for b in range(7)]
    assert r["overlap_pct"] == pytest.approx(min(ov), rel=1e-9)
    assert r["spread"] == pytest.approx(list(35 * np.abs(q) / k), rel=1e-9)
    reach = [0.35 * k - 0.1225 * abs(q[b]) - (band_step(b) / 2 + 15.2e6) for b in range(8)]
    assert r["reach"] == pytest.approx(reach, rel=1e-9)
    assert min(r["reach"]) == pytest.approx(66.425e6, rel=1e-9)           # band 5


def test_reach_with_drift_in_both_orders(bands):
    f, pts = bands
    q, k = np.array(mc.VCO_Q), mc.VCO_K
    base = np.array([0.35 * k - 0.1225 * abs(q[b]) - (band_step(b) / 2 + 15.2e6) for b in range(8)])
    drift = np.array(vc.BANDS_DRIFT_HZ)
    r = vco.band_figures(f, pts, 3, drift)
    assert r["reach"] == pytest.approx(base - np.abs(drift), rel=1e-9)
    assert int(np.argmin(r["reach"])) == 7 and min(r["reach"]) == pytest.approx(29.9e6, rel=1e-9)
    r = vco.band_figures(f, pts, 3, drift[::-1])
    assert int(np.argmin(r["reach"])) == 0 and min(r["reach"]) == pytest.approx(37.45e6, rel=1e-9)
    # a fall counts as much as a rise
    assert vco.band_figures(f, pts, 3, -drift)["reach"] == pytest.approx(base - np.abs(drift), rel=1e-9)


def test_band_figures_refused(bands):
    f, pts = bands
    with pytest.raises(sr.SimError):
        vco.band_figures(f[::-1].copy(), pts, 3)          # codes in the wrong order
    with pytest.raises(sr.SimError):
        vco.band_figures(f[:, ::-1].copy(), pts, 3)       # f falling with VTUNE
    bad = f.copy()
    bad[2, 4] = np.nan
    with pytest.raises(sr.SimError):
        vco.band_figures(bad, pts, 3)
    with pytest.raises(sr.SimError):
        vco.band_figures(f[:, :6], pts, 3)
    with pytest.raises(sr.SimError):
        vco.band_figures(f, pts, 3, [10e6] * 7)
    with pytest.raises(sr.SimError):
        vco.band_figures(f, pts[::-1], 3)


def test_drift_in_both_orders(cased):
    d = json.loads(cased("vco_drift.json").read_text())
    drift, worst = vco.drift_figures(d["cold_hz"], d["hot_hz"])
    assert drift == pytest.approx(vc.DRIFT_HZ, abs=1e-3)
    assert worst == pytest.approx(21e6, abs=1e-3)                         # band 5 rises most
    drift, worst = vco.drift_figures(d["hot_hz"], d["cold_hz"])
    assert worst == pytest.approx(-21e6, abs=1e-3)
    with pytest.raises(sr.SimError):
        vco.drift_figures(d["cold_hz"], d["hot_hz"][:7])
    with pytest.raises(sr.SimError):
        vco.drift_figures(d["cold_hz"], [np.nan] * 8)


# ====================================================================================================================
# Staircase windows
# ====================================================================================================================
def test_plateau_settling(cased):
    w = sr.read_wrdata(cased("vco_stair.wrdata"), ENV_COLS)
    tc = mc_crossings(w)
    p = vco.plateau_settling(tc, vc.STAIR_STEPS, vc.STAIR_END, 4e-9, 1e6)
    assert [x["f_end"] for x in p] == pytest.approx([3.80e9, 3.70e9, 3.95e9], rel=2e-4)
    assert [x["settle_s"] for x in p] == pytest.approx([0, 12e-9, 8e-9], abs=1e-15)
    assert [f for _, f in p[1]["windows"][:3]] == pytest.approx([3.75e9] * 3, rel=2e-4)
    assert [f for _, f in p[2]["windows"][:2]] == pytest.approx([3.875e9] * 2, rel=2e-4)
    # plateau 1 comes from 50 MHz above, plateau 2 from 75 MHz below
    for tol, settle in ((49e6, [0, 12e-9, 8e-9]), (60e6, [0, 0, 8e-9]), (80e6, [0, 0, 0])):
        p = vco.plateau_settling(tc, vc.STAIR_STEPS, vc.STAIR_END, 4e-9, tol)
        assert [x["settle_s"] for x in p] == pytest.approx(settle, abs=1e-15)


def test_plateau_settling_refused(cased):
    w = sr.read_wrdata(cased("vco_stair.wrdata"), ENV_COLS)
    tc = mc_crossings(w)
    with pytest.raises(sr.SimError):
        vco.plateau_settling(tc, (0.0, 52e-9, 20e-9), vc.STAIR_END, 4e-9, 1e6)
    with pytest.raises(sr.SimError):
        vco.plateau_settling(tc, (0.0, 20e-9, 78e-9), vc.STAIR_END, 4e-9, 1e6)
    with pytest.raises(sr.SimError):
        vco.plateau_settling(tc[tc < 60e-9], vc.STAIR_STEPS, vc.STAIR_END, 4e-9, 1e6)


def mc_crossings(w):
    import measure
    return measure.crossings(w["time"], w["v(outp)"] - w["v(outn)"], 0.0, "rise")


# ====================================================================================================================
# Envelope, alpha, deck edits
# ====================================================================================================================
def test_envelope_modulation_and_drift(wave):
    w = wave("vco_env", ENV_COLS)
    mod, drift = vco.envelope_figures(w["time"], w["v(outp)"] - w["v(outn)"], ENV_TSTOP)
    mean = 8.0 / 19
    assert mod == pytest.approx(100 * 0.04 / mean, rel=1e-4)
    assert drift == pytest.approx(100 * (mean - 0.38) / mean, rel=1e-4)


def test_steady_envelope_is_flat():
    t = (np.arange(16 * 48) + 0.5) / (16 * 2e9)
    mod, drift = vco.envelope_figures(t, 0.4 * np.sin(2 * np.pi * 2e9 * t), ENV_TSTOP)
    assert mod == pytest.approx(0.0, abs=1e-9) and drift == pytest.approx(0.0, abs=1e-9)


def test_envelope_needs_cycles_and_finite_values(wave):
    w = wave("vco_env", ENV_COLS)
    t, v = w["time"], w["v(outp)"] - w["v(outn)"]
    with pytest.raises(sr.SimError):
        vco.envelope_figures(t[t < 15e-9], v[t < 15e-9], 15e-9)
    bad = v.copy()
    bad[400] = np.nan
    with pytest.raises(sr.SimError):
        vco.envelope_figures(t, bad, ENV_TSTOP)
    with pytest.raises(sr.SimError):
        vco.envelope_figures(t, v[:-1], ENV_TSTOP)


def test_alpha():
    assert vco.alpha_from(0.26e-9, 10e-12, 20e-3) == pytest.approx(1 - math.exp(-0.52), rel=1e-12)
    assert vco.alpha_from(0.26e-9, 10e-12, 40e-3) == pytest.approx(1 - math.exp(-1.04), rel=1e-12)
    for args in ((0.26e-9, 0.0, 20e-3), (0.26e-9, 10e-12, 0.0), (-1e-9, 10e-12, 20e-3)):
        with pytest.raises(sr.SimError):
            vco.alpha_from(*args)


def test_set_temperature():
    deck = "* title\n.lib x\n.temp 25\n.param vdd=1.2\n"
    assert vco.set_temperature(deck, -40).splitlines()[2] == ".temp -40"
    assert vco.set_temperature(deck, 105).count(".temp") == 1
    with pytest.raises(sr.SimError):
        vco.set_temperature("* title\n.lib x\n", 105)
    with pytest.raises(sr.SimError):
        vco.set_temperature(deck + ".TEMP 27\n", 105)


def test_sources_and_decks_name_the_start():
    assert "Ipre outn outp" in vco.bench_sources(3, 1, 0.6, 1.2, "preset")
    assert "Ikick 0 outp" in vco.bench_sources(3, 1, 0.6, 1.2, "rest")
    s = vco.bench_sources(5, 0, 0.6, 1.2, None)
    assert "Ipre" not in s and "Ikick" not in s
    assert "Vb0 b0 0 dc 1.2" in s and "Vb1 b1 0 dc 0" in s and "Vb2 b2 0 dc 1.2" in s and "Vten ten 0 dc 0" in s
    with pytest.raises(ValueError):
        vco.bench_sources(3, 1, 0.6, 1.2, "cold")
    assert "Xlf vcp vtune 0 lf" in vco.tank_circuit()


# ====================================================================================================================
# Amplitude calibration: AMP_HI, the logic's search, start-up ratio, envelope settling
# ====================================================================================================================
def flag_wave(edges, vdd=1.2, t_end=40e-9, n=4001):
    """A flag that toggles at each time in edges, starting low, with 50 ps ramps."""
    t = np.linspace(0, t_end, n)
    v = np.zeros_like(t)
    for k, te in enumerate(edges):
        ramp = np.clip((t - te) / 50e-12 + 0.5, 0, 1)
        v = v + (ramp if k % 2 == 0 else -ramp) * vdd
    return t, v


def test_flag_level_and_last_edge():
    t, v = flag_wave([12e-9])
    level, last = vco.flag_level(t, v, 1.2, 40e-9)
    assert level == 1
    assert last == pytest.approx(12e-9, abs=20e-12)
    t, v = flag_wave([6e-9, 24e-9])
    level, last = vco.flag_level(t, v, 1.2, 40e-9)
    assert level == 0
    assert last == pytest.approx(24e-9, abs=20e-12)
    t, v = flag_wave([])
    level, last = vco.flag_level(t, v, 1.2, 40e-9)
    assert level == 0 and math.isnan(last)


def test_flag_level_refuses_chatter_midrail_and_bad_input():
    t, v = flag_wave([12e-9, 33e-9, 35e-9])
    with pytest.raises(sr.SimError, match="crossed"):
        vco.flag_level(t, v, 1.2, 40e-9)
    t, v = flag_wave([])
    with pytest.raises(sr.SimError, match="between the rails"):
        vco.flag_level(t, v + 0.6, 1.2, 40e-9)
    bad = v.copy()
    bad[10] = np.nan
    with pytest.raises(sr.SimError):
        vco.flag_level(t, bad, 1.2, 40e-9)
    with pytest.raises(sr.SimError):
        vco.flag_level(t[::-1], v, 1.2, 40e-9)
    with pytest.raises(sr.SimError):
        vco.flag_level(t, v, 1.2, 80e-9)


@pytest.mark.parametrize("limit", range(-1, 8))
def test_successive_approximation_finds_the_largest_code_below(limit):
    # AMP_HI = 1 above code `limit`; the search must end at max(limit, 0) in three trials
    code, trials = vco.successive_approximation(lambda c: int(c > limit))
    assert code == max(limit, 0)
    assert [c for c, _ in trials][0] == 4 and len(trials) == 3
    assert all(f == int(c > limit) for c, f in trials)


def test_successive_approximation_refuses_a_garbled_reading():
    with pytest.raises(sr.SimError, match="not 0 or 1"):
        vco.successive_approximation(lambda c: 0.5)
    with pytest.raises(sr.SimError):
        vco.successive_approximation(lambda c: None)


def test_startup_ratio():
    freq = np.linspace(3.3e9, 4.3e9, 11)
    gm = 0.03
    # tank losses 5 mS at 3.8 GHz less the pair's gm/2: ratio 0.03 / (2 x 5 mS) = 3
    gtank = 5e-3 + 1e-12 * (freq - 3.8e9) - gm / 2
    assert vco.startup_ratio(freq, gtank, gm, 3.8e9) == pytest.approx(3.0, rel=1e-9)
    assert vco.startup_ratio(freq, gtank, 2 * gm, 3.8e9) != pytest.approx(3.0, rel=0.1)
    with pytest.raises(sr.SimError):
        vco.startup_ratio(freq, gtank, gm, 4.5e9)
    with pytest.raises(sr.SimError):
        vco.startup_ratio(freq[::-1], gtank, gm, 3.8e9)
    with pytest.raises(sr.SimError):
        vco.startup_ratio(freq, np.full_like(freq, np.nan), gm, 3.8e9)
    with pytest.raises(sr.SimError):
        vco.startup_ratio(freq, gtank, -gm, 3.8e9)


def stepped_tank(t_step=100e-9, tau=65e-9, t_end=400e-9, f=3.8e9):
    """A tank whose peak falls from 0.50 to 0.40 V at t_step with time constant tau, 20 samples a cycle."""
    t = np.arange(0, t_end, 1 / (20 * f))
    a = np.where(t < t_step, 0.5, 0.4 + 0.1 * np.exp(-(t - t_step) / tau))
    return t, a * np.sin(2 * np.pi * f * t)


def test_envelope_peaks_and_settle_time():
    t, v = stepped_tank(t_end=1000e-9)
    pk_t, pk = vco.envelope_peaks(t, v)
    assert pk[pk_t < 90e-9].min() == pytest.approx(0.5, rel=0.01)
    ts, final = vco.settle_time(pk_t, pk, 100e-9, 1000e-9)
    # within 1 % of 0.40 V: 0.1 exp(-t / 65 ns) = 0.004, t = 65 ns ln 25 = 209 ns
    assert final == pytest.approx(0.4, rel=2e-3)
    assert ts == pytest.approx(65e-9 * math.log(25), abs=3e-9)
    t2, v2 = stepped_tank(tau=130e-9, t_end=1900e-9)
    ts2, _ = vco.settle_time(*vco.envelope_peaks(t2, v2), 100e-9, 1900e-9)
    assert ts2 == pytest.approx(2 * ts, rel=0.05)


def test_settle_time_refuses():
    t, v = stepped_tank(t_end=200e-9)
    pk_t, pk = vco.envelope_peaks(t, v)
    with pytest.raises(sr.SimError, match="still moving"):
        vco.settle_time(pk_t, pk, 100e-9, 200e-9)
    with pytest.raises(sr.SimError):
        vco.settle_time(pk_t, pk, 199e-9, 200e-9)
    with pytest.raises(sr.SimError):
        vco.envelope_peaks(t, v[:-1])
    with pytest.raises(sr.SimError):
        vco.envelope_peaks(t[:20], v[:20])


def test_code_levels():
    assert vco.code_levels(5, 1.2) == [1.2, 0.0, 1.2]
    for bad in (-1, 8, 2.0):
        with pytest.raises(sr.SimError):
            vco.code_levels(bad, 1.2)
