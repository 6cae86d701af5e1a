# ======================================================================================================================
# test_wrdata.py  wrdata reading and run errors
# ======================================================================================================================
import numpy as np
import pytest

import measure as ms
import spicerun as sr
from spicerun import SimError


def test_read_columns_and_values(case):
    w = sr.read_wrdata(case("edges"), ["v(a)", "i(VDD)"])
    assert sorted(w) == ["i(vdd)", "time", "v(a)"]          # names are lower-cased
    assert len(w["time"]) == 1001 and len(w["v(a)"]) == 1001 and len(w["i(vdd)"]) == 1001
    assert w["time"][0] == 0.0
    assert w["time"][1] == pytest.approx(20e-12, rel=1e-9)
    assert w["time"][-1] == pytest.approx(20e-9, rel=1e-9)
    assert w["i(vdd)"][0] == pytest.approx(-2e-3, rel=1e-9)    # sign as written: ngspice's
    assert w["i(vdd)"][-1] == pytest.approx(-6e-3, rel=1e-9)
    assert w["v(a)"][0] == 0.0 and w["v(a)"][60] == pytest.approx(1.2)   # 1.2 ns: high


def test_read_any_case_of_name(case):
    w = sr.read_wrdata(case("ten_n30_late"), ["V(OUTP)", "i(vdd)", "I(VDD)"])
    assert {"v(outp)", "v(outn)", "v(fb)", "v(ref_p)", "v(vtune)", "i(vdd)"} <= set(w)


def test_missing_file(tmp_path):
    with pytest.raises(SimError):
        sr.read_wrdata(tmp_path / "nothing.txt", [])


def test_missing_column(case):
    with pytest.raises(SimError):
        sr.read_wrdata(case("edges"), ["v(a)", "v(b)"])


@pytest.mark.parametrize("name", [
    "bad_header_only",       # the header and no row
    "bad_one_row",           # a single time point is no waveform
    "bad_nonnumeric",        # 'abc' in a row
    "bad_short_row",         # one row a value short: unequal lengths
    "bad_columns",           # three names, two values a row
])
def test_garbled_files_are_refused(case, name):
    with pytest.raises(SimError):
        sr.read_wrdata(case(name), [])
    with pytest.raises(SimError):
        sr.read_wrdata(case(name), ["v(a)"])


def test_file_without_header_is_refused(case):
    # a wrdata file written without wr_vecnames: its first row is taken for names, so no asked column exists
    with pytest.raises(SimError):
        sr.read_wrdata(case("bad_no_header"), ["v(a)"])


@pytest.mark.parametrize("name", ["bad_nan", "bad_time_back"])
def test_not_finite_or_backward_time_fails_at_the_measurement(case, name):
    # the reader takes the numbers as written; the measurement on them must refuse
    with pytest.raises((SimError, ms.MeasureError)):
        w = sr.read_wrdata(case(name), ["v(a)", "v(b)"])
        ms.crossings(w["time"], w["v(a)"], 0.6, "rise")
    with pytest.raises((SimError, ms.MeasureError)):
        w = sr.read_wrdata(case(name), ["v(a)", "v(b)"])
        ms.sample_at(w["time"], w["v(a)"], [0.5e-9])


def test_empty_file(tmp_path):
    p = tmp_path / "empty.txt"
    p.write_text("")
    with pytest.raises(SimError):
        sr.read_wrdata(p, [])
    p.write_text("time v(a)\n\n\n\n")
    with pytest.raises(SimError):
        sr.read_wrdata(p, [])


def test_simerror_is_an_error():
    # benches catch SimError to exit non-zero; it must not be a warning or a plain Exception subclass missed there
    assert issubclass(SimError, RuntimeError)
    assert issubclass(ms.MeasureError, ValueError)


def test_read_then_measure_round_trip(case):
    w = sr.read_wrdata(case("sine"), ["v(outp)", "v(outn)"])
    assert np.all(np.diff(w["time"]) > 0)
    assert ms.frequency(w["time"], w["v(outp)"]) == pytest.approx(3.875e9, rel=1e-9)
