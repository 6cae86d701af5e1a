# ======================================================================================================================
# test_model_blocks.py  Measurements behind the block figures
# ======================================================================================================================
import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import blocks as bl  # noqa: E402
import measure as ms  # noqa: E402

TREF = 8e-9
VDD = 1.2


def tank(f, t_end, vt_mean=0.6, ripple=5e-3, points_per_cycle=64):
    """Differential tank at f with VTUNE at vt_mean plus a ripple at 2 f."""
    t = np.arange(0, t_end, 1 / (f * points_per_cycle))
    v = 0.2 * np.sin(2 * np.pi * f * t + 0.3)
    return {"time": t, "v(outp)": 1.2 + v, "v(outn)": 1.2 - v,
            "v(vtune)": vt_mean + ripple * np.sin(4 * np.pi * f * t)}


def ideal_bands(v, codes=range(8), a=0.0625e-18, b=1.1e-21, c=-4.2e-21):
    """An ideal tank: 1/f^2 = a + b code + c (V - 0.6), Hz."""
    return [[(a + b * k + c * (x - 0.6)) ** -0.5 for x in v] for k in codes]


# ------------------------------------------------------------------------------------------------------------------
# VCO
# ------------------------------------------------------------------------------------------------------------------
def test_vco_point_frequency_and_mean_vtune():
    f, vt = bl.vco_point(tank(3.875e9, 10e-9, 0.6123), 3e-9)
    assert f == pytest.approx(3.875e9, rel=1e-6)
    assert vt == pytest.approx(0.6123, abs=2e-5)


def test_vco_point_tells_apart_frequencies_a_count_apart():
    f1, _ = bl.vco_point(tank(3.875e9, 10e-9), 3e-9)
    f2, _ = bl.vco_point(tank(3.875e9 + 30e6, 10e-9), 3e-9)
    assert f2 - f1 == pytest.approx(30e6, rel=1e-3)


def test_vco_point_too_few_cycles_fails():
    with pytest.raises(ms.MeasureError):
        bl.vco_point(tank(3.875e9, 4e-9), 3e-9)


def test_vco_point_dead_tank_fails():
    w = tank(3.875e9, 10e-9)
    w["v(outp)"] = w["v(outn)"] = np.full_like(w["time"], 1.2)
    with pytest.raises(ms.MeasureError):
        bl.vco_point(w, 3e-9)


def test_window_mean_of_a_ramp():
    t = np.linspace(0, 1, 101)
    assert bl.window_mean(t, 2 * t, 0.25, 0.75) == pytest.approx(1.0, rel=1e-12)
    with pytest.raises(ms.MeasureError):
        bl.window_mean(t, 2 * t, 0.5, 1.5)


def test_code_fill_follows_an_ideal_tank():
    f = ideal_bands([0.6])
    measured = {2: f[2][0], 5: f[5][0]}
    got = bl.code_fill(measured)
    assert got == pytest.approx([x[0] for x in f], rel=1e-12)


def test_code_fill_keeps_measured_bands_and_interpolates_piecewise():
    measured = {0: 4.0e9, 3: 3.85e9, 7: 3.66e9}
    got = bl.code_fill(measured)
    assert [got[0], got[3], got[7]] == pytest.approx([4.0e9, 3.85e9, 3.66e9], rel=1e-12)
    u = 1 / 4.0e9 ** 2 + (1 / 3.85e9 ** 2 - 1 / 4.0e9 ** 2) / 3
    assert got[1] == pytest.approx(u ** -0.5, rel=1e-12)


@pytest.mark.parametrize("measured", [{2: 3.8e9}, {2: 3.8e9, 5: 3.9e9}, {2: 3.8e9, 5: float("nan")}])
def test_code_fill_refuses_a_bad_plan(measured):
    with pytest.raises(bl.BlockError):
        bl.code_fill(measured)


def test_nearest_band_step_and_residual():
    fmid = [4.0e9, 3.95e9, 3.89e9, 3.84e9]
    assert bl.nearest_band(fmid, 3.875e9) == 2
    assert bl.band_step(fmid, 2) == pytest.approx(60e6)
    assert bl.band_step(fmid, 0) == pytest.approx(50e6)
    assert bl.residual(fmid, 2, 31) == pytest.approx(30e6 + 31 * 125e6 / 256)
    with pytest.raises(bl.BlockError):
        bl.band_step([3.8e9, 3.9e9], 0)


def test_count_length_matches_the_rtl():
    package = (Path(__file__).resolve().parent.parent / "rtl" / "pll_ctrl_pkg.sv").read_text()
    found = re.findall(r"localparam int COUNT_CYCLES\s*=\s*(\d+);", package)
    assert found == [str(bl.W_COUNT)]


def test_curve_at_interpolates_and_reaches_a_little():
    v, f = [0.30, 0.60, 0.90], [3.70e9, 3.82e9, 4.00e9]
    assert bl.curve_at(v, f, 0.45)[0] == pytest.approx(3.76e9)
    assert bl.curve_at(v, f, 0.905)[0] == pytest.approx(4.003e9)
    assert bl.curve_at(v[::-1], f[::-1], 0.75)[0] == pytest.approx(3.91e9)
    with pytest.raises(bl.BlockError):
        bl.curve_at(v, f, 0.95)
    with pytest.raises(bl.BlockError):
        bl.curve_at(v, f[::-1], 0.5)


def test_shape_fill_of_an_ideal_tank():
    vgrid = [0.25, 0.6, 0.95]
    full = ideal_bands(vgrid)
    fmid = [row[1] for row in full]
    vm = [0.25, 0.45, 0.6, 0.75, 0.95]
    curves = {b: (vm, ideal_bands(vm, [b])[0]) for b in (2, 4)}
    got = bl.shape_fill(fmid, curves, vgrid, 0.6)
    assert np.allclose(got, full, rtol=1e-9)


def test_landing_points_hold_edges_vmid_and_brackets():
    fmid = [4.0e9 - 50e6 * b for b in range(8)]
    pts = bl.landing_points(fmid, 2, 31, VDD)
    assert pts[0] == 0.25 and pts[-1] == 0.95 and 0.6 in pts
    r = 25e6 + 31 * 125e6 / 256
    for end in (0.6 - r / bl.KVCO_GUESS[0], 0.6 + r / bl.KVCO_GUESS[1]):
        assert any(abs(p - (end - bl.BRACKET)) < 1e-4 for p in pts)
        assert any(abs(p - (end + bl.BRACKET)) < 1e-4 for p in pts)
    assert len(pts) == 7


# ------------------------------------------------------------------------------------------------------------------
# Pump and PFD
# ------------------------------------------------------------------------------------------------------------------
def meter(q_up, q_dn, cycles=8, t_first=2e-9):
    """Meter current: a 0.5 ns up pulse of q_up and a 0.5 ns down pulse of q_dn after each REF edge."""
    t = np.arange(0, t_first + cycles * TREF + 1e-9, 5e-12)
    i = np.zeros_like(t)
    for k in range(cycles + 1):
        r = t_first + k * TREF
        i[(t >= r) & (t < r + 0.5e-9)] += q_up / 0.5e-9
        i[(t >= r + 0.2e-9) & (t < r + 0.7e-9)] -= q_dn / 0.5e-9
    return {"time": t, "i(vmeter)": i}


def test_cycle_charge_known_net_and_sign():
    assert bl.cycle_charge(meter(76e-15, 75e-15), 2e-9, (3, 8)) == pytest.approx(1e-15, rel=1e-3)
    assert bl.cycle_charge(meter(75e-15, 77e-15), 2e-9, (3, 8)) == pytest.approx(-2e-15, rel=1e-3)


def test_cycle_charge_short_run_fails():
    with pytest.raises(ms.MeasureError):
        bl.cycle_charge(meter(1e-15, 0, cycles=5), 2e-9, (3, 8))


def trapezoid(t, rises, width, ramp=40e-12):
    v = np.zeros_like(t)
    for r in rises:
        a = r - ramp / 2
        v = np.maximum(v, np.clip(np.minimum((t - a) / ramp, (a + width + ramp - t) / ramp), 0, 1))
    return VDD * v


def test_pfd_overlap_and_delay():
    t = np.arange(0, 40e-9, 2e-12)
    ref = [1e-9 + k * TREF for k in range(5)]
    w = {"time": t, "v(ref)": trapezoid(t, ref, 4e-9),
         "v(up)": trapezoid(t, [r + 0.35e-9 for r in ref], 0.52e-9),
         "v(dn)": trapezoid(t, [r + 0.40e-9 for r in ref], 0.50e-9)}
    overlap, delay = bl.pfd_delays(w, VDD, 0.5e-9)
    assert overlap == pytest.approx(0.47e-9, abs=2e-12)
    assert delay == pytest.approx(0.35e-9, abs=2e-12)


def test_pfd_without_pulses_fails():
    t = np.arange(0, 40e-9, 2e-12)
    w = {"time": t, "v(ref)": trapezoid(t, [1e-9 + k * TREF for k in range(5)], 4e-9),
         "v(up)": np.zeros_like(t), "v(dn)": np.zeros_like(t)}
    with pytest.raises(ms.MeasureError):
        bl.pfd_delays(w, VDD, 0.5e-9)


PUMP = {"vcp_v": [0.25, 0.6, 0.95], "up_a": [140e-6, 152e-6, 160e-6], "dn_a": [139e-6, 150e-6, 163e-6]}


def test_net_current_and_a_swap_flips_its_sign():
    assert bl.net_current(PUMP, 0.6) == pytest.approx(2e-6)
    assert bl.net_current(PUMP, 0.95) == pytest.approx(-3e-6)
    sw = dict(PUMP, up_a=PUMP["dn_a"], dn_a=PUMP["up_a"])
    assert bl.net_current(sw, 0.6) == pytest.approx(-2e-6)
    assert bl.icp_at(PUMP, 0.6) == pytest.approx(151e-6)


@pytest.mark.parametrize("bad", [dict(PUMP, up_a=[1e-6, 2e-6]), dict(PUMP, vcp_v=[0.25, 0.95, 0.6])])
def test_garbled_pump_sweep_fails(bad):
    with pytest.raises(bl.BlockError):
        bl.net_current(bad, 0.5)


def test_pump_point_outside_the_sweep_fails():
    with pytest.raises(bl.BlockError):
        bl.icp_at(PUMP, 1.0)


# ------------------------------------------------------------------------------------------------------------------
# Filter elements
# ------------------------------------------------------------------------------------------------------------------
LF = """* comment
.subckt lf VCP VTUNE VSS
XR1 VCP nz VSS rppd w=1u l=20u b=0 $ reason
XC1A nz VSS cap_cmim w=100u l=100u
XC1B nz VSS cap_cmim w=100u l=100u
XC2 VCP VSS cap_cmim w=40u l=40u
XR3 VCP VTUNE VSS rppd w=1u l=20u b=0
XC3 VTUNE VSS cap_cmim w=20u l=20u
Cw1 VTUNE VSS 40f $ wire
.ends lf
"""


def test_lf_elements_and_roles():
    el = bl.lf_elements(LF)
    assert [e[0] for e in el] == ["XR1", "XC1A", "XC1B", "XC2", "XR3", "XC3", "Cw1"]
    assert [bl.role(e[1], e[2]) for e in el] == ["r1", "c1", "c1", "c2", "r3", "c3", "c3"]


def test_combine_elements_sums_parallel_capacitors():
    el = bl.lf_elements(LF)
    w = 2 * np.pi * 1e6
    y = {0: 1 / 5e3, 1: 1j * w * 50e-12, 2: 1j * w * 50e-12, 3: 1j * w * 3e-12, 4: 1 / 6e3 + 0j,
         5: 1j * w * 0.5e-12, 6: 1j * w * 40e-15}
    got = bl.combine_elements(el, y)
    assert got == pytest.approx(dict(r1_ohm=5e3, c1_f=100e-12, c2_f=3e-12, r3_ohm=6e3, c3_f=0.54e-12), rel=1e-12)


def test_element_off_the_topology_fails():
    el = bl.lf_elements(LF.replace("XC2 VCP VSS", "XC2 VCP VX"))
    y = {k: 1e-6 + 1e-6j for k in range(len(el))}
    with pytest.raises(bl.BlockError):
        bl.combine_elements(el, y)


def test_missing_role_fails():
    el = [e for e in bl.lf_elements(LF) if e[0] != "XC2"]
    y = {k: 1e-6 + 1e-6j for k in range(len(el))}
    with pytest.raises(bl.BlockError):
        bl.combine_elements(el, y)


def test_lf_without_its_ports_fails():
    with pytest.raises(bl.BlockError):
        bl.lf_elements(LF.replace(".subckt lf VCP VTUNE VSS", ".subckt lf A B C"))


# ------------------------------------------------------------------------------------------------------------------
# Divider
# ------------------------------------------------------------------------------------------------------------------
DIV_COLS = ["v(ckd_p)", "v(ckd_n)", "v(fb)"]


def test_divider_counts_the_last_periods(wave):
    assert bl.divider_counts(wave("div_n31", DIV_COLS), VDD) == [31, 31, 28]
    assert bl.divider_counts(wave("div_n31", DIV_COLS), VDD, last=5) == [29, 31, 31, 31, 28]
    assert bl.divider_counts(wave("div_n31_slip", DIV_COLS), VDD, last=6) == [31, 31, 31, 30, 31, 31]


def test_divider_with_too_few_edges_fails(wave):
    w = wave("div_n31", DIV_COLS)
    keep = w["time"] < 20e-9
    short = {k: v[keep] for k, v in w.items()}
    with pytest.raises(ms.MeasureError):
        bl.divider_counts(short, VDD)


def test_divider_in_step_only_where_its_last_periods_count_n(wave):
    w = wave("div_n31", DIV_COLS)
    assert not bl.in_step(w, VDD, 31)
    keep = w["time"] < 45e-9
    assert bl.divider_counts({k: v[keep] for k, v in w.items()}, VDD, last=2) == [31, 31]
    assert bl.in_step({k: v[keep] for k, v in w.items()}, VDD, 31, last=2)
    assert not bl.in_step({k: v[keep] for k, v in w.items()}, VDD, 30, last=2)
    slip = wave("div_n31_slip", DIV_COLS)
    assert bl.in_step(slip, VDD, 31, last=2) and not bl.in_step(slip, VDD, 31, last=3)


def test_divider_with_no_edges_is_not_in_step(wave):
    w = wave("div_n31", DIV_COLS)
    keep = w["time"] < 5e-9
    assert not bl.in_step({k: v[keep] for k, v in w.items()}, VDD, 31)


def test_simulated_time_of_a_corner():
    got = {(2, 1, 0.6): (3.85e9, 0.6), (2, 0, 0.6): (3.86e9, 0.6), (4, 0, 0.25): (3.64e9, 0.25)}
    vco = 14e-9 + 2 * 10e-9
    charge = 3 * (2e-9 + 8 * TREF)
    divider = [4 * TREF, 5 * TREF]
    assert bl.sim_seconds(got, divider) == pytest.approx(vco + charge + 9 * TREF)


# ------------------------------------------------------------------------------------------------------------------
# VCO load and filter impedance
# ------------------------------------------------------------------------------------------------------------------
def load_sweep(c, g, f):
    return {"time": f, "yr": np.full_like(f, g), "yi": 2 * np.pi * f * c}


def test_load_table_known_capacitance_and_conductance():
    f = np.logspace(4, 8, 81)
    ws = [load_sweep(2.0e-12, 1e-9, f), load_sweep(1.5e-12, 2e-9, f)]
    short, table = bl.load_table(ws, [0.25, 0.6])
    assert short["c_f"] == pytest.approx([2.0e-12, 1.5e-12], rel=1e-9)
    assert table["g_s"][1][40] == pytest.approx(2e-9)
    assert table["c_f"][0][80] == pytest.approx(2.0e-12, rel=1e-9)


def test_load_table_refuses_unequal_grids_and_negative_loads():
    f = np.logspace(4, 8, 81)
    with pytest.raises(bl.BlockError):
        bl.load_table([load_sweep(1e-12, 0, f), load_sweep(1e-12, 0, f * 1.01)], [0.25, 0.6])
    with pytest.raises(bl.BlockError):
        bl.load_table([load_sweep(-1e-12, 0, f)], [0.25])


def test_z_read_takes_the_choke_out(tmp_path, monkeypatch):
    f = np.array([1e4, 1e5, 1e6])
    z = 1e3 - 5e4j * 1e4 / f
    vcp = z * 1.3
    (tmp_path / "z").mkdir()
    rows = ["time zr zi vr vi"]
    # the choke takes vcp / (s L) of the 1 A, so the node sees less than 1 A
    seen = z * (1 - vcp / (2j * np.pi * f * 1e6))
    for k in range(3):
        rows.append(f"{f[k]:.12e} {seen[k].real:.12e} {seen[k].imag:.12e} {vcp[k].real:.12e} {vcp[k].imag:.12e}")
    (tmp_path / "z" / "z.txt").write_text("\n".join(rows) + "\n")
    monkeypatch.setenv("CORNER", "tt")
    got = bl.z_read(tmp_path, None)
    assert np.array(got["re_ohm"]) + 1j * np.array(got["im_ohm"]) == pytest.approx(z, rel=1e-9)
