# ======================================================================================================================
# test_divider_measure.py  Checks of benches/divider.py on known waveforms
# ======================================================================================================================
import numpy as np
import pytest

import divider
import make_cases as mc
import spicerun as sr
from measure import MeasureError

VDD = 1.2
COLS = ["v(ckd_p)", "v(ckd_n)", "v(fb)", "v(fo1)", "i(vddd)", "v(fbc)"]
PS = 1e-12
TC = 1 / mc.DIV_F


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


# ---------------------------------------------------------------- FBC
def test_fbc_ahead_and_high_time(wave):
    r = divider.check_wave(wave("div_n31", COLS), 31, VDD, False, mc.DIV_F)
    assert r["ok"]
    # FBC rises 14 clock periods less 20 ps ahead of FB and stays high 8 periods
    assert r["fbc_ahead"] == pytest.approx((14 * TC - 20 * PS, 14 * TC - 20 * PS), abs=0.01 * PS)
    assert r["fbc_high"] == pytest.approx(8 * TC, abs=0.01 * PS)
    assert r["fbc_ahead_cycles"][0] == pytest.approx(14 - 20 * PS / TC, abs=1e-6)


@pytest.mark.parametrize("name", ["div_n30_fbc_a", "div_n30_fbc_b"])
def test_fbc_least_and_greatest_in_either_order(wave, name):
    # FBC 13, 14, 15 periods ahead and highs of 7, 8, 9 in the window, in opposite orders in the two cases
    r = divider.check_wave(wave(name, COLS), 30, VDD, False)
    assert r["ok"]
    assert r["fbc_ahead"] == pytest.approx((13 * TC - 20 * PS, 15 * TC - 20 * PS), abs=0.01 * PS)
    assert r["fbc_high"] == pytest.approx(7 * TC, abs=0.01 * PS)
    assert "fbc_ahead_cycles" not in r


def test_fbc_pulse_missing_or_doubled_fails(wave):
    d = wave("div_n30_fbc_a", COLS)
    t = d["time"]
    fb, _ = mc.div_fb_edges("div_n30_fbc_a")
    rise, fall = mc.div_fbc_edges("div_n30_fbc_a")
    gone = dict(d)
    gone["v(fbc)"] = np.where((t > rise[4] - 0.1e-9) & (t < fall[4] + 0.1e-9), 0.0, d["v(fbc)"])
    r = divider.check_wave(gone, 30, VDD, False)
    assert not r["ok"] and "FBC rose 0 times" in r["why"]
    extra = dict(d)
    extra["v(fbc)"] = np.where((t > fb[3] + 2 * TC) & (t < fb[3] + 4 * TC), VDD, d["v(fbc)"])
    r = divider.check_wave(extra, 30, VDD, False)
    assert not r["ok"] and "FBC rose 2 times" in r["why"]
    stuck = dict(d)
    stuck["v(fbc)"] = np.where(t > rise[5], VDD, d["v(fbc)"])
    r = divider.check_wave(stuck, 30, VDD, False)
    assert not r["ok"] and "never fell" in r["why"]
    with pytest.raises(KeyError):
        divider.check_wave({k: v for k, v in d.items() if k != "v(fbc)"}, 30, VDD, False)


# ---------------------------------------------------------------- decks and drive tables
def test_deck_carries_the_aid_and_the_bench_tail(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (text, folder, _, _), meta = divider.job(3.875e9, 31, VDD, False, 0.19, 87.6)
    assert sr.OP_AID in text.splitlines()
    assert "Ibn vdd nrep dc 100u" in text and "xbias" not in text
    assert "Vtp tp 0 sin(1.2 0.19000 3875000000.0 0 0 0)" in text
    assert "Vtn tn 0 sin(1.2 0.19000 3875000000.0 0 0 180)" in text
    assert "Rtp tp outp 87.6" in text
    assert folder == tmp_path / "divider" / "f3.875_n31" and meta[:3] == (3.875e9, 31, False)


def test_bias_deck_takes_vbn_from_the_bias_block(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    (text, _, _, _), _ = divider.job(4.266e9, 30, VDD, False, 0.11, 90.9, bias=True)
    assert sr.OP_AID in text.splitlines()
    assert "xbias vdd 0 irefcp irefvco vbn vmid bias" in text
    assert ".subckt bias " in text and "Ibn vdd nrep" not in text
    assert divider.VCO_DIODE in text
