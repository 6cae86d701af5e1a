"""benches/divider.py's own checks (input cycles between FB edges after settling, FB levels, clock common mode
and swing, power) on tests/cases/div_n31.txt and div_n31_slip.txt (make_cases.DIV: the intervals between
successive FB rising edges in clock cycles; the bench checks intervals 2, 3, 4)."""
import numpy as np
import pytest

import divider
import spicerun as sr
from measure import MeasureError

VDD = 1.2
COLS = ["v(ckd_p)", "v(ckd_n)", "v(fb)", "v(fo1)", "i(vddd)"]


def test_right_ratio_passes(wave):
    # intervals 33, 29 (settling, ignored), 31, 31, 31, then 28 (after the window, ignored)
    r = divider.check_wave(wave("div_n31", COLS), 31, VDD, True)
    assert r["ok"] and r["why"] == ""
    assert r["counts"] == [31, 31, 31]
    assert r["levels"] == pytest.approx((0.0, VDD), abs=1e-9)
    assert r["cm_div"] == pytest.approx(0.75, abs=1e-9)
    assert r["swing_div"] == pytest.approx(0.3, abs=1e-9)
    assert r["p_div_mw"] == pytest.approx(1.8, rel=1e-9)     # -1.5 mA over the window, x 1.2 V
    assert r["cm_quad"] == pytest.approx(0.7, abs=1e-9)


def test_wrong_ratio_fails(wave):
    r = divider.check_wave(wave("div_n31", COLS), 30, VDD, False)
    assert not r["ok"] and "counts [31, 31, 31]" in r["why"]
    assert "cm_quad" not in r


def test_one_slip_fails(wave):
    r = divider.check_wave(wave("div_n31_slip", COLS), 31, VDD, False)
    assert not r["ok"]
    assert r["counts"] == [31, 30, 31]


def test_low_fb_level_fails(wave):
    d = wave("div_n31", COLS)
    d["v(fb)"] = d["v(fb)"] * 0.85          # high level 1.02 V, below 0.9 vdd; the counts stay right
    r = divider.check_wave(d, 31, VDD, False)
    assert r["counts"] == [31, 31, 31]
    assert not r["ok"] and "not full" in r["why"]


def test_few_edges_or_garbled_fail(wave, tmp_path, case):
    d = wave("div_n31", COLS)
    cut = {k: v[d["time"] < 30e-9] for k, v in d.items()}
    r = divider.check_wave(cut, 31, VDD, False)
    assert not r["ok"] and "FB rising edges" in r["why"]
    bad = dict(d)
    bad["v(ckd_n)"] = d["v(ckd_n)"].copy()
    bad["v(ckd_n)"][10] = np.nan
    with pytest.raises(MeasureError):
        divider.check_wave(bad, 31, VDD, False)
    with pytest.raises(sr.SimError):
        divider.check(tmp_path, 3.875e9, 31, VDD, False)       # no wave.txt
    (tmp_path / "wave.txt").write_text(case("bad_nonnumeric").read_text())
    with pytest.raises(sr.SimError):
        divider.check(tmp_path, 3.875e9, 31, VDD, False)
