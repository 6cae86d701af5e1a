# ======================================================================================================================
# test_noise_model.py  Noise transfers, integral and source checks
# ======================================================================================================================
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tests" / "cases"))

import noise_cases as nc  # noqa: E402
from model import noise as nz  # noqa: E402

K_T = nz.K_BOLTZMANN * (25 + 273.15)


def case_loop(load=True):
    y3 = (lambda f: 2j * np.pi * np.asarray(f) * nc.VCO_LOAD_F) if load else None
    return nz.Loop(**nc.LOOP, load=y3)


# ------------------------------------------------------------------------------------------------------------------
# Integral
# ------------------------------------------------------------------------------------------------------------------
def test_flat_profile_integrates_to_its_closed_form():
    f = nz.grid()
    l0 = 10 ** (nc.FLAT_DBC / 10)
    expect = np.sqrt(2 * l0 * (nz.F_HIGH - nz.F_LOW)) / (2 * np.pi * nc.F_OUT)
    assert nz.rj(f, np.full_like(f, l0), nc.F_OUT) == pytest.approx(expect, rel=1e-9)


def test_falling_profile_integrates_exactly_on_a_coarse_grid():
    f = np.logspace(4, np.log10(62.5e6), 6)
    area = nc.SLOPE_A * (1 / nz.F_LOW - 1 / nz.F_HIGH)
    assert nz.integrate(f, nc.SLOPE_A / f ** 2) == pytest.approx(area, rel=1e-9)
    assert nz.integrate(f, 1e-9 / f) == pytest.approx(1e-9 * np.log(nz.F_HIGH / nz.F_LOW), rel=1e-9)


def test_integral_is_cut_at_the_band_ends():
    f = np.logspace(3, 9, 200)
    l0 = 1e-14
    assert nz.integrate(f, np.full_like(f, l0)) == pytest.approx(l0 * (nz.F_HIGH - nz.F_LOW), rel=1e-9)


def test_a_doubled_profile_gives_sqrt2_the_jitter():
    f = nz.grid()
    l = nc.SLOPE_A / f ** 2
    assert nz.rj(f, 2 * l, nc.F_OUT) / nz.rj(f, l, nc.F_OUT) == pytest.approx(np.sqrt(2), rel=1e-12)


@pytest.mark.parametrize("f", [np.logspace(4.1, np.log10(62.5e6), 50), np.logspace(4, 7, 50),
                               np.array([1e4]), np.array([1e4, 1e5, 1e5, 62.5e6]), np.array([1e4, np.nan, 62.5e6])])
def test_a_grid_that_misses_the_band_fails(f):
    with pytest.raises(nz.NoiseError):
        nz.integrate(f, np.ones_like(f) * 1e-14)


@pytest.mark.parametrize("bad", [-1e-14, np.nan, np.inf])
def test_a_bad_density_fails(bad):
    f = nz.grid()
    s = np.full_like(f, 1e-14)
    s[len(f) // 2] = bad
    with pytest.raises(nz.NoiseError):
        nz.integrate(f, s)


def test_a_density_of_the_wrong_length_fails():
    f = nz.grid()
    with pytest.raises(nz.NoiseError):
        nz.integrate(f, np.full(len(f) - 1, 1e-14))


# ------------------------------------------------------------------------------------------------------------------
# Reference and VCO profiles
# ------------------------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("f, dbc", nc.REFERENCE_POINTS)
def test_reference_profile(f, dbc):
    assert nz.db(nz.reference_l([f])[0]) == pytest.approx(dbc, abs=0.01)


def test_vco_profile_sums_its_terms():
    l = nz.vco_l(nc.VCO_FILTER, [1e6])
    assert nz.db(sum(l.values())[0]) == pytest.approx(-110.0, abs=1e-9)
    tail = nc.VCO_FILTER["sources"]["tail"]
    assert l["tail"][0] == pytest.approx(tail["white"] / 1e12 + tail["flicker"] / 1e18, rel=1e-12)


def test_pn_gain_in_both_orders():
    assert nz.pn_gain_db(nc.VCO_FILTER, nc.VCO_FALLBACK) == pytest.approx(3.0, abs=1e-9)
    assert nz.pn_gain_db(nc.VCO_FALLBACK, nc.VCO_FILTER) == pytest.approx(-3.0, abs=1e-9)


@pytest.mark.parametrize("name", sorted(nc.BAD_VCO))
def test_a_garbled_vco_result_fails(name):
    with pytest.raises(nz.NoiseError):
        nz.vco_l(nc.BAD_VCO[name], [1e6])


def test_a_missing_vco_result_fails():
    with pytest.raises(nz.NoiseError):
        nz.vco_l(None, [1e6])


# ------------------------------------------------------------------------------------------------------------------
# Transfers
# ------------------------------------------------------------------------------------------------------------------
def test_vco_noise_is_passed_above_the_loop_and_suppressed_below():
    loop = case_loop()
    fc = nz.lp.crossover(loop.icp, loop.kvco, loop.n, loop.rc, loop.delay, loop.load)[0]
    assert 0.5e6 < fc < 3e6
    far, near = np.array([50 * fc]), np.array([fc / 100])
    assert nz.from_vco(loop, far, 1.0)[0] == pytest.approx(1 / 4, rel=0.02)
    assert nz.from_vco(loop, near, 1.0)[0] < 1e-4


def test_reference_is_multiplied_by_n_in_band_and_suppressed_above():
    loop = case_loop()
    low, high = np.array([1e3]), np.array([60e6])
    assert nz.from_reference(loop, low, 1.0)[0] == pytest.approx((31 / 2) ** 2, rel=1e-3)
    assert nz.from_reference(loop, high, 1.0)[0] < 1e-1 * (31 / 2) ** 2


def test_pump_noise_is_a_phase_at_the_pfd():
    loop = case_loop()
    f = np.array([1e4])
    s_i = 1e-22
    expect = (2 * np.pi / loop.icp) ** 2 * s_i / 2 * (31 / 2) ** 2
    assert nz.from_pump(loop, f, s_i)[0] == pytest.approx(expect, rel=1e-3)


def test_timing_noise_at_the_pfd():
    loop = case_loop()
    f = np.array([1e4])
    s_t = 1e-30
    expect = (2 * np.pi * nz.FREF) ** 2 * s_t / 2 * (31 / 2) ** 2
    assert nz.from_timing(loop, f, s_t)[0] == pytest.approx(expect, rel=1e-3)


def nodal_vtune(f, rc, y3, e1=0.0, e3=0.0):
    """VTUNE of the filter with the pump open, e1 in series with R1 and e3 with R3, by nodal analysis."""
    r1, c1, c2, r3, c3 = rc
    s = 2j * np.pi * f
    g1, g3 = 1 / r1, 1 / r3
    # nodes: VCP, the R1-C1 node, VTUNE
    y = np.array([[g1 + s * c2 + g3, -g1, -g3],
                  [-g1, g1 + s * c1, 0],
                  [-g3, 0, g3 + s * c3 + y3]], dtype=complex)
    i = np.array([-e1 * g1 + e3 * g3, e1 * g1, -e3 * g3], dtype=complex)
    return np.linalg.solve(y, i)[2]


@pytest.mark.parametrize("f", [1e4, 3e5, 2e6, 3e7])
def test_filter_resistor_noise_against_nodal_analysis(f):
    loop = case_loop()
    y3 = 2j * np.pi * f * nc.VCO_LOAD_F
    rc = loop.rc
    got = nz.resistor_vtune(loop, np.array([f]), 25.0)
    v1 = abs(nodal_vtune(f, rc, y3, e1=1.0)) ** 2 * 4 * K_T * rc[0]
    v3 = abs(nodal_vtune(f, rc, y3, e3=1.0)) ** 2 * 4 * K_T * rc[3]
    assert got["r1"][0] == pytest.approx(v1, rel=1e-9)
    assert got["r3"][0] == pytest.approx(v3, rel=1e-9)


def test_vtune_noise_limits():
    loop = case_loop()
    far = np.array([60e6])
    s_v = 1e-16
    assert nz.from_vtune(loop, far, s_v)[0] == pytest.approx((loop.kvco / 60e6) ** 2 * s_v / 2 / 4, rel=0.02)


def test_output_timing_is_not_filtered_by_the_loop():
    f = np.array([1e4, 1e7])
    got = nz.from_output_timing(f, np.array([1e-32, 1e-32]), nc.F_OUT)
    assert np.allclose(got, (2 * np.pi * nc.F_OUT) ** 2 * 1e-32 / 2)


@pytest.mark.parametrize("field, value", [("icp", 0.0), ("kvco", -1.0), ("rc", (9e3, 70e-12, 2.3e-12, 5.8e3)),
                                          ("rc", (9e3, 70e-12, 0.0, 5.8e3, 0.6e-12))])
def test_a_bad_loop_fails(field, value):
    with pytest.raises(nz.NoiseError):
        nz.Loop(**{**nc.LOOP, field: value})


# ------------------------------------------------------------------------------------------------------------------
# Sampled and gated noise
# ------------------------------------------------------------------------------------------------------------------
def test_sampled_node_noise_keeps_its_variance():
    fv, sv = nc.node_spectrum()
    f = np.logspace(4, np.log10(nc.EDGE_RATE / 2), 400)
    s_t = nz.sampled("node", f, fv, sv, nc.EDGE_RATE, nc.NODE_SLOPE)
    variance = nc.NODE_S0 * nc.NODE_POLE * np.pi / 2 / nc.NODE_SLOPE ** 2
    assert np.mean(s_t) * nc.EDGE_RATE / 2 == pytest.approx(variance, rel=0.05)
    assert np.ptp(s_t) / np.mean(s_t) < 0.05


def test_sampled_noise_falls_as_the_slope_squared():
    fv, sv = nc.node_spectrum()
    f = np.array([1e6])
    one = nz.sampled("node", f, fv, sv, nc.EDGE_RATE, nc.NODE_SLOPE)[0]
    two = nz.sampled("node", f, fv, sv, nc.EDGE_RATE, 2 * nc.NODE_SLOPE)[0]
    assert one / two == pytest.approx(4.0, rel=1e-12)


def test_the_reading_band_takes_one_pole_off_the_node_noise():
    # a node pole P read through a pole B integrates to S0 pi/2 P B / (P + B); with B = P, half the node's
    fv, sv = nc.node_spectrum()
    f = np.logspace(4, np.log10(nc.EDGE_RATE / 2), 400)
    s_t = nz.sampled("node", f, fv, sv, nc.EDGE_RATE, nc.NODE_SLOPE, band=nc.NODE_POLE)
    variance = nc.NODE_S0 * nc.NODE_POLE * np.pi / 4 / nc.NODE_SLOPE ** 2
    assert np.mean(s_t) * nc.EDGE_RATE / 2 == pytest.approx(variance, rel=0.05)


def test_a_node_flat_to_the_sweep_top_passes_only_through_a_reading_band():
    fv, sv = nc.node_spectrum(pole=1e13)
    with pytest.raises(nz.NoiseError):
        nz.sampled("node", np.array([1e6]), fv, sv, nc.EDGE_RATE, nc.NODE_SLOPE)
    assert nz.sampled("node", np.array([1e6]), fv, sv, nc.EDGE_RATE, nc.NODE_SLOPE, band=1e10)[0] > 0


@pytest.mark.parametrize("band", [0.0, -1e9, np.inf])
def test_a_bad_reading_band_fails(band):
    fv, sv = nc.node_spectrum()
    with pytest.raises(nz.NoiseError):
        nz.sampled("node", np.array([1e6]), fv, sv, nc.EDGE_RATE, nc.NODE_SLOPE, band=band)


def test_a_sweep_that_stops_inside_the_band_fails():
    fv, sv = nc.cut_spectrum()
    with pytest.raises(nz.NoiseError):
        nz.sampled("node", np.array([1e6]), fv, sv, nc.EDGE_RATE, nc.NODE_SLOPE)


@pytest.mark.parametrize("slope, rate", [(0.0, 125e6), (-1e10, 125e6), (1e10, 1e6)])
def test_a_bad_edge_fails(slope, rate):
    fv, sv = nc.node_spectrum()
    with pytest.raises(nz.NoiseError):
        nz.sampled("node", np.array([1e4, 1e6]), fv, sv, rate, slope)


def test_gated_white_noise_scales_with_the_duty():
    f_i = np.logspace(3, 12, 181)
    s_on, s_off = np.full_like(f_i, 4e-24), np.full_like(f_i, 1e-24)
    f = np.array([1e5, 1e6])
    for duty in (0.02, 0.1):
        got = nz.gated("pump", f, f_i, s_on, s_off, duty, 0.0, nz.FREF)
        assert got == pytest.approx(duty * 4e-24 + (1 - duty) * 1e-24, rel=0.02)


@pytest.mark.parametrize("duty, edge", [(0.0, 0.0), (1.0, 0.0), (0.1, 0.2), (0.1, -0.01)])
def test_a_pulse_that_is_not_one_fails(duty, edge):
    f_i = np.logspace(3, 12, 181)
    with pytest.raises(nz.NoiseError):
        nz.gated("pump", np.array([1e6]), f_i, np.ones_like(f_i), np.ones_like(f_i), duty, edge, nz.FREF)


# ------------------------------------------------------------------------------------------------------------------
# Budget
# ------------------------------------------------------------------------------------------------------------------
def test_budget_names_every_source_and_shares_add_in_power():
    loop = case_loop()
    f = nz.grid()
    out = nz.budget(loop, f, nc.VCO_FILTER, 25.0, nc.F_OUT, pump=np.full_like(f, 1e-24),
                    timing={"divider": np.full_like(f, 1e-34)}, output={"quadgen": np.full_like(f, 1e-34)})
    assert set(out) == {"vco_pair", "vco_tail", "vco_tank", "reference", "pump", "divider", "r1", "r3", "quadgen"}
    each, total = nz.shares(f, out, nc.F_OUT)
    assert total == pytest.approx(np.sqrt(sum(v ** 2 for v in each.values())), rel=1e-9)


def test_budget_refuses_a_negative_source():
    loop = case_loop()
    f = nz.grid()
    with pytest.raises(nz.NoiseError):
        nz.budget(loop, f, nc.VCO_FILTER, 25.0, nc.F_OUT, pump=np.full_like(f, -1e-24))
