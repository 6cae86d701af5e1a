# ======================================================================================================================
# test_noise_bench.py  Noise bench readers and checks
# ======================================================================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "tests" / "cases"))
sys.path.insert(0, str(ROOT))

import measure as ms  # noqa: E402
import noise as nb  # noqa: E402
import noise_cases as nc  # noqa: E402
import spicerun as sr  # noqa: E402
from model import noise as nz  # noqa: E402


# ------------------------------------------------------------------------------------------------------------------
# Edge slope
# ------------------------------------------------------------------------------------------------------------------
def test_slope_of_rising_and_falling_edges():
    t, v = nc.clock_wave()
    assert nb.edge_slope(t, v, 0.6, "rise", 0.0) == pytest.approx(1.2 / nc.CLOCK_RISE, rel=1e-6)
    assert nb.edge_slope(t, v, 0.6, "fall", 0.0) == pytest.approx(1.2 / nc.CLOCK_FALL, rel=1e-6)


def test_slope_counts_only_edges_after_the_start():
    t, v = nc.clock_wave(periods=4)
    with pytest.raises(ms.MeasureError):
        nb.edge_slope(t, v, 0.6, "rise", 3 * 8e-9 + 1e-9)


def test_divider_window_closes_on_the_last_whole_fb_period():
    assert nb.wave_start("div", 3 / nb.FREF + 1.3e-12) == pytest.approx(1 / nb.FREF)
    assert nb.wave_start("div", 7 / nb.FREF + 1.3e-12) == pytest.approx(5 / nb.FREF)
    assert nb.wave_start("div", 4 / nb.FREF - 1e-10) == pytest.approx(1 / nb.FREF)


@pytest.mark.parametrize("edge", ["both", "up", ""])
def test_an_unknown_edge_fails(edge):
    t, v = nc.clock_wave()
    with pytest.raises(ms.MeasureError):
        nb.edge_slope(t, v, 0.6, edge, 0.0)


def test_a_flat_node_has_no_edge():
    t = np.linspace(0, 1e-8, 100)
    with pytest.raises(ms.MeasureError):
        nb.edge_slope(t, np.full_like(t, 0.3), 0.6, "rise", 0.0)


# ------------------------------------------------------------------------------------------------------------------
# Spectra and choices
# ------------------------------------------------------------------------------------------------------------------
def test_spectrum_is_read_as_a_density_squared(tmp_path):
    path = tmp_path / "node.txt"
    path.write_text(nc.SPECTRUM_TEXT)
    f, s = nb.read_spectrum(path)
    f0, s0 = nc.node_spectrum()
    assert np.allclose(f, f0, rtol=1e-9)
    assert np.allclose(s, s0, rtol=1e-8)


@pytest.mark.parametrize("text", [nc.SPECTRUM_GARBLED, nc.SPECTRUM_FALLING, " frequency onoise_spectrum\n", ""])
def test_a_garbled_spectrum_fails(tmp_path, text):
    path = tmp_path / "node.txt"
    path.write_text(text)
    with pytest.raises(sr.SimError):
        nb.read_spectrum(path)


def test_a_missing_spectrum_fails(tmp_path):
    with pytest.raises(sr.SimError):
        nb.read_spectrum(tmp_path / "absent.txt")


def test_worst_output_in_both_orders():
    assert nb.worst_output({"quad_ip": 1.0, "quad_qn": 2.0}) == "quad_qn"
    assert nb.worst_output({"quad_qn": 2.0, "quad_ip": 1.0}) == "quad_qn"
    assert nb.worst_output({"quad_ip": 3.0, "quad_qn": 2.0}) == "quad_ip"
    with pytest.raises(nz.NoiseError):
        nb.worst_output({})


def test_lock_point_and_gain_from_measured_points():
    v = [0.70, 0.50, 0.60]
    f = [3.915e9, 3.835e9, 3.875e9]
    v_lock, kvco = nb.lock_point(v, f)
    assert v_lock == pytest.approx(0.60, abs=1e-6)
    assert kvco == pytest.approx(400e6, rel=1e-3)


def test_next_target_on_the_nearest_line():
    assert nb.next_target([0.5, 0.6], [3.80e9, 3.84e9]) == pytest.approx(0.6875, abs=1e-9)
    assert nb.next_target([0.6, 0.5], [3.84e9, 3.80e9]) == pytest.approx(0.6875, abs=1e-9)


# ------------------------------------------------------------------------------------------------------------------
# VCO interface
# ------------------------------------------------------------------------------------------------------------------
class Interface:
    """Stands for isf.vco_noise with a fixed result."""

    def __init__(self, result, scale=1.0):
        self.result, self.scale = result, scale

    def vco_noise(self, tail_en, band, vtune, folder, workers=None, cycle=None):
        return self.result

    def L(self, result, df):
        df = np.asarray(df, dtype=float)
        return self.scale * sum(nz.vco_l(result, df).values())


POINT = dict(tail_en=1, band=3, vtune=0.6)


def test_a_consistent_vco_result_is_taken(tmp_path):
    res = nb.vco_noise(Interface(nc.VCO_FILTER), POINT, tmp_path)
    assert res is nc.VCO_FILTER


def test_a_vco_result_whose_sum_disagrees_fails(tmp_path):
    with pytest.raises(nz.NoiseError):
        nb.vco_noise(Interface(nc.VCO_FILTER, scale=1.002), POINT, tmp_path)


def test_a_vco_result_on_another_channel_fails(tmp_path):
    far = {**nc.VCO_FILTER, "f0_hz": 3.70e9}
    with pytest.raises(nz.NoiseError):
        nb.vco_noise(Interface(far), POINT, tmp_path)


@pytest.mark.parametrize("key", ["f0_hz", "sources", "core_s", "netlist", "alpha"])
def test_a_vco_result_without_a_key_fails(tmp_path, key):
    short = {k: v for k, v in nc.VCO_FILTER.items() if k != key}
    with pytest.raises((nz.NoiseError, KeyError)):
        nb.vco_noise(Interface(short), POINT, tmp_path)


def test_lock_point_is_bracketed_by_the_points_on_either_side():
    v = [0.5153, 0.5182, 0.57, 0.5953, 0.5982]
    assert nb.bracketed(v, 0.558)
    assert nb.bracketed(list(reversed(v)), 0.558)
    assert not nb.bracketed(v, 0.61)
    assert not nb.bracketed(v, 0.50)
    assert not nb.bracketed([0.40, 0.60], 0.50)


def test_bracket_points_leave_out_a_side_already_measured():
    assert nb.bracket_points(0.638, [], 0.25, 0.95) == [0.598, 0.678]
    assert nb.bracket_points(0.638, [0.6], 0.25, 0.95) == [0.678]
    assert nb.bracket_points(0.562, [0.6], 0.25, 0.95) == [0.522]
    assert nb.bracket_points(0.638, [0.6, 0.67], 0.25, 0.95) == []


def test_bracket_points_take_no_measured_point_too_near_or_too_far():
    assert nb.bracket_points(0.638, [0.63], 0.25, 0.95) == [0.598, 0.678]
    assert nb.bracket_points(0.638, [0.55], 0.25, 0.95) == [0.598, 0.678]


def test_bracket_points_stay_inside_the_window():
    assert nb.bracket_points(0.93, [], 0.25, 0.95) == [0.89, 0.94]


# ------------------------------------------------------------------------------------------------------------------
# Tank drive
# ------------------------------------------------------------------------------------------------------------------
def tank_wave(amp_p, amp_n, f=3.875e9, cycles=12, vdd=1.2):
    t = np.arange(int(cycles * 200)) / (200 * f)
    third = 0.03 * np.sin(6 * np.pi * f * t)
    return {"time": t, "v(outp)": vdd + amp_p * np.sin(2 * np.pi * f * t) + third,
            "v(outn)": vdd - amp_n * np.sin(2 * np.pi * f * t) - third}


def test_tank_amplitude_a_side_is_the_mean_of_both_fundamentals():
    w = tank_wave(0.20, 0.18)
    assert nb.side_amplitude(w, 1e-9, 3e-9) == pytest.approx(0.19, rel=2e-3)
    swapped = {**w, "v(outp)": w["v(outn)"], "v(outn)": w["v(outp)"]}
    assert nb.side_amplitude(swapped, 1e-9, 3e-9) == pytest.approx(0.19, rel=2e-3)


def test_tank_amplitude_follows_the_drive():
    assert nb.side_amplitude(tank_wave(0.4, 0.4), 1e-9, 3e-9) == pytest.approx(0.4, rel=2e-3)


def test_tank_amplitude_needs_two_whole_cycles():
    with pytest.raises(ms.MeasureError):
        nb.side_amplitude(tank_wave(0.2, 0.2), 1.0e-9, 1.3e-9)
    with pytest.raises(ms.MeasureError):
        nb.side_amplitude(tank_wave(0.2, 0.2), 4e-9, 6e-9)
