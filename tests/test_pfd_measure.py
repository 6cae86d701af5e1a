# ======================================================================================================================
# test_pfd_measure.py  Tests of the pfd bench's measurements
# ======================================================================================================================
import numpy as np
import pytest

import make_cases as mc
import pfd
import spicerun as sr
from measure import MeasureError

PS = 1e-12
VDD = 1.2


@pytest.fixture
def d(wave):
    return wave("pfd", ["v(up)", "v(upb)", "v(dn)", "v(dnb)", "v(xp.qu)", "v(xp.qd)", "v(xp.n1)", "v(xp.rstb)",
                        "i(vdd)"])


def test_pulse_widths_and_difference(d):
    r = pfd.analyse(d, VDD)
    # UP: 70 -> 410 ps after REF (340 ps wide); DN: 100 -> 420 ps (320 ps): UP - DN = +20 ps (UP longer)
    assert r["up_w"] == pytest.approx(340 * PS, abs=0.01 * PS)
    assert r["dn_w"] == pytest.approx(320 * PS, abs=0.01 * PS)
    assert r["dt"] == pytest.approx(20 * PS, abs=0.01 * PS)
    # both high from DN's rise (100 ps) to UP's fall (410 ps)
    assert r["overlap"] == pytest.approx(310 * PS, abs=0.01 * PS)


def test_reset_path_delays(d):
    r = pfd.analyse(d, VDD)
    assert r["and_delay"] == pytest.approx(mc.PFD_AND, abs=0.01 * PS)      # 40 ps, from the later Q (QD)
    assert r["reset_delay"] == pytest.approx(mc.PFD_RST, abs=0.01 * PS)    # 200 ps
    assert r["reset_to_q"] == pytest.approx(mc.PFD_RQ, abs=0.01 * PS)      # 60 ps, UP flop (QD's is 75 ps)


def test_skews_take_the_worse_edge_pair(d):
    r = pfd.analyse(d, VDD)
    # UP/UPB: 3 ps on UP's rise, 7 ps on its fall (the worse second); DN/DNB: 5 ps (early) then 2 ps
    assert r["skew_up"] == pytest.approx(7 * PS, abs=0.01 * PS)
    assert r["skew_dn"] == pytest.approx(5 * PS, abs=0.01 * PS)


def test_edges_10_90(d):
    r = pfd.analyse(d, VDD)
    for name, (ramp_r, ramp_f) in mc.PFD_RAMPS.items():
        tr, tf = r["edges"][name]
        assert tr == pytest.approx(0.8 * ramp_r, abs=0.05 * PS), name
        assert tf == pytest.approx(0.8 * ramp_f, abs=0.05 * PS), name


def test_power_over_whole_cycles(d):
    r = pfd.analyse(d, VDD)
    # i(vdd) = -(20 + t/ns) uA over 17..41 ns (whole cycles after SKIP): mean 49 uA, x 1.2 V
    assert r["power"] == pytest.approx(1.2 * 49e-6, rel=1e-6)
    assert r["up_levels"] == pytest.approx((0.0, VDD), abs=1e-6)


def test_transfer_gain_and_dead_zone():
    # dt = 0.9 pe + 1 ps: gain 0.9; at +5: 5.5 (0.5 off), at -5: -3.5 (1.5 off: the worse, second)
    gain, dz = pfd.transfer({pe: 0.9 * pe + 1 for pe in (0, 5, -5, 20, -20, 100, -100)})
    assert gain == pytest.approx(0.9, rel=1e-9)
    assert dz == pytest.approx(1.5, rel=1e-9)
    # the other order: dt = 1.1 pe, and 2 ps more at +5: at +5: 7.5 (2.5 off, the worse, first), at -5: -5.5 (0.5)
    gain, dz = pfd.transfer({pe: 1.1 * pe + (2.0 if pe == 5 else 0.0) for pe in (0, 5, -5, 20, -20)})
    assert dz == pytest.approx(2.5, rel=1e-9)
    assert gain == pytest.approx(np.polyfit([-20, -5, 0, 5, 20], [-22, -5.5, 0, 7.5, 22], 1)[0], rel=1e-9)
    with pytest.raises(KeyError):
        pfd.transfer({0: 0.0, 5: 5.0, -5: -5.0, 20: 20.0})       # -20 missing


def test_cut_or_garbled_waveform_fails(d):
    cut = {k: v[d["time"] < 20e-9] for k, v in d.items()}          # only 2.5 cycles: pulses missing
    with pytest.raises(sr.SimError):
        pfd.analyse(cut, VDD)
    bad = dict(d)
    bad["v(up)"] = d["v(up)"].copy()
    bad["v(up)"][100] = np.nan
    with pytest.raises(MeasureError):
        pfd.analyse(bad, VDD)
    missing = {k: v for k, v in d.items() if k != "v(dnb)"}
    with pytest.raises(KeyError):
        pfd.analyse(missing, VDD)
