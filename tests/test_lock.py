# ======================================================================================================================
# test_lock.py  Known answers of the loop model model/lock.py
# ======================================================================================================================
import copy
import json
import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import lock  # noqa: E402

CASE = ROOT / "tests" / "cases" / "logic_blocks_tt.json"
FREF = 125e6
PERIOD = 1 / FREF


def linear_blocks(icp=100e-6, kvco=400e6, r1=2e3, c1=200e-12, c2=1e-16, r3=1.0, c3=1e-16, charge=0.0,
                  f_offset=0.0):
    """A loop whose every block is ideal enough for a closed form: flat pump, linear VCO."""
    vtune = np.linspace(0.0, 1.2, 13)
    curve = lambda band: [3.875e9 + f_offset - 60e6 * band + kvco * (v - 0.6) for v in vtune]
    tables = [curve(band) for band in range(8)]
    return dict(
        corner="tt", source="synthetic", fref_hz=FREF, vdd_v=1.2, vmid_v=0.6, window_v=[0.25, 0.95],
        vco=dict(vtune_v=list(vtune), f_hz=dict(filter=tables, fallback=copy.deepcopy(tables))),
        divider=dict(ratio_ok=True, n_measured={"31": 31}),
        pump=dict(icp_code=1, vcp_v=[0.0, 1.2], up_a=[icp, icp], dn_a=[icp, icp], charge_v=[0.3, 0.6, 0.9],
                  charge_c=[charge] * 3),
        pfd=dict(reset_s=0.5e-9, delay_s=0.0),
        filter=dict(r1_ohm=r1, c1_f=c1, c2_f=c2, r3_ohm=r3, c3_f=c3,
                    c_vtune_f=dict(vtune_v=[0.2, 1.0], c_f=[0.0, 0.0])),
        vforce=dict(v_th_v=0.6, r_th_ohm=30.0))


def second_order_error(step, t, icp=100e-6, kvco=400e6, r1=2e3, c1=200e-12, n=31, f_offset=0.0):
    """Edge error of a loop with Z = R1 + 1/(s C1), continuous time, after a phase step with the VCO
    f_offset away from N fref at the start."""
    wn = math.sqrt(icp * kvco / (n * c1))
    zeta = r1 * c1 * wn / 2
    wd = wn * math.sqrt(1 - zeta**2)
    slope = -f_offset / (n * FREF)
    return np.exp(-zeta * wn * t) * (step * np.cos(wd * t) + (slope - zeta * wn * step) / wd * np.sin(wd * t))


# ------------------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------------------
def test_r1c1_loop_follows_its_closed_form():
    step = 100e-12
    errors = lock.step_response(linear_blocks(), "filter", 31, 0, 0.6, step, 400)
    closed = second_order_error(step, np.arange(400) * PERIOD)
    assert np.max(np.abs(errors - closed)) < 0.03 * step


@pytest.mark.parametrize("scale", [0.5, 2.0])
def test_closed_form_catches_a_wrong_pump_current(scale):
    step = 100e-12
    errors = lock.step_response(linear_blocks(icp=100e-6 * scale), "filter", 31, 0, 0.6, step, 400)
    closed = second_order_error(step, np.arange(400) * PERIOD)
    assert np.max(np.abs(errors - closed)) > 0.1 * step


@pytest.mark.parametrize("f_offset", [5e6, -4e6])
def test_frequency_offset_at_release_follows_its_closed_form(f_offset):
    step = 100e-12
    errors = lock.step_response(linear_blocks(f_offset=f_offset), "filter", 31, 0, 0.6, step, 400)
    closed = second_order_error(step, np.arange(400) * PERIOD, f_offset=f_offset)
    peak = np.max(np.abs(closed))
    assert peak > 2 * step
    assert np.max(np.abs(errors - closed)) < 0.03 * peak


@pytest.mark.parametrize("f_offset, sign", [(1e6, -1), (-1e6, 1)])
def test_a_fast_vco_at_release_brings_fb_early(f_offset, sign):
    errors = lock.step_response(linear_blocks(f_offset=f_offset), "filter", 31, 0, 0.6, 0.0, 30)
    assert abs(errors[0]) < 1e-15
    assert np.all(np.sign(errors[1:]) == sign)
    assert np.all(np.diff(np.abs(errors[:10])) > 0)


def test_no_step_stays_at_rest():
    errors = lock.step_response(linear_blocks(), "filter", 31, 0, 0.6, 0.0, 200)
    assert np.max(np.abs(errors)) < 1e-15


# ------------------------------------------------------------------------------
# Signs
# ------------------------------------------------------------------------------
@pytest.mark.parametrize("step", [300e-12, -300e-12])
def test_correction_cancels_the_error(step):
    errors = lock.step_response(linear_blocks(), "filter", 31, 0, 0.6, step, 60)
    assert abs(errors[0] - step) < 0.05 * abs(step)
    assert np.all(np.sign(errors[:20]) == np.sign(step))
    assert abs(errors[20]) < 0.8 * abs(step)


@pytest.mark.parametrize("step, rises", [(300e-12, True), (-300e-12, False)])
def test_fb_late_raises_vtune(step, rises):
    loop = lock.Loop(linear_blocks())
    controls = lock.Controls(p=15, band=0, icp=1, tail_en=1, cp_en=1, vforce=0)
    loop.release(controls, 0.6, step)
    loop.step()
    assert (loop.vtune > 0.6) == rises
    assert abs(loop.vtune - 0.6) > 1e-4


@pytest.mark.parametrize("charge, sign", [(1.2e-15, -1), (-1.2e-15, 1)])
def test_static_error_cancels_the_static_charge(charge, sign):
    blocks = linear_blocks(c2=4e-12, r3=10e3, c3=1e-12, charge=charge)
    offset = lock.static_phase_error(blocks, 0.6)
    assert offset == pytest.approx(sign * 12e-12, rel=1e-9)
    held = lock.step_response(blocks, "filter", 31, 0, 0.6, offset, 300)
    assert np.max(np.abs(held - offset)) < 0.2e-12
    settled = lock.step_response(blocks, "filter", 31, 0, 0.6, 0.0, 600)
    assert abs(settled[0]) < 1e-15
    assert np.max(np.abs(settled[-100:] - offset)) < 0.5e-12


def test_static_charge_of_the_case_gives_fb_early():
    blocks = json.loads(CASE.read_text())
    offset = lock.static_phase_error(blocks, 0.6)
    assert offset == pytest.approx(-1.255e-15 / 148.9e-6, rel=0.01)


# ------------------------------------------------------------------------------
# Charge and state
# ------------------------------------------------------------------------------
def test_pump_charge_is_conserved():
    params = lock.check_blocks(linear_blocks(c2=4e-12, r3=10e3, c3=1e-12))
    cell = lock.Filter(params, 0.3)
    before = cell.charge
    for _ in range(50):
        cell.advance(0.37e-9, 150e-6, forced=False)
    assert cell.charge - before == pytest.approx(50 * 0.37e-9 * 150e-6, rel=1e-9)
    settled = cell.charge
    cell.advance(5e-6, 0.0, forced=False)
    assert cell.charge == pytest.approx(settled, rel=1e-9)
    assert np.ptp(cell.x) < 1e-9


FULL_FILTER = dict(r1=4.29e3, c1=131e-12, c2=2.91e-12, r3=3.51e3, c3=0.6e-12)
VCO_LOAD = dict(vtune_v=[0.25, 0.6, 0.95], c_f=[2.15e-12, 1.51e-12, 0.87e-12])


def fine_step_filter(x0, current, width, stop):
    """The third-order filter with the VCO's C(VTUNE), integrated in steps of at most 1 ps."""
    from scipy.integrate import solve_ivp
    f = FULL_FILTER

    def slope(t, x, i):
        c_tune = f["c3"] + np.interp(x[2], VCO_LOAD["vtune_v"], VCO_LOAD["c_f"])
        i1, i3 = (x[1] - x[0]) / f["r1"], (x[1] - x[2]) / f["r3"]
        return [i1 / f["c1"], (i - i1 - i3) / f["c2"], i3 / c_tune]

    options = dict(method="RK45", rtol=1e-10, atol=1e-13, max_step=1e-12)
    pulse = solve_ivp(slope, (0.0, width), x0, args=(current,), **options)
    rest = solve_ivp(slope, (width, stop), pulse.y[:, -1], args=(0.0,), **options)
    return rest.y[:, -1]


def full_filter_loop(error):
    blocks = linear_blocks(icp=150e-6, **FULL_FILTER)
    blocks["filter"]["c_vtune_f"] = VCO_LOAD
    loop = lock.Loop(blocks)
    loop.release(lock.Controls(p=15, band=0, icp=1, tail_en=1, cp_en=1, vforce=0), 0.6, error)
    return loop


@pytest.mark.parametrize("error", [1e-9, 0.3e-9])
def test_an_up_pulse_into_the_full_filter_matches_a_fine_step_integration(error):
    loop = full_filter_loop(error)
    loop.step()
    expected = fine_step_filter([0.6] * 3, 150e-6, error, PERIOD)
    jump = 150e-6 * error / FULL_FILTER["c2"]
    assert np.max(np.abs(loop.filter.x - expected)) < 0.005 * jump
    assert loop.vtune > 0.6


def test_a_dn_pulse_into_the_full_filter_matches_a_fine_step_integration():
    # FB is early, so the pulse ends at the REF edge where release() stops
    loop = full_filter_loop(-0.6e-9)
    expected = fine_step_filter([0.6] * 3, -150e-6, 0.6e-9, 0.6e-9)
    jump = 150e-6 * 0.6e-9 / FULL_FILTER["c2"]
    assert np.max(np.abs(loop.filter.x - expected)) < 0.005 * jump
    assert loop.vcp < 0.6 - 0.9 * jump


def test_charge_with_the_vco_load_is_conserved():
    blocks = linear_blocks(c2=4e-12, r3=10e3, c3=1e-12)
    blocks["filter"]["c_vtune_f"] = dict(vtune_v=[0.3, 0.9], c_f=[2e-12, 0.9e-12])
    cell = lock.Filter(lock.check_blocks(blocks), 0.3)
    before = cell.charge
    for _ in range(400):
        cell.advance(0.5e-9, 100e-6, forced=False)
    assert cell.charge - before == pytest.approx(400 * 0.5e-9 * 100e-6, rel=2e-3)


def test_vforce_holds_vcp_at_its_thevenin_voltage():
    params = lock.check_blocks(linear_blocks(c2=4e-12, r3=10e3, c3=1e-12))
    cell = lock.Filter(params, 0.0)
    cell.advance(20e-6, 0.0, forced=True)
    assert np.allclose(cell.x, 0.6, atol=1e-6)


def test_vco_curve_is_held_at_the_grid_ends():
    params = lock.load_blocks(CASE)
    table = params["f_hz"]["filter"][2]
    assert lock.vco_frequency(params, "filter", 2, 0.0) == table[0]
    assert lock.vco_frequency(params, "filter", 2, 1.2) == table[-1]
    assert lock.vco_frequency(params, "filter", 2, 0.6) == table[3]


def test_pump_falls_to_zero_at_the_rails():
    params = lock.load_blocks(CASE)
    up, dn = lock.pump_currents(params, 0.6, 1)
    assert 145e-6 < up < 153e-6 and 145e-6 < dn < 153e-6
    assert lock.pump_currents(params, 1.2, 1)[0] == 0.0
    assert lock.pump_currents(params, 0.0, 1)[1] == 0.0
    assert lock.pump_currents(params, 0.6, 3)[0] == pytest.approx(2 * up)


# ------------------------------------------------------------------------------
# Divider, PFD and VWIN
# ------------------------------------------------------------------------------
def test_divider_edges_every_n_vco_cycles():
    params = lock.load_blocks(CASE)
    loop = lock.Loop(params, v_start=0.6)
    controls = lock.Controls(p=15, band=3, icp=1, tail_en=1, cp_en=0, vforce=1)
    fb, fbc = [], []
    for _ in range(40):
        period = loop.step(controls)
        fb += period.fb
        fbc += period.fbc
    f_vco = lock.vco_frequency(params, "filter", 3, loop.vtune)
    assert np.allclose(np.diff(fb[5:]), 31 / f_vco, rtol=1e-6)
    leads = np.array(fb[5:]) - np.array([edge for edge in fbc if edge < fb[-1]][-len(fb[5:]):])
    assert np.allclose(leads, 14 / f_vco, rtol=1e-6)


def test_frequency_error_is_pulled_in():
    params = lock.load_blocks(CASE)
    loop = lock.Loop(params, v_start=0.6)
    controls = lock.Controls(p=15, band=2, icp=1, tail_en=1, cp_en=1, vforce=0)
    errors = []
    for _ in range(1500):
        t_ref = loop.t
        loop.step(controls)
        errors.append(loop.edge_error(t_ref))
    assert all(error is not None and abs(error) < 25e-12 for error in errors[-200:])
    assert 0.3 < loop.vtune < 0.9


def test_vwin_flags_vcp_outside_the_window():
    loop = lock.Loop(lock.load_blocks(CASE), v_start=0.6)
    assert loop.vwin() == 0
    loop.filter.x[:] = 0.2
    assert loop.vwin() == 1
    loop.filter.x[:] = 1.0
    assert loop.vwin() == 1


# ------------------------------------------------------------------------------
# Lock decision
# ------------------------------------------------------------------------------
def test_settled_at_finds_the_final_good_run():
    times = [k * PERIOD for k in range(10)]
    locked = [0, 0, 1, 1, 1, 1, 1, 1, 1, 1]
    errors = [1e-9, 5e-12, 30e-12, 10e-12, -20e-12, 5e-12, 1e-12, 0.0, -2e-12, 3e-12]
    assert lock.settled_at(times, locked, errors, 7) == times[3]
    assert lock.settled_at(times, locked, errors, 8) is None


@pytest.mark.parametrize("errors, expect", [
    ([5e-12, 5e-12, 26e-12, 5e-12, 5e-12], 3),
    ([5e-12, 26e-12, 5e-12, 5e-12, 5e-12], 2),
    ([5e-12, 5e-12, -26e-12, 5e-12, 5e-12], 3),
])
def test_settled_at_takes_the_last_miss_in_either_order(errors, expect):
    times = list(range(5))
    assert lock.settled_at(times, [1] * 5, errors, 2) == expect


def test_settled_at_needs_the_lock_flag():
    assert lock.settled_at([0, 1, 2], [1, 0, 1], [0.0, 0.0, 0.0], 1) == 2
    assert lock.settled_at([0, 1, 2], [1, 1, 0], [0.0, 0.0, 0.0], 1) is None


@pytest.mark.parametrize("locked, errors", [
    ([1, 1], [0.0]),
    ([1, 2, 1], [0.0, 0.0, 0.0]),
    ([1, 1, 1], [0.0, float("nan"), 0.0]),
])
def test_settled_at_refuses_garbled_records(locked, errors):
    with pytest.raises(ValueError):
        lock.settled_at([0, 1, 2], locked, errors, 1)


def test_missing_fb_edge_is_never_settled():
    assert lock.settled_at([0, 1, 2], [1, 1, 1], [0.0, None, 0.0], 2) is None


# ------------------------------------------------------------------------------
# Block figures in and out
# ------------------------------------------------------------------------------
def test_case_file_reads():
    params = lock.load_blocks(CASE)
    assert params["corner"] == "tt"
    assert params["f_hz"]["filter"].shape == (8, 7)
    assert params["f_hz"]["fallback"][7][0] == pytest.approx(3.5661e9)


def paths(tree, prefix=()):
    for key, value in tree.items():
        yield prefix + (key,)
        if isinstance(value, dict) and key not in ("f_hz", "n_measured", "from"):
            yield from paths(value, prefix + (key,))


REQUIRED_PATHS = [path for path in paths(json.loads(CASE.read_text()))
                  if path[0] not in ("from", "lock_rules") and path[-1] not in ("30", "31")]


@pytest.mark.parametrize("path", REQUIRED_PATHS, ids=".".join)
def test_a_missing_key_fails(path):
    blocks = json.loads(CASE.read_text())
    node = blocks
    for key in path[:-1]:
        node = node[key]
    del node[path[-1]]
    with pytest.raises(lock.BlockError):
        lock.check_blocks(blocks)


@pytest.mark.parametrize("change", [
    lambda b: b["vco"]["f_hz"]["filter"].pop(),
    lambda b: b["vco"]["f_hz"]["fallback"][3].pop(),
    lambda b: b["vco"]["f_hz"]["filter"].reverse(),
    lambda b: b["pump"]["up_a"].__setitem__(2, "abc"),
    lambda b: b["pump"]["dn_a"].__setitem__(0, float("nan")),
    lambda b: b["pump"]["charge_c"].pop(),
    lambda b: b["filter"].__setitem__("r1_ohm", -5217.0),
    lambda b: b["filter"].__setitem__("c1_f", "115.9p"),
    lambda b: b["window_v"].reverse(),
    lambda b: b["filter"]["c_vtune_f"]["c_f"].__setitem__(1, -1.5e-12),
    lambda b: b["divider"].__setitem__("ratio_ok", False),
])
def test_garbled_figures_fail(change):
    blocks = json.loads(CASE.read_text())
    change(blocks)
    with pytest.raises(lock.BlockError):
        lock.check_blocks(blocks)


def one_band(blocks, tail, band):
    """The loop bench's block figures: one band of one mode measured, every other row null."""
    for mode in lock.TAILS:
        rows = blocks["vco"]["f_hz"][mode]
        for code in range(8):
            if (mode, code) != (tail, band):
                rows[code] = None
    return blocks


def test_null_rows_of_unmeasured_bands_are_taken():
    params = lock.check_blocks(one_band(json.loads(CASE.read_text()), "fallback", 5))
    assert lock.measured(params, "fallback", 5)
    assert not lock.measured(params, "fallback", 4) and not lock.measured(params, "filter", 5)
    assert lock.vco_frequency(params, "fallback", 5, 0.6) == pytest.approx(3.7542e9)


def test_step_response_runs_on_the_one_measured_band():
    blocks = one_band(linear_blocks(), "filter", 0)
    errors = lock.step_response(blocks, "filter", 31, 0, 0.6, 100e-12, 50)
    assert errors[0] == pytest.approx(100e-12, rel=0.03)


@pytest.mark.parametrize("tail, band", [("filter", 1), ("fallback", 0)])
def test_a_band_that_was_not_measured_is_refused(tail, band):
    blocks = one_band(linear_blocks(), "filter", 0)
    with pytest.raises(lock.BlockError):
        lock.step_response(blocks, tail, 31, band, 0.6, 100e-12, 5)
    with pytest.raises(lock.BlockError):
        lock.vco_frequency(lock.check_blocks(blocks), tail, band, 0.6)


def test_lock_time_needs_every_band():
    lock.require_every_band(lock.load_blocks(CASE))
    with pytest.raises(lock.BlockError):
        lock.require_every_band(lock.check_blocks(one_band(json.loads(CASE.read_text()), "filter", 2)))


def test_no_measured_band_fails():
    blocks = json.loads(CASE.read_text())
    blocks["vco"]["f_hz"] = {mode: [None] * 8 for mode in lock.TAILS}
    with pytest.raises(lock.BlockError):
        lock.check_blocks(blocks)


def test_band_order_is_checked_across_null_rows():
    blocks = one_band(json.loads(CASE.read_text()), "filter", 2)
    blocks["vco"]["f_hz"]["filter"][5] = json.loads(CASE.read_text())["vco"]["f_hz"]["filter"][0]
    with pytest.raises(lock.BlockError):
        lock.check_blocks(blocks)


def test_a_file_that_is_not_json_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text("corner = tt\n")
    with pytest.raises(lock.BlockError):
        lock.load_blocks(path)


def test_step_response_refuses_a_bad_mode_or_ratio():
    blocks = linear_blocks()
    with pytest.raises(ValueError):
        lock.step_response(blocks, "tail", 31, 0, 0.6, 1e-9, 5)
    with pytest.raises(ValueError):
        lock.step_response(blocks, "filter", 40, 0, 0.6, 1e-9, 5)


def test_step_response_leaves_its_input_alone():
    blocks = linear_blocks()
    before = copy.deepcopy(blocks)
    lock.step_response(blocks, "filter", 31, 0, 0.6, 1e-9, 5)
    assert blocks == before


# ------------------------------------------------------------------------------
# Lock-time run
# ------------------------------------------------------------------------------
def test_lock_time_refuses_figures_without_every_band(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(one_band(json.loads(CASE.read_text()), "filter", 2)))
    with pytest.raises(lock.BlockError):
        lock.lock_times(path, tmp_path / "lock")


def test_lock_plot_draws_both_modes(tmp_path):
    rows = [dict(t=k * PERIOD, vcp=0.6, vtune=0.6, error=None if k < 600 else 1e-12 * (700 - k), band=k // 150,
                 locked=int(k > 860), cp_en=int(k >= 600), vforce=int(k < 600)) for k in range(1100)]
    traces = {mode: dict(t_release=0.0, rows=rows) for mode in lock.TAILS}
    path = tmp_path / "lock.png"
    lock.plot_lock(traces, {"filter": 6.9, "fallback": 7.0}, lock.load_blocks(CASE), path)
    assert path.stat().st_size > 10_000


# ------------------------------------------------------------------------------
# C1 apart from VCP at release
# ------------------------------------------------------------------------------
def test_c1_apart_shares_its_charge():
    blocks = linear_blocks(c2=4e-12, r3=10e3, c3=1e-12)
    loop = lock.Loop(blocks)
    loop.release(lock.Controls(p=15, band=0, icp=1, tail_en=1, cp_en=0, vforce=0), 0.6, 0.0, v_c1=0.65)
    loop.filter.advance(20e-6, 0.0, forced=False)
    expected = (200e-12 * 0.65 + 5e-12 * 0.6) / 205e-12
    assert np.allclose(loop.filter.x, expected, atol=1e-6)


@pytest.mark.parametrize("v_c1, sign", [(0.62, -1), (0.58, 1)])
def test_c1_above_vtune_brings_fb_early(v_c1, sign):
    blocks = linear_blocks(c2=4e-12, r3=3e3, c3=1e-12)
    held = lock.step_response(blocks, "filter", 31, 0, 0.6, 0.0, 20, v_c1=0.6)
    apart = lock.step_response(blocks, "filter", 31, 0, 0.6, 0.0, 20, v_c1=v_c1)
    assert np.max(np.abs(held)) < 1e-15
    assert np.all(np.sign(apart[2:]) == sign) and abs(apart[-1]) > 10e-12


def test_c1_voltage_must_be_a_number():
    with pytest.raises(ValueError):
        lock.step_response(linear_blocks(), "filter", 31, 0, 0.6, 0.0, 5, v_c1=float("nan"))
