"""benches/quad.py's own measurements (quadrature error, duty cycles, clock common mode and swing, power) on
the synthetic outputs of tests/cases/quad_a.txt and quad_b.txt (make_cases.QUAD: each output's rising-edge
phase after IP's and its duty cycle)."""
import numpy as np
import pytest

import quad
import spicerun as sr
from measure import MeasureError

VDD = 1.2
COLS = ["v(ip)", "v(qp)", "v(in)", "v(qn)", "v(ckq_p)", "v(ckq_n)", "i(vddq)"]


def test_quad_a(wave):
    m = quad.analyse(wave("quad_a", COLS), VDD)
    assert 1 / m["period"] == pytest.approx(3.875e9 / 2, rel=1e-6)
    # IP 0, QP 93, IN 181, QN 270 deg: spacings 93, 88, 89, 90; the worst is +3 (first), ahead of -2
    assert m["spac"] == pytest.approx({"ip>qp": 93.0, "qp>in": 88.0, "in>qn": 89.0, "qn>ip": 90.0}, abs=1e-4)
    assert m["quad_err"] == pytest.approx(3.0, abs=1e-4)
    assert m["duty"] == pytest.approx({"ip": 50.0, "qp": 48.0, "in": 51.0, "qn": 52.5}, abs=1e-4)
    assert m["cm"] == pytest.approx(0.725, abs=1e-9)
    assert m["swing"] == pytest.approx(0.3, abs=1e-9)
    assert m["p_mw"] == pytest.approx(3.0, rel=1e-9)          # -2.5 mA after settling, x 1.2 V
    assert m["lv"]["qn"] == pytest.approx((0.0, VDD), abs=1e-9)


def test_quad_b(wave):
    m = quad.analyse(wave("quad_b", COLS), VDD)
    # IP 0, QP 89, IN 175, QN 268: spacings 89, 86, 93, 92; the worst is -4 (second), +3 after it
    assert m["spac"] == pytest.approx({"ip>qp": 89.0, "qp>in": 86.0, "in>qn": 93.0, "qn>ip": 92.0}, abs=1e-4)
    assert m["quad_err"] == pytest.approx(4.0, abs=1e-4)
    assert m["duty"] == pytest.approx({"ip": 53.0, "qp": 50.0, "in": 47.0, "qn": 50.0}, abs=1e-4)
    assert m["cm"] == pytest.approx(0.70, abs=1e-9)
    assert m["swing"] == pytest.approx(0.2, abs=1e-9)
    assert m["p_mw"] == pytest.approx(1.8, rel=1e-9)


def test_swapped_outputs_show_in_the_order(wave):
    # QP and QN swapped (the quadrature turned round): the spacing names show it, the error is the same size
    d = wave("quad_a", COLS)
    d["v(qp)"], d["v(qn)"] = d["v(qn)"], d["v(qp)"]
    m = quad.analyse(d, VDD)
    assert set(m["spac"]) == {"ip>qn", "qn>in", "in>qp", "qp>ip"}


def test_too_few_edges_or_wrong_period_or_garbled_fail(wave):
    d = wave("quad_a", COLS)
    cut = {k: v[d["time"] < 15e-9] for k, v in d.items()}
    with pytest.raises(sr.SimError):
        quad.analyse(cut, VDD)
    stuck = dict(d)
    stuck["v(in)"] = np.zeros_like(d["v(in)"])        # IN never switches
    with pytest.raises(sr.SimError):
        quad.analyse(stuck, VDD)
    slow = dict(d)
    slow["time"] = d["time"] * 1.05                    # output period 5 % off twice the input's
    with pytest.raises(sr.SimError):
        quad.analyse(slow, VDD)
    bad = dict(d)
    bad["v(qp)"] = d["v(qp)"].copy()
    bad["v(qp)"][50] = np.inf
    with pytest.raises(MeasureError):
        quad.analyse(bad, VDD)
    with pytest.raises(KeyError):
        quad.analyse({k: v for k, v in d.items() if k != "i(vddq)"}, VDD)


def test_measure_reads_the_folder(tmp_path, case):
    (tmp_path / "wave.txt").write_text(case("quad_b").read_text())
    assert quad.measure(tmp_path, VDD)["quad_err"] == pytest.approx(4.0, abs=1e-4)
    with pytest.raises(sr.SimError):
        quad.measure(tmp_path / "nothing", VDD)
