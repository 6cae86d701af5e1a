# ======================================================================================================================
# test_model_loop.py  Loop gain, crossover and landing range
# ======================================================================================================================
import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks as bl  # noqa: E402
from model import loop as lp  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
ICP = 150e-6
KVCO = 400e6
N = 31
R1 = 5e3
C1 = 100e-12


def closed_form_r1c1(icp, kvco, n, r1, c1):
    """fc and PM of G = Icp Kvco (R1 + 1/sC1) / (N s): |G| = 1 gives a quadratic in w^2."""
    b = icp * kvco / n
    w2 = (b ** 2 * r1 ** 2 + np.sqrt(b ** 4 * r1 ** 4 + 4 * b ** 2 / c1 ** 2)) / 2
    w = np.sqrt(w2)
    return w / (2 * np.pi), np.degrees(np.arctan(w * r1 * c1))


def nodal_z(s, r1, c1, c2, r3, c3):
    """VTUNE per unit current into VCP, by solving the three-node network directly."""
    g1, g3 = 1 / r1, 1 / r3
    y = np.array([[g1 + s * c2 + g3, -g1, -g3],
                  [-g1, g1 + s * c1, 0],
                  [-g3, 0, g3 + s * c3]], dtype=complex)
    return np.linalg.solve(y, np.array([1, 0, 0], dtype=complex))[2]


def blocks_case(name="model_blocks"):
    return json.loads((CASES / f"{name}.json").read_text())


# ------------------------------------------------------------------------------------------------------------------
# Gain and crossover
# ------------------------------------------------------------------------------------------------------------------
def test_r1c1_loop_matches_closed_form():
    fc, pm = lp.crossover(ICP, KVCO, N, (R1, C1, 0.0))
    fc0, pm0 = closed_form_r1c1(ICP, KVCO, N, R1, C1)
    assert fc == pytest.approx(fc0, rel=1e-6)
    assert pm == pytest.approx(pm0, abs=1e-4)


def test_doubled_pump_current_follows_the_closed_form():
    fc1, _ = lp.crossover(ICP, KVCO, N, (R1, C1, 0.0))
    fc2, pm2 = lp.crossover(2 * ICP, KVCO, N, (R1, C1, 0.0))
    fc0, pm0 = closed_form_r1c1(2 * ICP, KVCO, N, R1, C1)
    assert fc2 == pytest.approx(fc0, rel=1e-6)
    assert pm2 == pytest.approx(pm0, abs=1e-4)
    assert 1.8 < fc2 / fc1 < 2.1


def test_delay_takes_its_phase_at_crossover():
    fc, pm = lp.crossover(ICP, KVCO, N, (R1, C1, 0.0))
    fcd, pmd = lp.crossover(ICP, KVCO, N, (R1, C1, 0.0), delay=4e-9)
    assert fcd == pytest.approx(fc, rel=1e-9)
    assert pm - pmd == pytest.approx(360 * fc * 4e-9, abs=1e-6)


def test_third_order_impedance_matches_a_nodal_solve():
    rc = (4.4e3, 155e-12, 2.6e-12, 3.7e3, 2.0e-12)
    for f in (1e4, 3e5, 1.4e6, 2e7):
        s = 2j * np.pi * f
        assert lp.z_filter(s, *rc) == pytest.approx(nodal_z(s, *rc), rel=1e-9)


def test_phase_is_unwrapped_past_minus_180():
    rc = (100.0, 1e-9, 1e-9, 1e5, 1e-9)
    assert lp.phase_deg(1e6, rc, 1e-6) < -360


def test_no_crossover_in_the_span_fails():
    with pytest.raises(lp.ModelError):
        lp.crossover(1e-12, KVCO, N, (R1, C1, 0.0))


@pytest.mark.parametrize("bad", [(0, KVCO, N), (ICP, -KVCO, N), (ICP, KVCO, 0)])
def test_non_positive_gain_fails(bad):
    with pytest.raises(lp.ModelError):
        lp.crossover(*bad, (R1, C1, 0.0))


def test_step_response_settles_from_the_step():
    rows = lp.loop_points(blocks_case())
    t = np.linspace(0, 5e-6, 2001)
    e = lp.step_response(rows[0], t, 1e-9)
    assert e[0] == pytest.approx(1e-9, rel=1e-3)
    assert abs(e[-1]) < 1e-12
    assert np.min(e) < 0


# ------------------------------------------------------------------------------------------------------------------
# Block figures
# ------------------------------------------------------------------------------------------------------------------
@pytest.mark.parametrize("path", [("pump",), ("filter", "c1_f"), ("vco", "f_hz"), ("divider",), ("pfd", "delay_s")])
def test_missing_key_fails(path):
    b = blocks_case()
    d = b
    for k in path[:-1]:
        d = d[k]
    del d[path[-1]]
    with pytest.raises(lp.ModelError):
        lp.loop_points(b)


def test_missing_mode_fails():
    b = blocks_case()
    del b["vco"]["f_hz"]["fallback"]
    with pytest.raises(lp.ModelError):
        lp.loop_points(b)


def test_divider_ratio_other_than_n_fails():
    b = blocks_case()
    b["divider"]["n_measured"]["31"] = 32
    with pytest.raises(lp.ModelError):
        lp.loop_points(b)


def test_landing_ends_sit_at_the_residual():
    b = blocks_case()
    land = lp.landing(b, "filter", 31)
    f0 = np.interp(b["vmid_v"], land["v"], land["f"])
    for v, sign in zip(land["ends"], (-1, 1)):
        assert np.interp(v, land["v"], land["f"]) == pytest.approx(f0 + sign * land["residual"], rel=1e-12)
    assert land["residual"] == pytest.approx(50e6 / 2 + 31 * 125e6 / 128, rel=1e-9)


def test_slope_is_the_secant_of_the_nearest_points():
    v = [0.25, 0.48, 0.56, 0.63, 0.95]
    f = [3.70e9, 3.77e9, 3.80e9, 3.83e9, 3.97e9]
    assert lp.slope_at(v, f, 0.52) == pytest.approx(0.03e9 / 0.08)
    # just outside the bracket, the bracket still gives the gain, not the long segment to the window edge
    assert lp.slope_at(v, f, 0.475) == pytest.approx(0.03e9 / 0.08)
    assert lp.slope_at(v, f, 0.8) == pytest.approx(0.14e9 / 0.32)
    assert lp.slope_at(v[::-1], f[::-1], 0.52) == pytest.approx(0.03e9 / 0.08)
    with pytest.raises(lp.ModelError):
        lp.slope_at(v, f, 0.99)


def test_target_beyond_the_curve_fails():
    with pytest.raises(lp.ModelError):
        lp.invert([0.3, 0.7], [3.7e9, 3.8e9], 3.9e9)


def test_worst_case_in_both_orders():
    b = blocks_case()
    rows = lp.loop_points(b)
    lo, hi, pm = lp.worst(rows, "filter")
    assert lo < hi
    assert lp.worst(rows[::-1], "filter") == (lo, hi, pm)
    # the high end has the higher gain in the case, so it has the highest fc
    top = max((r for r in rows if r["mode"] == "filter"), key=lambda r: r["fc"])
    assert top["end"] == "high"


def test_gains_swapped_between_ends_swap_the_worst_end():
    b = blocks_case()
    rows = lp.loop_points(b)
    own = b["landing"]["filter"]["31"]
    v = np.asarray(own["vtune_v"])
    f = np.asarray(own["f_hz"])
    # mirror the curve about VMID so the steep side moves to the low end
    vm = b["vmid_v"]
    own["vtune_v"] = list(2 * vm - v[::-1])
    own["f_hz"] = list(2 * np.interp(vm, v, f) - f[::-1])
    swapped = lp.loop_points(b)
    a = {r["end"]: r for r in rows if r["mode"] == "filter" and r["n"] == 31}
    s = {r["end"]: r for r in swapped if r["mode"] == "filter" and r["n"] == 31}
    assert s["low"]["kvco"] == pytest.approx(a["high"]["kvco"], rel=1e-9)
    assert s["high"]["kvco"] == pytest.approx(a["low"]["kvco"], rel=1e-9)


def test_case_loop_figures():
    rows = lp.loop_points(blocks_case())
    r = next(x for x in rows if x["mode"] == "filter" and x["n"] == 31 and x["end"] == "low")
    assert r["kvco"] == pytest.approx(400e6, rel=1e-9)
    assert r["icp"] == pytest.approx(150e-6, rel=1e-9)
    assert r["c_vco"] == pytest.approx(1.5e-12, rel=1e-9)
    fc, pm = lp.crossover(150e-6, 400e6, 31, (5e3, 100e-12, 3e-12, 10e3, 0.5e-12 + 1.5e-12), 0.5 / 125e6 + 0.3e-9)
    assert lp.filter_rc(blocks_case()) == (5e3, 100e-12, 3e-12, 10e3, 0.5e-12)
    assert r["fc"] == pytest.approx(fc, rel=1e-9)
    assert r["pm"] == pytest.approx(pm, rel=1e-9)


def test_z_error_of_the_case_is_small():
    assert lp.z_error(blocks_case()) < 1e-6


def test_z_error_sees_a_wrong_load():
    b = copy.deepcopy(blocks_case())
    b["filter"]["c_vtune_f"]["c_f"] = [2 * x for x in b["filter"]["c_vtune_f"]["c_f"]]
    assert lp.z_error(b) > 5


def test_pump_gain_is_the_mean_and_unchanged_by_a_swap():
    p = blocks_case()["pump"]
    sw = dict(p, up_a=p["dn_a"], dn_a=p["up_a"])
    assert bl.icp_at(p, 0.6) == pytest.approx(bl.icp_at(sw, 0.6))


def test_case_file_is_what_its_generator_writes(tmp_path):
    sys.path.insert(0, str(CASES))
    import make_model_cases
    make_model_cases.main(tmp_path)
    for name in ("model_blocks", "model_blocks_load"):
        assert json.loads((tmp_path / f"{name}.json").read_text()) == blocks_case(name)


# ------------------------------------------------------------------------------------------------------------------
# The VCO's load as a measured table
# ------------------------------------------------------------------------------------------------------------------
def series_load(f, c=1.5e-12, r=20e3):
    s = 2j * np.pi * np.asarray(f, dtype=float)
    return s * c / (1 + s * r * c)


def test_load_table_gives_the_admittance_back():
    load, c_vco = lp.vco_load(blocks_case("model_blocks_load"), 0.55)
    f = np.array([1e4, 3.3e5, 1.4e6, 2.2e7, 1e8])
    assert load(f) == pytest.approx(series_load(f), rel=2e-3)
    assert c_vco == pytest.approx(1.5e-12)
    with pytest.raises(lp.ModelError):
        load(2e8)


def test_loop_with_a_lossy_load_matches_the_analytic_one():
    b = blocks_case("model_blocks_load")
    rows = lp.loop_points(b)
    r = next(x for x in rows if x["mode"] == "filter" and x["n"] == 31 and x["end"] == "high")
    fc, pm = lp.crossover(r["icp"], r["kvco"], 31, lp.filter_rc(b), r["delay"], series_load)
    assert r["fc"] == pytest.approx(fc, rel=1e-3)
    assert r["pm"] == pytest.approx(pm, abs=0.05)
    # the same capacitance as an ideal load gives another loop: the table is used
    plain = next(x for x in lp.loop_points(blocks_case()) if x["mode"] == "filter" and x["n"] == 31
                 and x["end"] == "high")
    assert abs(plain["pm"] - r["pm"]) > 1


def test_z_error_with_the_table_is_small():
    assert lp.z_error(blocks_case("model_blocks_load")) < 0.2


def test_garbled_load_table_fails():
    b = blocks_case("model_blocks_load")
    b["y_vtune"]["g_s"] = b["y_vtune"]["g_s"][:-1]
    with pytest.raises(lp.ModelError):
        lp.loop_points(b)
