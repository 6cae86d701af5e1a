# ======================================================================================================================
# test_isf.py  Tests of the ISF code: kicks, formulas, noise sums
# ======================================================================================================================
import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "isf"))
import formulas as fm  # noqa: E402
import isf_cases as ic  # noqa: E402
import kicks as kk  # noqa: E402
import nmf  # noqa: E402
import vco_noise as vn  # noqa: E402


def lc_isf(**kw):
    w_ref, w_kick, kicks, charge, q_max, f0, t_settle = ic.lc_runs(**kw)
    return kk.isf_from_runs(w_ref, w_kick, kicks, charge, q_max, f0, t_settle)


def cut(w, t_end):
    keep = w["time"] < t_end
    return {k: v[keep] for k, v in w.items()}


# ====================================================================================================================
# Ideal tank
# ====================================================================================================================
def test_lossless_lc_gives_its_exact_phase_shifts():
    r = lc_isf()
    tank = r["tank"]
    phase, exact = ic.lc_exact()
    assert len(tank["phi"]) == kk.KICKS_PER_NODE
    # the exact phase is the kicked run's, which the earlier kicks have moved by about 0.01 rad
    assert np.allclose(tank["phi"], phase, atol=0.02)
    assert np.allclose(tank["settled"], exact, atol=5e-4)
    assert np.allclose(tank["one_period"], exact, atol=5e-4)
    assert r["_fit"]["source"] == "none"
    assert r["_fit"]["steps_per_cycle"] == pytest.approx(kk.RUN_STEPS, rel=1e-6)


def test_lossless_lc_gives_a_unit_cosine_in_quadrature():
    # small kicks, because a lossless tank keeps the amplitude that each kick leaves on it
    tank = lc_isf(fraction=0.001)["tank"]
    # v = A sin(phi): the ISF is cos(phi), 1 at the rising zero crossing
    assert np.allclose(tank["settled"], np.cos(tank["phi"]), atol=0.006)
    a = np.array([np.ones_like(tank["phi"]), np.cos(tank["phi"]), np.sin(tank["phi"])]).T
    dc, in_quadrature, in_phase = np.linalg.lstsq(a, tank["settled"], rcond=None)[0]
    assert in_quadrature == pytest.approx(1.0, abs=0.005)
    assert abs(in_phase) < 0.005 and abs(dc) < 0.005


def test_isf_is_normalised_to_charge_and_q_max():
    small = lc_isf(fraction=0.0025)["tank"]
    assert np.allclose(small["settled"], ic.lc_exact()[1], atol=5e-4)
    w_ref, w_kick, kicks, charge, q_max, f0, t_settle = ic.lc_runs()
    doubled = kk.isf_from_runs(w_ref, w_kick, kicks, charge, 2 * q_max * 0.999, f0, t_settle)["tank"]
    assert np.allclose(doubled["settled"], 2 * 0.999 * ic.lc_exact()[1], atol=1e-3)
    # a factor of 2 in the charge shows
    assert not np.allclose(small["settled"], 2 * ic.lc_exact()[1], atol=0.1)


def test_charge_of_the_other_sign_gives_the_opposite_isf():
    r = lc_isf(sign=-1.0)["tank"]
    assert np.allclose(r["settled"], ic.lc_exact()[1], atol=5e-4)
    assert np.allclose(r["settled"], -np.cos(r["phi"]), atol=0.03)
    assert np.allclose(lc_isf(sign=-1.0, fraction=0.001)["tank"]["settled"], -np.cos(r["phi"]), atol=0.006)


def test_kick_phases_follow_the_rising_crossing():
    # kick phases come from the reference: 1/16 cycle apart, all 16 of them
    phi = lc_isf()["tank"]["phi"]
    steps = np.diff(np.sort(np.mod(phi - phi[0], 2 * math.pi)))
    assert np.allclose(steps, 2 * math.pi / kk.KICKS_PER_NODE, atol=1e-3)


# ====================================================================================================================
# Settled shift with a slow mode
# ====================================================================================================================
def test_settled_shifts_recover_a_fast_mode_from_the_kicks():
    c, dphi, kicks, phases, settled, scale = ic.slow_phase(ic.FAST_SIGMA, 0.0)
    r = kk.settled_shifts(c, dphi, kicks, phases, 1 / ic.SLOW_F)
    assert r["source"] == "kicks"
    assert np.allclose(r["settled"], settled, atol=0.005 * scale)
    assert r["sigma"] == pytest.approx(ic.FAST_SIGMA, rel=0.05)


def test_a_slow_mode_needs_the_envelopes_mode():
    c, dphi, kicks, phases, settled, scale = ic.slow_phase()
    period = 1 / ic.SLOW_F
    given = kk.settled_shifts(c, dphi, kicks, phases, period, mode=(ic.SLOW_SIGMA, ic.SLOW_OMEGA))
    assert given["source"] == "envelope"
    assert given["sigma"] == pytest.approx(ic.SLOW_SIGMA)
    assert np.allclose(given["settled"], settled, atol=1e-3 * scale)
    # the kicks' own best mode trades against the steps: close, not exact
    free = kk.settled_shifts(c, dphi, kicks, phases, period)
    assert free["source"] == "kicks"
    assert np.allclose(free["settled"], settled, atol=0.1 * scale)


def test_a_mode_that_misfits_the_kicks_is_not_used():
    c, dphi, kicks, phases, settled, scale = ic.slow_phase(ic.FAST_SIGMA, 0.0)
    r = kk.settled_shifts(c, dphi, kicks, phases, 1 / ic.SLOW_F, mode=(0.1 * ic.FAST_SIGMA, 0.5e9))
    assert r["source"] == "kicks"
    assert np.allclose(r["settled"], settled, atol=0.005 * scale)


def test_no_slow_mode_where_none_is_needed():
    r = lc_isf()
    assert r["_fit"]["source"] == "none"


def test_envelope_mode_of_a_ringing_envelope():
    f, sigma, omega = 3.9e9, 0.35e9, 0.42e9
    t = np.arange(0, 20e-9, 1 / f / 200)
    env = 0.35 + 0.03 * np.exp(-sigma * t) * np.cos(omega * t + 0.4)
    v = env * np.sin(2 * math.pi * f * t)
    s, w, deviation, misfit = kk.envelope_mode(t, v, 2e-9, 20e-9, 1 / f)
    assert s == pytest.approx(sigma, rel=0.02)
    assert w == pytest.approx(omega, rel=0.02)
    assert 0.003 < deviation < 0.006
    assert misfit < 0.05 * deviation


# ====================================================================================================================
# Waveforms that can't give an ISF
# ====================================================================================================================
def test_truncated_waveform_fails():
    w_ref, w_kick, kicks, charge, q_max, f0, t_settle = ic.lc_runs()
    period = 1 / f0
    # fewer cycles after the last kick than the analysis needs
    t_cut = kicks[-1].time + 3 * period
    with pytest.raises(kk.IsfError, match="cut short"):
        kk.isf_from_runs(cut(w_ref, t_cut), cut(w_kick, t_cut), kicks, charge, q_max, f0, t_settle)
    # a kick with no crossing after it
    t_cut = kicks[-1].time + 0.5 * period
    with pytest.raises(kk.IsfError):
        kk.isf_from_runs(cut(w_ref, t_cut), cut(w_kick, t_cut), kicks, charge, q_max, f0, t_settle)
    # the run ends before the kicks
    t_cut = kicks[0].time - period
    with pytest.raises(kk.IsfError):
        kk.isf_from_runs(cut(w_ref, t_cut), cut(w_kick, t_cut), kicks, charge, q_max, f0, t_settle)


def test_too_few_cycles_before_the_first_kick_fail():
    w_ref, w_kick, kicks, charge, q_max, f0, t_settle = ic.lc_runs()
    late = [kk.Kick(k.time - (kk.PRE_CYCLES - 4) / f0, k.node, k.index) for k in kicks]
    with pytest.raises(kk.IsfError, match="before the first kick"):
        kk.isf_from_runs(w_ref, w_kick, late, charge, q_max, f0, t_settle)


def test_kick_size_and_step_are_refused_beyond_their_limits():
    period, q_max = 1 / 3.9e9, 6e-13
    kk.check_settings(0.01 * q_max, q_max, period / 200, period)
    with pytest.raises(kk.IsfError, match="q_max"):
        kk.check_settings(0.0101 * q_max, q_max, period / 200, period)
    with pytest.raises(kk.IsfError, match="steps a cycle"):
        kk.check_settings(0.005 * q_max, q_max, period / 199, period)
    with pytest.raises(kk.IsfError):
        kk.check_settings(-1e-15, q_max, period / 200, period)


def test_runs_at_too_coarse_a_step_or_too_large_a_kick_fail():
    with pytest.raises(kk.IsfError, match="steps a cycle"):
        lc_isf(steps=150)
    with pytest.raises(kk.IsfError, match="q_max"):
        lc_isf(fraction=0.012)


def test_different_time_grids_fail():
    w_ref, w_kick, kicks, charge, q_max, f0, t_settle = ic.lc_runs()
    shifted = dict(w_kick, time=w_kick["time"] + 0.3e-12)
    with pytest.raises(kk.IsfError, match="different time steps"):
        kk.isf_from_runs(w_ref, shifted, kicks, charge, q_max, f0, t_settle)


def test_missing_or_garbled_columns_fail():
    w_ref, w_kick, kicks, charge, q_max, f0, t_settle = ic.lc_runs()
    with pytest.raises(kk.IsfError, match="v\\(outn\\)"):
        kk.isf_from_runs(w_ref, {k: v for k, v in w_kick.items() if k != "v(outn)"}, kicks, charge, q_max, f0,
                         t_settle)
    bad = dict(w_kick, **{"v(outp)": w_kick["v(outp)"].copy()})
    bad["v(outp)"][len(bad["v(outp)"]) // 2] = np.nan
    with pytest.raises(kk.IsfError):
        kk.isf_from_runs(w_ref, bad, kicks, charge, q_max, f0, t_settle)


def test_a_lost_crossing_fails():
    w_ref, w_kick, kicks, charge, q_max, f0, t_settle = ic.lc_runs()
    flat = dict(w_kick, **{"v(outp)": w_kick["v(outp)"].copy(), "v(outn)": w_kick["v(outn)"].copy()})
    mid = (w_kick["time"] > kicks[10].time + 0.3 / f0) & (w_kick["time"] < kicks[10].time + 1.2 / f0)
    flat["v(outp)"][mid] = flat["v(outn)"][mid] + 0.1
    with pytest.raises(kk.IsfError):
        kk.isf_from_runs(w_ref, flat, kicks, charge, q_max, f0, t_settle)


# ====================================================================================================================
# Schedule, sources, helpers
# ====================================================================================================================
def test_schedule_steps_every_node_through_every_phase():
    kicks = kk.schedule(1e-9, 1.0)
    assert [k.node for k in kicks] == [n for n in kk.NODES for _ in range(kk.KICKS_PER_NODE)]
    for node in kk.NODES:
        phase = sorted(round(((k.time - 1e-9) % 1.0) * kk.KICKS_PER_NODE) % kk.KICKS_PER_NODE
                       for k in kicks if k.node == node)
        assert phase == list(range(kk.KICKS_PER_NODE))
    gaps = np.diff([k.time for k in kicks])
    assert gaps.min() == pytest.approx(kk.KICK_CYCLES + 1 / kk.KICKS_PER_NODE)
    with pytest.raises(kk.IsfError):
        kk.schedule(1e-9, 1.0, per_node=10, cycles=2.5)   # 2.6 cycles a step covers 5 phases twice
    with pytest.raises(kk.IsfError):
        kk.schedule(1e-9, 1.0, cycles=2.3)


def test_reference_source_has_the_kicked_sources_time_points():
    kicks = kk.schedule(2e-9, 2.5e-10)
    step = 2.5e-10 / kk.RUN_STEPS
    ref = kk.kick_sources(kicks, 0.0, step, 40e-9).splitlines()
    kicked = kk.kick_sources(kicks, 3e-15, step, 40e-9).splitlines()
    assert len(ref) == len(kicked) == 3
    for a, b in zip(ref, kicked):
        ta = [float(x) for x in a.split("pwl(")[1].rstrip(")").split()[::2]]
        tb = [float(x) for x in b.split("pwl(")[1].rstrip(")").split()[::2]]
        assert ta == tb
        ib = [float(x) for x in b.split("pwl(")[1].rstrip(")").split()[1::2]]
        # each triangle is two steps wide with an area of the charge
        assert max(ib) * step == pytest.approx(3e-15, rel=1e-6)
    assert kicked[0].split()[:3] == ["Iktail", "0", "xvco.tailn"]
    assert kicked[1].split()[:3] == ["Ikpair", "xvco.tailn", "outp"]
    assert kicked[2].split()[:3] == ["Iktank", "outn", "outp"]


def test_periodic_interpolation_in_either_order():
    phi = np.array([0.1, 1.0, 2.5, 4.0, 5.5])
    vals = np.cos(phi)
    grid = np.linspace(0, 2 * math.pi, 7)
    a = kk.periodic_interp(grid, phi, vals)
    b = kk.periodic_interp(grid, phi[::-1], vals[::-1])
    assert np.allclose(a, b)
    # across the wrap from 5.5 to 0.1 + 2 pi
    x = 6.0
    expect = np.cos(5.5) + (np.cos(0.1) - np.cos(5.5)) * (x - 5.5) / (0.1 + 2 * math.pi - 5.5)
    assert kk.periodic_interp(np.array([x]), phi, vals)[0] == pytest.approx(expect)
    with pytest.raises(kk.IsfError):
        kk.periodic_interp(grid, phi, np.append(vals[:-1], np.nan))


def test_fundamental_amplitude_ignores_harmonics():
    f = 3.9e9
    t = np.arange(0, 3e-9, 1 / f / 200)
    v = 0.3 * np.sin(2 * math.pi * f * t) + 0.02 * np.sin(6 * math.pi * f * t + 0.3)
    w = {"time": t, "v(outp)": 1.0 + v / 2, "v(outn)": 1.0 - v / 2}
    assert kk.fundamental_amplitude(w) == pytest.approx(0.3, rel=1e-3)


def test_known_tank_values_and_errors():
    inductance, g1, g3 = kk.known_tank()
    assert 1 / (2 * math.pi * math.sqrt(inductance * kk.KNOWN_C)) == pytest.approx(kk.KNOWN_F)
    # the cubic holds the amplitude: (g1 - 1/R) A = 3/4 g3 A^3
    assert (g1 - 1 / kk.KNOWN_R) == pytest.approx(0.75 * g3 * kk.KNOWN_AMPLITUDE ** 2)
    phi = np.linspace(0, 6, 16)
    worst, rms = kk.known_tank_errors({"tank": {"phi": phi, "one_period": np.cos(phi) + 0.01 * np.sin(phi)}})
    assert worst == pytest.approx(0.01 * np.abs(np.sin(phi)).max())
    assert rms == pytest.approx(0.01 * np.sqrt(np.mean(np.sin(phi) ** 2)))
    kicks, charge, step, t_end = kk.known_tank_plan()
    kk.check_settings(charge, kk.KNOWN_C * kk.KNOWN_AMPLITUDE, step, 1 / kk.KNOWN_F)
    deck = kk.known_tank_deck(kicks, charge, step, t_end)
    assert "uic" in deck and "Iktank outn outp" in deck and "xvco" not in deck


# ====================================================================================================================
# Formulas
# ====================================================================================================================
def square_law_cycle(n=720, big_phi=0.6):
    phi = 2 * math.pi * np.arange(n) / n
    g1, g2, i1, i2 = fm.square_law(phi, 0.2, 0.35, big_phi)
    return phi, g1, g2, i1, i2


def test_tank_formula_is_a_unit_sinusoid_in_quadrature_with_the_voltage():
    phi = 2 * math.pi * np.arange(64) / 64
    gamma = fm.gamma_tank(phi)
    voltage = np.sin(phi)
    assert np.sqrt(2 * np.mean(gamma ** 2)) == pytest.approx(1.0)
    assert abs(np.mean(gamma * voltage)) < 1e-12
    assert np.allclose(fm.gamma_rt(phi), gamma / 2)


def test_square_law_pair_conducts_both_over_four_phi():
    phi, g1, g2, i1, i2 = square_law_cycle()
    assert fm.half_conduction_angle(g1, g2, fraction=1e-9) == pytest.approx(0.6, abs=0.01)
    # the tail current is constant
    assert np.allclose(i1 + i2, (i1 + i2)[0], rtol=1e-9)
    assert np.all(fm.zones(g1, g2)[(phi > 0.7) & (phi < 2.4)] == 2)


def test_large_case_is_the_medium_case_at_alpha_zero():
    phi, g1, g2, _, _ = square_law_cycle()
    r_t, c_ratio = 150.0, 0.04
    assert np.allclose(fm.gamma_pair(phi, g1, g2, 0.0, r_t, c_ratio), fm.gamma_pair_large(phi, g1, g2, r_t, c_ratio))
    assert np.allclose(fm.gamma_tail(phi, g1, g2, 0.0, r_t, c_ratio), fm.gamma_tail_large(phi, g1, g2, r_t, c_ratio))
    # the fourth zone (M2 alone) is -g2 R_t C1/C_T, not the first zone's (g1 - g2) R_t C1/C_T
    m2 = fm.zones(g1, g2) == 2
    expect = -g2 * r_t * c_ratio * np.cos(phi) / 2
    assert np.allclose(fm.gamma_tail_large(phi, g1, g2, r_t, c_ratio)[m2], expect[m2])


def test_small_case_is_the_published_cross_coupled_result_at_alpha_one():
    phi, g1, g2, _, _ = square_law_cycle()
    r_t, c_ratio = 150.0, 0.04
    # an ideal tail source: M1's noise reaches the tank only through M2's share while both conduct, and the tail's
    # noise splits between the devices as their conductances
    z = fm.zones(g1, g2)
    both = z == 0
    pair = np.where(both, g2 / (g1 + g2), 0.0) * np.cos(phi)
    tail = np.select([both, z == 1], [(g1 - g2) / (g1 + g2), 1.0], -1.0) * np.cos(phi) / 2
    assert np.allclose(fm.gamma_pair(phi, g1, g2, 1.0, r_t, c_ratio), pair)
    assert np.allclose(fm.gamma_pair_small(phi, g1, g2), pair)
    assert np.allclose(fm.gamma_tail(phi, g1, g2, 1.0, r_t, c_ratio), tail)
    assert np.allclose(fm.gamma_tail_small(phi, g1, g2), tail)
    # the tail's ISF repeats every half cycle, so the tail's noise acts near even harmonics of f0
    assert np.allclose(tail, np.roll(tail, len(phi) // 2))


def test_medium_case_lies_between_its_limits():
    phi, g1, g2, _, _ = square_law_cycle()
    r_t, c_ratio = 150.0, 0.04
    small = fm.gamma_tail_small(phi, g1, g2)
    large = fm.gamma_tail_large(phi, g1, g2, r_t, c_ratio)
    medium = fm.gamma_tail(phi, g1, g2, 0.3, r_t, c_ratio)
    assert np.allclose(medium, 0.3 * small + 0.7 * large)


def test_formulas_refuse_bad_inputs():
    phi, g1, g2, _, _ = square_law_cycle(16)
    with pytest.raises(fm.FormulaError):
        fm.gamma_tail(phi, g1, g2, 1.2, 150.0, 0.04)
    with pytest.raises(fm.FormulaError):
        fm.gamma_pair(phi, g1, g2, 0.5, -1.0, 0.04)
    with pytest.raises(fm.FormulaError):
        fm.zones(g1, -g2)
    with pytest.raises(fm.FormulaError):
        fm.gamma_tail_small(phi, np.append(g1[:-1], np.nan), g2)


def test_tank_conductance_of_a_square_law_pair():
    phi, g1, g2, i1, i2 = square_law_cycle()
    # the differential current's fundamental over the amplitude, as a sine's: 2 <i sin> / A
    i_d = (i2 - i1) / 2
    g = fm.tank_conductance(phi, i_d, 0.7)
    assert g == pytest.approx(2 * np.mean(i_d * np.sin(phi)) / 0.7)
    assert g > 0


# ====================================================================================================================
# Device noise and phase-noise sums
# ====================================================================================================================
def test_noise_tables_recover_each_source():
    values, pair = ic.noise_values()
    truth = ic.noise_truth()
    t = nmf.noise_tables(values, pair, ic.NOISE_POINTS)
    assert np.allclose(t["g1"], truth["g1"]) and np.allclose(t["g2"], truth["g2"])
    assert np.allclose(t["c_tail"], truth["c_tail"])
    for name, key in (("m1", "s_m1"), ("tail", "s_tail"), ("tank", "s_tank")):
        white, k = nmf.white_flicker(t[key], ic.NOISE_F0)
        expect_white, expect_k = truth[name]
        assert np.allclose(white, expect_white + expect_k / ic.NOISE_F0, rtol=1e-9, atol=1e-30)
        assert np.allclose(k, expect_k, rtol=1e-6, atol=1e-22)


def test_noise_tables_fail_on_a_missing_or_garbled_value():
    values, pair = ic.noise_values()
    with pytest.raises(kk.IsfError, match="printed no value"):
        nmf.noise_tables({k: v for k, v in values.items() if k != "st_3_2"}, pair, ic.NOISE_POINTS)
    with pytest.raises(kk.IsfError, match="not a number"):
        nmf.noise_tables(dict(values, ct_0=float("nan")), pair, ic.NOISE_POINTS)
    with pytest.raises(kk.IsfError, match="even count"):
        nmf.noise_tables(values, pair, ic.NOISE_POINTS - 1)
    # a sense output below the sum of its parts
    with pytest.raises(kk.IsfError, match="negative"):
        nmf.noise_tables(dict(values, **{f"st_{i}_5": 0.0 for i in range(ic.NOISE_POINTS)}), pair, ic.NOISE_POINTS)


def test_white_noise_of_an_ideal_tank_gives_its_closed_form():
    r, c, amplitude, temp = 300.0, 1.7e-12, 0.35, 27.0
    phi = 2 * math.pi * np.arange(256) / 256
    s = np.full_like(phi, 4 * nmf.K_BOLTZMANN * (temp + 273.15) / r)
    terms = nmf.source_terms(np.cos(phi), s, np.zeros_like(phi), c * amplitude)
    df = np.array([1e5, 1e6, 1e7])
    assert np.allclose(nmf.phase_noise({"tank": terms}, df), nmf.tank_phase_noise(r, c, amplitude, df, temp),
                       rtol=1e-9)
    assert terms["flicker"] == 0.0


def test_flicker_noise_follows_the_isfs_mean():
    phi = 2 * math.pi * np.arange(256) / 256
    k = np.full_like(phi, 1e-14)
    white = np.full_like(phi, 1e-22)
    rectified = nmf.source_terms(np.abs(np.cos(phi)), white, k, 6e-13)
    assert nmf.source_terms(np.cos(phi), white, k, 6e-13)["flicker"] < 1e-20 * rectified["flicker"]
    c0 = 2 * np.mean(np.abs(np.cos(phi)))
    assert rectified["c0"] == pytest.approx(c0)
    assert rectified["flicker"] == pytest.approx(c0 ** 2 * 1e-14 / (8 * 6e-13 ** 2 * (2 * math.pi) ** 2))


def test_phase_noise_sums_its_sources():
    sources = {"pair": {"white": 2e-3, "flicker": 5e2}, "tail": {"white": 1e-3, "flicker": 1e4},
               "tank": {"white": 4e-3, "flicker": 0.0}}
    df = np.array([1e4, 1e6])
    expect = sum(s["white"] / df ** 2 + s["flicker"] / df ** 3 for s in sources.values())
    assert np.allclose(nmf.phase_noise(sources, df), expect, rtol=1e-12)
    assert np.allclose(vn.L({"sources": sources}, df), expect, rtol=1e-12)
    with pytest.raises(kk.IsfError):
        nmf.phase_noise(dict(sources, tank={"white": -1.0, "flicker": 0.0}), df)
    with pytest.raises(kk.IsfError):
        nmf.phase_noise(sources, np.array([0.0]))


# ====================================================================================================================
# Kick size and time step
# ====================================================================================================================
def test_halving_the_kick_or_the_step_moves_the_isf_little():
    base = lc_isf()
    assert kk.isf_change(base, lc_isf(fraction=kk.KICK_FRACTION / 2)) < kk.HALVING_LIMIT
    assert kk.isf_change(base, lc_isf(steps=2 * kk.RUN_STEPS)) < kk.HALVING_LIMIT


def test_a_kick_at_the_limit_moves_further_when_halved():
    # the lossless tank keeps every kick's amplitude, so the error grows with the kick
    small = kk.isf_change(lc_isf(), lc_isf(fraction=kk.KICK_FRACTION / 2))
    large = kk.isf_change(lc_isf(fraction=kk.KICK_LIMIT), lc_isf(fraction=kk.KICK_LIMIT / 2))
    assert large > 3 * small


def test_isf_change_reads_the_other_result_at_its_own_phases():
    phi = 2 * math.pi * (np.arange(16) + 0.5) / 16
    a = {"tank": {"phi": phi, "one_period": np.cos(phi)}}
    shifted = phi + 0.01
    b = {"tank": {"phi": shifted, "one_period": np.cos(shifted)}}
    assert kk.isf_change(a, b) < 2e-3
    c = {"tank": {"phi": phi, "one_period": np.cos(phi) + 0.02 * np.sin(2 * phi)}}
    assert kk.isf_change(a, c) == pytest.approx(0.02 * np.abs(np.sin(2 * phi)).max())
