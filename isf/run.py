# ======================================================================================================================
# run.py  ISFs of tail, pair and tank at one corner
# ======================================================================================================================
import argparse
import json
import math
import sys
import time
from pathlib import Path

import numpy as np

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE))
sys.path.insert(0, str(HERE.parent / "benches"))
sys.path.insert(0, str(HERE.parent))
import kicks as kk  # noqa: E402
import measure as ms  # noqa: E402
import spicerun as sr  # noqa: E402
import vco_noise as vn  # noqa: E402
from loop import place_band  # noqa: E402
from model import blocks as bl  # noqa: E402

MODES = ((1, "filter"), (0, "fallback"))

CHANNEL_HZ = 3.875e9

# Design review R9: the tail filter in the large-capacitor regime, the fallback in the small one
ALPHA_FILTER_MAX   = 0.2
ALPHA_FALLBACK_MIN = 0.9
BUDGET_CORE_MIN    = 12.0
OFFSET_HZ          = 1e6


# ====================================================================================================================
# Band of the channel
# ====================================================================================================================
def channel_band(folder):
    """The band nearest 3.875 GHz at VMID at this point, walked as the band search walks it, on the model's short
    VCO deck in fallback mode. Both modes are then kicked in that band, so that their ISFs compare."""
    vdd = sr.corner()["vdd"]

    def at_vmid(band):
        run = Path(folder) / f"b{band}"
        sr.run_timed(bl.vco_deck(band, 0, vdd / 2, vdd), run, "vco", kind="isf band", sim_s=bl.VCO_RUN[0][0])
        w = sr.read_wrdata(run / "vco.txt", ["v(outp)", "v(outn)", "v(vtune)"])
        return bl.vco_point(w, bl.VCO_RUN[0][1])[0]

    return place_band(at_vmid, CHANNEL_HZ, bl.GUESS_BAND[31])


# ====================================================================================================================
# Known tank
# ====================================================================================================================
def known_tank_result(folder, kick_scale, step_scale):
    kicks, charge, step, t_end = kk.known_tank_plan(kick_scale, step_scale)
    runs = {}
    for name, scale in (("reference", 0.0), ("kicked", 1.0)):
        sr.run_timed(kk.known_tank_deck(kicks, charge * scale, step, t_end), folder / name, "run",
                     kind="isf known tank", sim_s=t_end)
        runs[name] = sr.read_wrdata(folder / name / "wave.txt", ["v(outp)", "v(outn)"])
    f0 = vn.pre_kick_frequency(runs["kicked"], kicks[0].time)
    inductance, _, _ = kk.known_tank()
    amplitude = kk.fundamental_amplitude(vn.before(runs["reference"], kicks[0].time))
    q_max = amplitude / ((2 * math.pi * f0) ** 2 * inductance)
    result = kk.isf_from_runs(runs["reference"], runs["kicked"], kicks, charge, q_max, f0, kk.KNOWN_SETTLE)
    return result, charge / q_max


def known_tank_check(folder):
    """Kicks of the VCO runs' size and step on the known tank, then half the kick and half the step. Returns
    (figures, failures)."""
    result, fraction = known_tank_result(folder / "nominal", 1.0, 1.0)
    half_kick, _ = known_tank_result(folder / "half_kick", 0.5, 1.0)
    half_step, _ = known_tank_result(folder / "half_step", 1.0, 0.5)
    worst, rms = kk.known_tank_errors(result)
    kick_change = kk.isf_change(result, half_kick)
    step_change = kk.isf_change(result, half_step)
    figures = {"known_tank_err_max": worst, "known_tank_err_rms": rms,
               "known_tank_half_kick_change": kick_change, "known_tank_half_step_change": step_change,
               "known_tank_kick_pct": 100 * fraction,
               "known_tank_steps_per_cycle": result["_fit"]["steps_per_cycle"]}
    fails = []
    if worst > kk.KNOWN_TOLERANCE:
        fails.append(f"known tank: the kicks' ISF lies {worst:.4f} from cos(phi), more than "
                     f"{kk.KNOWN_TOLERANCE}")
    for what, change in (("kick", kick_change), ("step", step_change)):
        if change > kk.HALVING_LIMIT:
            fails.append(f"known tank: halving the {what} moves the ISF by {change:.4f}, more than "
                         f"{kk.HALVING_LIMIT}")
    return figures, fails


# ====================================================================================================================
# Report
# ====================================================================================================================
def db(x):
    return 10 * math.log10(x)


def mode_figures(r, mode):
    f = {
        f"f0_{mode}_ghz": r["f0_hz"] / 1e9,
        f"alpha_{mode}": r["alpha"],
        f"amplitude_{mode}_v": r["amplitude_v"],
        f"q_max_{mode}_fc": r["q_max_c"] * 1e15,
        f"vtune_{mode}_v": r["vtune_v"],
        f"c_tail_{mode}_pf": r["c_tail_f"] * 1e12,
        f"r_t_{mode}_ohm": r["r_t_ohm"],
        f"phi_half_{mode}_deg": r["phi_half_deg"],
        f"kick_{mode}_pct": 100 * r["kick_fraction"],
        f"steps_per_cycle_{mode}": r["steps_per_cycle"],
        f"slow_sigma_{mode}_per_ns": r["slow_sigma_per_s"] * 1e-9,
        f"slow_omega_{mode}_rad_per_ns": r["slow_omega_rad_s"] * 1e-9,
        f"slow_mode_from_envelope_{mode}": 1.0 if r["slow_mode_from"] == "envelope" else 0.0,
        f"fit_residual_{mode}": r["fit_residual"],
    }
    for node in kk.NODES:
        g, s, sf = r["gamma"][node], r["sources"][node], r["sources_formula"][node]
        f[f"gamma_rms_{node}_{mode}_kicks"] = g["rms_kicks"]
        f[f"gamma_rms_{node}_{mode}_formula"] = g["rms_formula"]
        f[f"gamma_misfit_{node}_{mode}"] = g["misfit"]
        f[f"gamma_rms_{node}_{mode}_settled"] = g["rms_settled"]
        if "rms_large" in g:
            f[f"gamma_rms_{node}_{mode}_large"] = g["rms_large"]
            f[f"gamma_rms_{node}_{mode}_small"] = g["rms_small"]
        f[f"gamma_eff_rms_{node}_{mode}_kicks"] = g["rms_eff_kicks"]
        f[f"gamma_eff_rms_{node}_{mode}_formula"] = g["rms_eff_formula"]
        f[f"c0_{node}_{mode}_kicks"] = g["c0_kicks"]
        f[f"psd_white_{node}_{mode}_a2hz"] = s["s_max"]
        f[f"psd_flicker_k_{node}_{mode}_a2"] = s["k_max"]
        f[f"pn_{node}_{mode}_1mhz_dbc"] = db(vn.nmf.phase_noise({node: s}, OFFSET_HZ))
        f[f"pn_{node}_{mode}_1mhz_formula_dbc"] = db(vn.nmf.phase_noise({node: sf}, OFFSET_HZ))
    f[f"pn_{mode}_1mhz_dbc"] = db(vn.L(r, OFFSET_HZ))
    flicker = sum(s["flicker"] for s in r["sources"].values()) / OFFSET_HZ ** 3
    f[f"pn_{mode}_1mhz_flicker_pct"] = 100 * flicker / vn.L(r, OFFSET_HZ)
    f[f"pn_{mode}_1mhz_formula_dbc"] = db(vn.nmf.phase_noise(r["sources_formula"], OFFSET_HZ))
    f[f"isf_{mode}_core_s"] = r["core_s"]
    f[f"isf_{mode}_sim_ns"] = r["sim_s"] * 1e9
    return f


def plot(path, corner, results):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    fig, axes = plt.subplots(3, 2, figsize=(9, 8), sharex=True)
    for col, (_, mode) in enumerate(MODES):
        r = results[mode]
        for row, node in enumerate(kk.NODES):
            ax = axes[row, col]
            g = r["gamma"][node]
            ax.plot(np.degrees(g["phi_points"]), g["formula_points"], "-", color="C1", label="formula")
            ax.plot(np.degrees(g["phi"]), g["kicks"], "o", color="C0", ms=4, label="kicks, one period")
            ax.plot(np.degrees(g["phi"]), g["kicks_settled"], "x", color="C2", ms=3, alpha=0.6,
                    label="kicks, settled fit")
            ax.plot(np.degrees(g["phi_points"]), np.array(g["nmf_white"]) * np.max(np.abs(g["kicks"])), ":",
                    color="grey", lw=0.8, label="NMF (scaled)")
            ax.axhline(0, color="k", lw=0.5)
            ax.set_title(f"{node}, {mode} (alpha {r['alpha']:.3f}): rms {g['rms_kicks']:.3f} kicks, "
                         f"{g['rms_formula']:.3f} formula", fontsize=8)
            ax.grid(alpha=0.3)
            if col == 0:
                ax.set_ylabel("Gamma")
            if row == 2:
                ax.set_xlabel("phase of v(OUTP) - v(OUTN) (deg)")
    axes[0, 0].legend(fontsize=7)
    fig.suptitle(f"VCO ISFs at {corner}, band {results['filter']['band']}, schematic", fontsize=10)
    fig.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    fig.savefig(path, dpi=80)


# ====================================================================================================================
# Entry
# ====================================================================================================================
def main():
    c = sr.corner()
    ap = argparse.ArgumentParser(description="ISFs of the VCO's tail, pair and tank from kicks and formulas")
    ap.add_argument("--band", type=int, help="band code (default: the band nearest 3.875 GHz at VMID, measured)")
    ap.add_argument("--vtune", type=float, default=c["vdd"] / 2, help="VTUNE (V), default VMID")
    ap.add_argument("--plot", default=str(HERE.parent / "doc" / "plots" / f"isf_{c['point']}.png"))
    ap.add_argument("--workers", type=int, default=None)
    args = ap.parse_args()
    t0 = time.time()
    base = sr.run_dir("isf")
    if args.band is None:
        args.band, fmid = channel_band(base / "band")
        print("f(VMID) by band, fallback: " + ", ".join(f"{b}: {f / 1e9:.4f} GHz" for b, f in sorted(fmid.items())),
              file=sys.stderr)
    print(f"band = {args.band}")

    figures, fails = known_tank_check(base / "known_tank")
    results = {}
    for te, mode in MODES:
        results[mode] = vn.vco_noise(te, args.band, args.vtune, base / mode, args.workers)
        figures.update(mode_figures(results[mode], mode))
    figures["pn_gain_1mhz_db"] = figures["pn_fallback_1mhz_dbc"] - figures["pn_filter_1mhz_dbc"]
    ledger = sr.ledger_by_kind()
    core = sum(v["cpu_s"] for v in ledger.values())
    figures["isf_core_s"] = core
    figures["isf_core_min"] = core / 60
    figures["isf_sim_ns"] = sum(v["sim_s"] for v in ledger.values()) * 1e9
    figures["isf_wall_s"] = time.time() - t0

    if results["filter"]["alpha"] > ALPHA_FILTER_MAX:
        fails.append(f"alpha_filter {results['filter']['alpha']:.3f} above {ALPHA_FILTER_MAX}")
    if results["fallback"]["alpha"] < ALPHA_FALLBACK_MIN:
        fails.append(f"alpha_fallback {results['fallback']['alpha']:.3f} below {ALPHA_FALLBACK_MIN}")
    for k, v in figures.items():
        if not np.isfinite(v):
            fails.append(f"figure {k} is not a number")
        print(f"{k} = {v:.6g}")
    if core / 60 > BUDGET_CORE_MIN:
        print(f"NOTE: {core / 60:.1f} core-minutes, over the {BUDGET_CORE_MIN:.0f} budgeted a corner", file=sys.stderr)
    plot(args.plot, c["point"], results)
    (base / "isf.json").write_text(json.dumps(results, indent=1, default=lambda x: x.tolist()))
    print(f"netlist {results['filter']['netlist']}; plot {args.plot}; runs in {base}", file=sys.stderr)
    return fails


if __name__ == "__main__":
    try:
        failures = main()
    except (sr.SimError, ms.MeasureError, bl.BlockError) as e:
        print(f"FAIL: {e}", file=sys.stderr)
        sys.exit(1)
    for m in failures:
        print("FAIL: " + m, file=sys.stderr)
    sys.exit(1 if failures else 0)
