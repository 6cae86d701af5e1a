# ======================================================================================================================
# test_spicerun.py  Corners, crossings and `at` points of the benches
# ======================================================================================================================
import pytest

import spicerun as sr


@pytest.fixture
def clean(monkeypatch):
    for key in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_PROCESS", "SIGNOFF_HEADER",
                "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        monkeypatch.delenv(key, raising=False)
    return monkeypatch


def test_a_corner_by_name(clean):
    clean.setenv("CORNER", "ss")
    c = sr.corner()
    assert (c["process"], c["vdd"], c["temp"], c["res"], c["point"]) == ("ss", 1.14, 105, "wcs", "ss")
    text = sr.header_text()
    assert "mos_ss" in text and "res_wcs" in text and ".temp 105\n" in text and ".param vdd=1.14\n" in text


def test_a_crossing_by_name(clean):
    clean.setenv("CORNER", "ff_hot_low")
    c = sr.corner()
    assert (c["process"], c["vdd"], c["temp"], c["res"]) == ("ff", 1.14, 105, "bcs")
    assert "mos_ff" in sr.header_text() and ".temp 105\n" in sr.header_text()


def test_an_at_point_moves_vdd_and_temperature_only(clean):
    clean.setenv("CORNER", "ss")
    clean.setenv("SIGNOFF_VDD", "1.26")
    clean.setenv("SIGNOFF_TEMP", "-40")
    c = sr.corner()
    assert (c["process"], c["vdd"], c["temp"], c["res"], c["cap"]) == ("ss", 1.26, -40, "wcs", "wcs")
    assert c["point"] == "ss_-40C_1.26V" and c["name"] == "ss"
    text = sr.header_text()
    assert ".temp -40\n" in text and ".param vdd=1.26\n" in text and "mos_ss" in text
    assert sr.run_dir().name == "ss_-40C_1.26V"


def test_the_corner_under_signoff_takes_its_point(clean):
    clean.setenv("CORNER", "tt")
    clean.setenv("SIGNOFF_CORNER", "ff")
    clean.setenv("SIGNOFF_PROCESS", "ff")
    clean.setenv("SIGNOFF_VDD", "1.14")
    clean.setenv("SIGNOFF_TEMP", "105")
    c = sr.corner()
    assert (c["name"], c["vdd"], c["temp"], c["point"]) == ("ff", 1.14, 105, "ff_105C_1.14V")


def test_an_unknown_corner_or_a_garbled_point_fails(clean):
    clean.setenv("CORNER", "tt_warm")
    with pytest.raises(sr.SimError):
        sr.corner()
    clean.setenv("CORNER", "ss")
    clean.setenv("SIGNOFF_VDD", "1.2V")
    with pytest.raises(sr.SimError):
        sr.corner()
