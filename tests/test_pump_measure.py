# ====================================================================================================================
# test_pump_measure.py  tests of the pump bench's measurements
# ====================================================================================================================
"""benches/pump.py's own measurements: up/down mismatch over the window and Icp at VMID, VFORCE's Thevenin
(output resistance, currents for a 10 mV move), VWIN's thresholds, on tests/cases/pump_*.txt
(make_cases.PUMP_*), and VBN_CML's step response on waveforms made here."""
import numpy as np
import pytest

import make_cases as mc
import cp_offset
import pump
import spicerun as sr
from measure import MeasureError

VDD = 1.2


def test_mismatch_worst_first_and_positive(wave):
    # Idn 3 % below Iup at 0.40 V (+3.05 %), 2 % above at 0.80 V (-1.98 %)
    s = pump.sweep_figures(wave("pump_sweep_a", ["iup", "idn"]), VDD)
    assert s["worst"] == pytest.approx(200 * 0.03 / 1.97, rel=1e-6)
    assert s["v_worst"] == pytest.approx(0.40, abs=1e-9)
    assert s["mm"][np.argmin(np.abs(np.array(mc.PUMP_V) - 0.8))] == pytest.approx(-200 * 0.02 / 2.02, rel=1e-6)
    assert s["icp_mid"] == pytest.approx(150e-6, rel=1e-7)      # Iup = Idn = 150 uA at 0.600 V


def test_mismatch_worst_later_and_negative(wave):
    # Idn 1 % below at 0.35 V (+1.01 %), 5 % above at 0.90 V (-4.88 %): the worst magnitude, unsigned
    s = pump.sweep_figures(wave("pump_sweep_b", ["iup", "idn"]), VDD)
    assert s["worst"] == pytest.approx(200 * 0.05 / 2.05, rel=1e-6)
    assert s["v_worst"] == pytest.approx(0.90, abs=1e-9)
    assert s["mm"][4] == pytest.approx(200 * 0.01 / 1.99, rel=1e-6)


def test_icp_is_read_at_vmid(wave):
    w = wave("pump_sweep_a", ["iup", "idn"])
    # Iup rises 20 uA/V: the neighbours of 0.600 V read 149.5 and 150.5 uA; at vdd 1.15 V, VMID = 0.575 V
    assert pump.sweep_figures(w, VDD)["icp_mid"] == pytest.approx(150e-6, abs=1e-11)
    assert pump.sweep_figures(w, 1.15)["icp_mid"] == pytest.approx(149.5e-6, abs=1e-11)


def test_sweep_short_or_garbled_fails(wave):
    w = wave("pump_sweep_a", ["iup", "idn"])
    short = {k: v[2:] for k, v in w.items()}           # starts at 0.30 V: the window is not covered
    with pytest.raises(sr.SimError):
        pump.sweep_figures(short, VDD)
    short = {k: v[:-2] for k, v in w.items()}          # ends at 0.90 V
    with pytest.raises(sr.SimError):
        pump.sweep_figures(short, VDD)
    bad = dict(w)
    bad["idn"] = w["idn"].copy()
    bad["idn"][5] = np.nan
    with pytest.raises(sr.SimError):
        pump.sweep_figures(bad, VDD)


def test_thevenin(wave):
    rth, i_src, i_sink = pump.thevenin(wave("pump_force", ["vout", "vm"]))
    assert rth == pytest.approx(mc.PUMP_R, rel=1e-6)                   # 30 ohm near zero load
    # sink side (il < 0): 30 ohm + 500 ohm beyond 100 uA -> 10 mV past 113.2 uA: the sweep point 114 uA;
    # source side: 30 ohm + 1000 ohm beyond 150 uA -> past 155.3 uA: 156 uA
    assert i_sink == pytest.approx(114e-6, abs=1e-10)
    assert i_src == pytest.approx(156e-6, abs=1e-10)


def test_thevenin_stiff_source_gives_the_sweep_limit(wave):
    w = wave("pump_force", ["vout", "vm"])
    w["vout"] = 0.6 - 10.0 * w["time"]                                # 10 ohm: 3 mV at 300 uA
    rth, i_src, i_sink = pump.thevenin(w)
    assert rth == pytest.approx(10.0, rel=1e-9)
    assert (i_src, i_sink) == pytest.approx((300e-6, 300e-6), abs=1e-10)
    w["vout"] = w["vout"].copy()
    w["vout"][0] = np.nan
    with pytest.raises(sr.SimError):
        pump.thevenin(w)


def test_vwin_thresholds(wave):
    w = wave("pump_vwin", ["vwin"])
    low, high = pump.vwin_thresholds(w, VDD)
    assert low == pytest.approx(0.25, abs=1e-9)       # VWIN falls through 0.6 V at 0.25 V
    assert high == pytest.approx(0.94, abs=1e-9)      # and rises through it at 0.94 V


def test_vwin_without_one_fall_and_one_rise_fails(wave):
    w = wave("pump_vwin", ["vwin"])
    never = dict(w, vwin=np.full_like(w["vwin"], VDD))
    with pytest.raises(sr.SimError):
        pump.vwin_thresholds(never, VDD)
    twice = dict(w, vwin=np.concatenate([w["vwin"][:60], w["vwin"][:61]]))
    twice["time"] = np.arange(len(twice["vwin"])) * 0.01
    with pytest.raises(sr.SimError):
        pump.vwin_thresholds(twice, VDD)
    bad = dict(w, vwin=w["vwin"].copy())
    bad["vwin"][30] = np.inf
    with pytest.raises(MeasureError):
        pump.vwin_thresholds(bad, VDD)



def vbn_steps(first, second, dt=0.1e-9):
    """VBN_CML at 0.7 V stepped at 1 us and back at 3 us, each edge's shape a function of the time since it."""
    t = np.arange(0, 5e-6 + dt / 2, dt)
    v = np.full_like(t, 0.7)
    on = (t > 1e-6) & (t <= 3e-6)
    v[on] += 0.010 * first(t[on] - 1e-6)
    off = t > 3e-6
    v[off] += 0.010 - 0.010 * second(t[off] - 3e-6)
    return {"time": t, "vbn_v": v}


def first_order(tau):
    return lambda s: 1 - np.exp(-s / tau)


def second_order(zeta, fn):
    wn = 2 * np.pi * fn
    wd = wn * np.sqrt(1 - zeta ** 2)
    return lambda s: 1 - np.exp(-zeta * wn * s) * (np.cos(wd * s) + zeta / np.sqrt(1 - zeta ** 2) * np.sin(wd * s))


def test_step_first_order_then_ringing():
    # 20 ns first order: no overshoot, 2 % reached after 20 ns x ln 50; zeta 0.3: exp(-pi 0.3 / sqrt(0.91))
    on, off = pump.step_figures(vbn_steps(first_order(20e-9), second_order(0.3, 30e6)))
    assert on["move"] == pytest.approx(0.010, rel=1e-6)
    assert off["move"] == pytest.approx(-0.010, rel=1e-6)
    assert on["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)
    assert on["settle_s"] == pytest.approx(20e-9 * np.log(50), abs=0.2e-9)
    assert off["overshoot_pct"] == pytest.approx(100 * np.exp(-np.pi * 0.3 / np.sqrt(0.91)), abs=0.01)


def test_step_ringing_then_first_order():
    on, off = pump.step_figures(vbn_steps(second_order(0.5, 30e6), first_order(40e-9)))
    assert on["overshoot_pct"] == pytest.approx(100 * np.exp(-np.pi * 0.5 / np.sqrt(0.75)), abs=0.01)
    assert off["overshoot_pct"] == pytest.approx(0.0, abs=1e-9)
    assert off["settle_s"] == pytest.approx(40e-9 * np.log(50), abs=0.2e-9)
    assert on["settle_s"] > 20e-9


def test_step_short_flat_or_garbled_fails():
    w = vbn_steps(first_order(20e-9), first_order(20e-9))
    short = {k: v[v.size // 2:] for k, v in w.items()}
    with pytest.raises(sr.SimError):
        pump.step_figures(short)
    with pytest.raises(sr.SimError):
        pump.step_figures({"time": w["time"], "vbn_v": np.full_like(w["time"], 0.7)})
    bad = dict(w, vbn_v=w["vbn_v"].copy())
    bad["vbn_v"][20000] = np.nan
    with pytest.raises(sr.SimError):
        pump.step_figures(bad)

# ---------------------------------------------------------------- benches/cp_offset.py
def cpoff_currents(delays, bump=0.0):
    return [mc.CPOFF_ICP / 8e-9 * (d - mc.CPOFF_D0) + (bump if d == 0 else 0.0) for d in delays]


def test_offset_fit_known_line_either_order():
    for delays in (mc.CPOFF_DELAYS, mc.CPOFF_DELAYS[::-1], [30e-12, -30e-12, 0.0]):
        charge, icp, d0, resid = cp_offset.offset_fit(delays, cpoff_currents(delays))
        assert d0 == pytest.approx(mc.CPOFF_D0, abs=1e-16)
        assert icp == pytest.approx(mc.CPOFF_ICP, rel=1e-9)
        assert charge == pytest.approx(1.8e-15, rel=1e-9)       # 225 nA x 8 ns, charging VCP up
        assert resid == pytest.approx(0.0, abs=1e-15)


def test_offset_fit_residual_and_intercept():
    # a bump b at the middle point lifts the fitted line by b/3 and leaves 2b/3 there
    charge, _, _, resid = cp_offset.offset_fit(mc.CPOFF_DELAYS, cpoff_currents(mc.CPOFF_DELAYS, mc.CPOFF_BUMP))
    assert charge == pytest.approx((225e-9 + mc.CPOFF_BUMP / 3) * 8e-9, rel=1e-9)
    assert resid == pytest.approx(2 * mc.CPOFF_BUMP / 3, rel=1e-6)


def test_offset_fit_sign_follows_the_charge():
    late = [i - 600e-9 for i in cpoff_currents(mc.CPOFF_DELAYS)]   # net charge now drains VCP: FB late in lock
    charge, _, d0, _ = cp_offset.offset_fit(mc.CPOFF_DELAYS, late)
    assert charge < 0 and d0 > 0
    assert d0 == pytest.approx(mc.CPOFF_D0 + 600e-9 / (mc.CPOFF_ICP / 8e-9), rel=1e-9)


def test_offset_fit_refuses_bad_input():
    with pytest.raises(sr.SimError):               # current falls with delay: swapped UP and DN
        cp_offset.offset_fit(mc.CPOFF_DELAYS, cpoff_currents(mc.CPOFF_DELAYS)[::-1])
    with pytest.raises(sr.SimError):
        cp_offset.offset_fit([0.0], [1e-7])
    with pytest.raises(sr.SimError):
        cp_offset.offset_fit([0.0, 0.0, 0.0], [1e-7, 2e-7, 3e-7])
    with pytest.raises(sr.SimError):
        cp_offset.offset_fit(mc.CPOFF_DELAYS, [1e-7, float("nan"), 3e-7])


def test_charge_per_cycle():
    assert cp_offset.charge_per_cycle(225e-9) == pytest.approx(1.8e-15, rel=1e-12)
    assert cp_offset.charge_per_cycle(-100e-9) == pytest.approx(-0.8e-15, rel=1e-12)
    with pytest.raises(sr.SimError):
        cp_offset.charge_per_cycle(float("nan"))


def test_pump_block_refuses_points_outside_the_window(monkeypatch):
    monkeypatch.setenv("CORNER", "tt")
    for points in ([0.1, 0.6, 0.85], [0.35, 0.6, 1.0], [0.35, 0.6], [0.35, 0.5, 0.6, 0.85]):
        with pytest.raises(sr.SimError):
            cp_offset.pump_block(points)
