"""benches/vco.py's own measurements: the envelope (squegging and drift) check, the window frequency, the
per-run figures, the band figures (overlap, Kvco spread, reach margin) and alpha, on tests/cases/vco_env.txt
and vco_bands.txt (make_cases.VCO_*)."""
import math

import numpy as np
import pytest

import make_cases as mc
import spicerun as sr
import vco
from measure import MeasureError

TSTOP = 24e-9          # vco_env.txt's end
C = math.sin(7 * math.pi / 16)   # 16 samples a cycle, symmetric about the crossings: the sampled peak is A x C
COLS = ["v(outp)", "v(outn)", "v(xvco.tailn)", "v(oap)", "v(oan)", "i(vddv)", "i(vddb)"]


def diff(w):
    return w["v(outp)"] - w["v(outn)"]


def test_envelope_modulation_and_drift(wave):
    w = wave("vco_env", COLS)
    mod, drift = vco.envelope_figures(w["time"], diff(w), TSTOP)
    # last 10 ns (cycles 28..46): 9 cycles at 0.40 V then 10 at 0.44 V, mean 8/19 V; the 10 ns before: 0.38 V
    mean = 8.0 / 19
    assert mod == pytest.approx(100 * 0.04 / mean, rel=1e-4)             # 9.5 %
    assert drift == pytest.approx(100 * (mean - 0.38) / mean, rel=1e-4)  # 9.75 %


def test_steady_envelope_is_flat():
    t = (np.arange(16 * 48) + 0.5) / (16 * 2e9)
    mod, drift = vco.envelope_figures(t, 0.4 * np.sin(2 * np.pi * 2e9 * t), TSTOP)
    assert mod == pytest.approx(0.0, abs=1e-9) and drift == pytest.approx(0.0, abs=1e-9)


def test_envelope_needs_cycles_and_finite_values(wave):
    w = wave("vco_env", COLS)
    t, v = w["time"], diff(w)
    with pytest.raises(sr.SimError):
        vco.envelope_figures(t[t < 15e-9], v[t < 15e-9], 15e-9)     # 20 cycles: fewer than 10 a window
    bad = v.copy()
    bad[400] = np.nan
    with pytest.raises(sr.SimError):
        vco.envelope_figures(t, bad, TSTOP)
    with pytest.raises(sr.SimError):
        vco.envelope_figures(t, v[:-1], TSTOP)


def test_window_frequency():
    tc = np.arange(48) * 0.5e-9
    assert vco.window_frequency(tc, 16e-9) == pytest.approx(2e9, rel=1e-12)
    # one late crossing at the end moves the mean by its share of the window
    late = tc.copy()
    late[-1] += 1e-12
    assert vco.window_frequency(late, 16e-9) == pytest.approx(14 / (7e-9 + 1e-12), rel=1e-12)
    with pytest.raises(sr.SimError):
        vco.window_frequency(tc, 19e-9)                  # 9 crossings after 19 ns
    with pytest.raises(sr.SimError):
        vco.window_frequency(np.full(12, 20e-9), 16e-9)  # not increasing


def test_run_figures(wave):
    r = vco.analyse_wave(wave("vco_env", COLS), TSTOP)
    assert r["f"] == pytest.approx(2e9, rel=1e-9)
    assert r["amp"] == pytest.approx(0.44 * C, rel=1e-5)
    assert r["mod_pct"] == pytest.approx(100 * 0.04 * 19 / 8, rel=1e-4)
    assert r["steps_per_cycle"] == pytest.approx(16, rel=1e-6)
    assert r["ivddv"] == pytest.approx(3e-3, rel=1e-9) and r["ivddb"] == pytest.approx(4e-3, rel=1e-9)
    assert r["cml_cm"] == pytest.approx(0.75, abs=1e-9)
    assert r["cml_swing"] == pytest.approx(0.25 * C, rel=1e-5)
    assert r["tail_mean"] == pytest.approx(0.3, abs=1e-6)
    assert r["tail_pp"] == pytest.approx(2 * 0.01 * math.cos(math.pi / 8), rel=1e-4)
    assert r["tank_cm"] == pytest.approx(0.9, abs=1e-9)


def test_run_that_did_not_start_fails(wave):
    w = wave("vco_env", COLS)
    dead = dict(w)
    dead["v(outp)"] = np.full_like(w["v(outp)"], 0.9)
    dead["v(outn)"] = np.full_like(w["v(outn)"], 0.9)
    with pytest.raises(sr.SimError):
        vco.analyse_wave(dead, TSTOP)
    bad = dict(w)
    bad["v(outn)"] = w["v(outn)"].copy()
    bad["v(outn)"][3] = np.nan
    with pytest.raises((sr.SimError, MeasureError)):
        vco.analyse_wave(bad, TSTOP)


@pytest.fixture
def bands(case):
    a = np.loadtxt(case("vco_bands"), skiprows=1)
    return a[:, 1:].T, a[:, 0]


def test_band_figures(bands):
    f, pts = bands
    r = vco.band_figures(f, pts, 3)
    steps = np.array(mc.VCO_STEPS_HZ)
    assert r["steps"] == pytest.approx(steps, rel=1e-9)
    # f_b = f_VMID(b) + K x + Q_b x^2, x = VTUNE - VMID over +-0.35 V, every band rising with VTUNE:
    # top - f_VMID = 0.35 K + 0.1225 Q, f_VMID - bottom = 0.35 K - 0.1225 Q
    q = np.array(mc.VCO_Q)
    k = mc.VCO_K
    ov = [(0.7 * k - steps[b] + 0.1225 * (q[b + 1] - q[b])) / steps[b] * 100 for b in range(7)]
    assert r["overlap_pct"] == pytest.approx(min(ov), rel=1e-9)
    assert r["overlap_pct"] == pytest.approx((280e6 - 100e6 + 0.1225 * (40e6 - 50e6)) / 100e6 * 100, rel=1e-9)
    # landing range covers segments 1..4 of every band: slopes K + Q (v_i + v_i+1 - 2 VMID), spread 35 |Q| / K
    assert r["spread"] == pytest.approx(list(35 * np.abs(q) / k), rel=1e-9)
    assert max(r["spread"]) == pytest.approx(13.125, rel=1e-9)          # band 5, in the middle
    need = [max(steps[max(b - 1, 0)], steps[min(b, 6)]) / 2 + 30e6 + 20e6 for b in range(8)]
    reach = [0.35 * k - 0.1225 * abs(q[b]) - need[b] for b in range(8)]
    assert r["reach"] == pytest.approx(reach, rel=1e-9)
    assert min(r["reach"]) == pytest.approx(31.625e6, rel=1e-9)         # band 5 again: 140 - 18.375 - 90 MHz


def test_band_figures_other_order_and_refused(bands):
    f, pts = bands
    # the bands' curvatures in the other order: the worst spread and reach move from band 5 to band 2
    x = pts - pts[3]
    q = np.array(mc.VCO_Q)
    f2 = f - np.outer(q, x ** 2) + np.outer(q[::-1], x ** 2)
    r = vco.band_figures(f2, pts, 3)
    assert int(np.argmax(r["spread"])) == 2 and max(r["spread"]) == pytest.approx(13.125, rel=1e-9)
    assert int(np.argmin(r["reach"])) == 2
    assert min(r["reach"]) == pytest.approx(140e6 - 18.375e6 - (90e6 / 2 + 50e6), rel=1e-9)
    # codes in the wrong order (frequency rising with code): no landing range, refused
    with pytest.raises((sr.SimError, MeasureError)):
        vco.band_figures(f[::-1].copy(), pts, 3)
    bad = f.copy()
    bad[2, 4] = np.nan
    with pytest.raises(sr.SimError):
        vco.band_figures(bad, pts, 3)
    with pytest.raises(sr.SimError):
        vco.band_figures(f[:, :6], pts, 3)
    with pytest.raises(sr.SimError):
        vco.band_figures(f, pts[::-1], 3)


def test_alpha():
    # tau = 10 pF / 20 mS = 0.5 ns; T0 = 0.26 ns
    assert vco.alpha_from(0.26e-9, 10e-12, 20e-3) == pytest.approx(1 - math.exp(-0.52), rel=1e-12)
    assert vco.alpha_from(0.26e-9, 10e-12, 40e-3) == pytest.approx(1 - math.exp(-1.04), rel=1e-12)
    for args in ((0.26e-9, 0.0, 20e-3), (0.26e-9, 10e-12, 0.0), (-1e-9, 10e-12, 20e-3), (0.26e-9, 10e-12, -1e-3)):
        with pytest.raises(sr.SimError):
            vco.alpha_from(*args)
