# ======================================================================================================================
# vco_noise.py  VCO phase-noise sources from ISF kicks and .noise
# ======================================================================================================================
import math
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
import formulas as fm  # noqa: E402
import kicks as kk  # noqa: E402
import measure as ms  # noqa: E402
import nmf  # noqa: E402
import spicerun as sr  # noqa: E402
import vco  # noqa: E402

GRID    = 256          # phase points of every rms and mean
F_COIL  = 100e6        # the coil's inductance is read well below its self-resonance


# ====================================================================================================================
# Decks
# ====================================================================================================================
def coil_deck(vdd):
    body = f"""* a lone coil, centre tap at AC ground, 1 A across
Vcc cc 0 dc {vdd}
Xcoil cp cn cc coil
Iacp 0 cp dc 0 ac 1
Iacn cn 0 dc 0 ac 1
.control
ac lin 1 {F_COIL:.6g} {F_COIL:.6g}
let l_diff = imag(v(cp) - v(cn))/(2*pi*{F_COIL:.6g})
print l_diff
.endc
"""
    return sr.deck(body, title="isf: the coil's differential inductance", cells=["coil"])


def kick_deck(band, tail_en, vtune, vdd, kicks, charge, step, t_end):
    """The VCO from a preset amplitude with the kick sources; charge 0 gives the reference run."""
    body = vco.bench_sources(band, tail_en, vtune, vdd, "preset") + vco.tank_circuit() + \
        kk.kick_sources(kicks, charge, step, t_end + 1e-9) + f"""
.options method=trap klu
.tran {step:.9e} {t_end:.9e} 0 {step:.9e}
.control
set wr_singlescale
set wr_vecnames
run
wrdata wave.txt {" ".join(kk.WAVE)}
.endc
"""
    title = f"isf kicks band {band} tail_en {tail_en}" + ("" if charge else ", reference (zero charge)")
    return sr.deck(body, title=title, cells=vco.CELLS)


# ====================================================================================================================
# Runs
# ====================================================================================================================
def steady_cycle(band, tail_en, vtune, vdd, folder, kind):
    """The vco bench's preset run; once more with its long settling time if the two halves disagree."""
    for settle in (vco.T_SETTLE[tail_en], vco.T_SETTLE_LONG):
        t_stop = settle + 2 * vco.T_HALF
        text = vco.tran_deck(band, tail_en, vtune, vdd, t_stop, "preset", t_stop - 2 * vco.T_HALF - 1 / 3.4e9)
        run = folder / f"settle_{settle * 1e9:.0f}ns"
        sr.run_timed(text, run, "run", kind=kind, sim_s=t_stop)
        w = sr.read_wrdata(run / "wave.txt", vco.WAVE)
        figures = vco.point_figures(w, t_stop)
        if not vco.unsettled(figures):
            return w, figures, settle
    raise kk.IsfError(f"band {band} tail_en {tail_en} not settled after {vco.T_SETTLE_LONG * 1e9:.0f} ns: "
                      f"{vco.unsettled(figures)}")


def run_jobs(jobs, workers):
    """jobs: (text, folder, expect, kind, sim_s); one ngspice a folder."""
    with ThreadPoolExecutor(max_workers=workers) as ex:
        futures = [ex.submit(sr.run_timed, text, folder, "run", expect, kind, sim_s)
                   for text, folder, expect, kind, sim_s in jobs]
        return [f.result() for f in futures]


def pre_kick_frequency(w, t_first):
    """Frequency over the settled cycles before the first kick (least-squares slope of the rising crossings)."""
    try:
        rise = ms.crossings(w["time"], kk.differential(w), 0.0, "rise")
    except ms.MeasureError as e:
        raise kk.IsfError(f"frequency before the kicks: {e}")
    rise = rise[rise < t_first][-kk.PRE_CYCLES:]
    if len(rise) < kk.PRE_CYCLES:
        raise kk.IsfError(f"{len(rise)} rising crossings before the first kick, fewer than {kk.PRE_CYCLES}")
    return 1.0 / np.polyfit(np.arange(len(rise)), rise, 1)[0]


def before(w, t):
    keep = np.asarray(w["time"]) < t
    return {k: np.asarray(v)[keep] for k, v in w.items()}


# ====================================================================================================================
# Interface of the noise bench
# ====================================================================================================================
def ledger_kind(tail_en, folder):
    """The ledger's kind under which vco_noise books the runs of one mode in `folder`."""
    return f"isf {Path(folder).resolve()} t{tail_en}"


def steady(tail_en, band, vtune, folder):
    """steady_cycle() as vco_noise runs it in `folder`, for a caller that needs the steady cycle first."""
    vdd = sr.corner()["vdd"]
    return steady_cycle(band, tail_en, vtune, vdd, Path(folder) / "steady", ledger_kind(tail_en, folder))


def vco_noise(tail_en: int, band: int, vtune: float, folder: Path, workers: int | None = None,
              cycle: tuple | None = None) -> dict:
    """Phase-noise sources of the VCO at one band, VTUNE and tail mode, this corner.

    Runs the vco bench's preset start-up to find the steady cycle, then one start-up with every node's kicks and
    one zero-charge reference run, and .noise at N_POINTS bias points of the cycle. L feeds on the kicks' ISFs
    one period after each kick; the formulas' figures are returned beside them. cycle: what steady() gave for
    the same arguments, which is then not run again. Raises spicerun.SimError on a failed or unreadable run."""
    if tail_en not in (0, 1) or not 0 <= band <= 7:
        raise kk.IsfError(f"tail_en {tail_en} and band {band} out of range")
    folder = Path(folder)
    vdd = sr.corner()["vdd"]
    workers = workers or sr.workers()
    kind = ledger_kind(tail_en, folder)

    # steady cycle and the coil
    with ThreadPoolExecutor(max_workers=1) as ex:
        coil = ex.submit(sr.run_timed, coil_deck(vdd), folder / "coil", "run", ["l_diff"], kind)
        w_steady, figures, settle = cycle or steady_cycle(band, tail_en, vtune, vdd, folder / "steady", kind)
        l_diff = coil.result()["l_diff"]
    if not 0.1e-9 < l_diff < 10e-9:
        raise kk.IsfError(f"coil inductance {l_diff} H out of range")
    points = nmf.cycle_points(w_steady)
    f_est = 1 / points["period"]
    q_est = points["amplitude"] / ((2 * math.pi * f_est) ** 2 * l_diff)
    charge = kk.KICK_FRACTION * q_est
    period = 1 / f_est
    step = period / kk.RUN_STEPS

    # kicks, reference and .noise
    kicks = kk.schedule(settle + (kk.PRE_CYCLES + 2) * period, period)
    t_end = kicks[-1].time + kk.POST_CYCLES * period
    noise_text, noise_names = nmf.noise_deck(band, tail_en, figures["vtune"], vdd, points, f_est)
    pair_text, pair_names = nmf.pair_deck(points, f_est)
    jobs = [(kick_deck(band, tail_en, vtune, vdd, kicks, 0.0, step, t_end), folder / "reference", (), kind, t_end),
            (kick_deck(band, tail_en, vtune, vdd, kicks, charge, step, t_end), folder / "kicked", (), kind, t_end),
            (noise_text, folder / "noise", noise_names, kind, 0.0),
            (pair_text, folder / "noise_m1", pair_names, kind, 0.0)]
    _, _, noise_values, pair_values = run_jobs(jobs, workers)
    w_ref = sr.read_wrdata(folder / "reference" / "wave.txt", kk.WAVE)
    w_kick = sr.read_wrdata(folder / "kicked" / "wave.txt", kk.WAVE)

    # frequency and q_max of the kicked run, ISFs
    f0 = pre_kick_frequency(w_kick, kicks[0].time)
    amplitude = kk.fundamental_amplitude(before(w_ref, kicks[0].time))
    c_diff = 1 / ((2 * math.pi * f0) ** 2 * l_diff)
    q_max = c_diff * amplitude
    isf = kk.isf_from_runs(w_ref, w_kick, kicks, charge, q_max, f0, settle)

    # device noise, alpha and the formulas
    tables = nmf.noise_tables(noise_values, pair_values, len(points["phi"]))
    phi_pts = points["phi"]
    g1, g2 = tables["g1"], tables["g2"]
    c_tail = float(tables["c_tail"].mean())
    alpha = vco.alpha_from(1 / f0, c_tail, float((g1 + g2).mean()))
    g_tank = fm.tank_conductance(phi_pts, (tables["id2"] - tables["id1"]) / 2, points["amplitude"])
    if g_tank <= 0:
        raise kk.IsfError(f"the pair's fundamental current gives a tank conductance of {g_tank} S")
    r_t = 1 / (2 * g_tank)
    c_ratio = 2 * c_diff / c_tail
    formula = {
        "tail": fm.gamma_tail(phi_pts, g1, g2, alpha, r_t, c_ratio),
        "pair": fm.gamma_pair(phi_pts, g1, g2, alpha, r_t, c_ratio),
        "tank": fm.gamma_tank(phi_pts),
    }
    large = {"tail": fm.gamma_tail_large(phi_pts, g1, g2, r_t, c_ratio),
             "pair": fm.gamma_pair_large(phi_pts, g1, g2, r_t, c_ratio)}
    small = {"tail": fm.gamma_tail_small(phi_pts, g1, g2), "pair": fm.gamma_pair_small(phi_pts, g1, g2)}

    # sources: M1 stands for both pair devices, M2 being M1 half a cycle later
    grid = 2 * math.pi * np.arange(GRID) / GRID
    psd = {"pair": tables["s_m1"], "tail": tables["s_tail"], "tank": tables["s_tank"]}
    copies = {"pair": 2, "tail": 1, "tank": 1}
    sources, sources_formula, gamma = {}, {}, {}
    for node in kk.NODES:
        white, flicker = nmf.white_flicker(psd[node], f_est)
        s_grid = kk.periodic_interp(grid, phi_pts, white)
        k_grid = kk.periodic_interp(grid, phi_pts, flicker)
        g_kicks = kk.periodic_interp(grid, isf[node]["phi"], isf[node]["one_period"])
        g_settled = kk.periodic_interp(grid, isf[node]["phi"], isf[node]["settled"])
        g_formula = kk.periodic_interp(grid, phi_pts, formula[node])
        terms = nmf.source_terms(g_kicks, s_grid, k_grid, q_max, copies[node])
        terms_f = nmf.source_terms(g_formula, s_grid, k_grid, q_max, copies[node])
        sources[node] = terms
        sources_formula[node] = terms_f
        at_kicks = kk.periodic_interp(isf[node]["phi"], phi_pts, formula[node])
        gamma[node] = dict(
            phi=isf[node]["phi"].tolist(), kicks=isf[node]["one_period"].tolist(),
            kicks_settled=isf[node]["settled"].tolist(), formula=at_kicks.tolist(),
            phi_points=phi_pts.tolist(), formula_points=formula[node].tolist(),
            rms_kicks=float(np.sqrt(np.mean(g_kicks ** 2))), rms_formula=float(np.sqrt(np.mean(g_formula ** 2))),
            rms_settled=float(np.sqrt(np.mean(g_settled ** 2))),
            misfit=float(np.sqrt(np.mean((isf[node]["one_period"] - at_kicks) ** 2))),
            rms_eff_kicks=terms["gamma_eff_rms"], rms_eff_formula=terms_f["gamma_eff_rms"],
            c0_kicks=terms["c0"], c0_formula=terms_f["c0"],
            nmf_white=nmf.nmf_white(white).tolist(), psd_white=white.tolist(), psd_flicker_k=flicker.tolist())
        if node in large:
            gamma[node]["rms_large"] = float(np.sqrt(np.mean(large[node] ** 2)))
            gamma[node]["rms_small"] = float(np.sqrt(np.mean(small[node] ** 2)))

    ledger = sr.ledger_by_kind().get(kind, {})
    return {
        "f0_hz": f0,
        "alpha": alpha,
        "q_max_c": q_max,
        "amplitude_v": amplitude,          # differential: fundamental peak of v(OUTP) - v(OUTN)
        "sources": sources,
        "gamma": gamma,
        "core_s": float(ledger.get("cpu_s", 0.0)),
        "netlist": sr.netlist_kind("vco"),
        "sources_formula": sources_formula,
        "band": band, "tail_en": tail_en, "vtune_v": figures["vtune"],
        "c_tail_f": c_tail, "c_diff_f": c_diff, "l_diff_h": l_diff, "r_t_ohm": r_t,
        "phi_half_deg": math.degrees(fm.half_conduction_angle(kk.periodic_interp(grid, phi_pts, g1),
                                                              kk.periodic_interp(grid, phi_pts, g2))),
        "kick_charge_c": charge, "kick_fraction": charge / q_max, "kicks": len(kicks),
        "steps_per_cycle": isf["_fit"]["steps_per_cycle"], "settle_s": settle,
        "slow_sigma_per_s": isf["_fit"]["sigma"], "slow_omega_rad_s": isf["_fit"]["omega"],
        "slow_mode_from": isf["_fit"]["source"], "fit_residual": isf["_fit"]["residual"],
        "fit_residual_free": isf["_fit"]["residual_free"], "envelope_deviation": isf["_fit"]["envelope_deviation"],
        "sim_s": float(ledger.get("sim_s", 0.0)),
        "wall_s": float(ledger.get("wall_s", 0.0)), "runs": int(ledger.get("runs", 0)),
    }


def L(result, df):
    """Summed single-sideband phase noise (1/Hz, linear) of the result's sources at the offsets df (Hz)."""
    return nmf.phase_noise(result["sources"], df)
