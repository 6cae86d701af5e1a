#!/usr/bin/env python3
# ======================================================================================================================
# crossings.py  Every block's shortest bench at the corner crossings
# ======================================================================================================================
import argparse
import datetime
import math
import os
import re
import shutil
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spicerun as sr  # noqa: E402

ROOT = sr.ROOT
BUILD = ROOT / "build" / "crossings"
RECORD = ROOT / "doc" / "runs" / "crossings.md"
CONFIG = ROOT / "signoff" / "baztailpll.toml"
PENDING = ROOT / "signoff" / "pending"
# The four crossings of the block benches. spicerun knows more points (the model sweep's tt crossings), which
# the block benches take only through --points.
CROSSINGS = ("ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs")

# Recorded costs were taken on a machine shared with other work. With eight runs on the 8 cores a run takes about a
# fifth more CPU time than with two to four (one extracted quad deck: 52 core-s against 43.5), so the estimates
# scale the recorded costs by this.
FULL_LOAD = 1.2
FIRST_RUN = "doc/runs/crossings.md, commit f0aea22"


class FigureError(RuntimeError):
    """A figure that a bench did not print, or printed as something other than a finite number."""


# ---------------------------------------------------------------- bench table
@dataclass(frozen=True)
class Figure:
    name: str                 # as the bench prints it, `name = value`
    label: str
    low: object = None        # a number, or the name of another figure of the same run
    high: object = None
    digits: str = ".4g"
    required: bool = True     # False: the bench prints it only when its runs succeed
    pending: str = ""         # the key on signoff/pending that lists this figure's known misses
    stretch: bool = False     # a stretch row: a miss is printed and gates nothing


@dataclass(frozen=True)
class Bench:
    key: str
    block: str
    command: tuple            # arguments after the interpreter; {point} is replaced
    figures: tuple
    about: str
    points: tuple = CROSSINGS
    why: str = ""             # why these points, where they are not the four crossings
    bias: str = "own"         # own: the bias block's currents; bench: bench sources; none: no bias input
    kind: str = "schematic"
    cost: object = 0.0        # core-minutes a run as recorded: a number, or {point: minutes}
    cost_source: str = ""
    signoff: str = ""         # the bench of signoff/baztailpll.toml that this run stands for

    def cost_at(self, point):
        """Recorded core-minutes of a run at `point`: its own, else the mean of the recorded points."""
        if isinstance(self.cost, dict):
            return self.cost.get(point, sum(self.cost.values()) / len(self.cost))
        return self.cost


LOOP_FIGURES = (
    Figure("locked", "lock flag up to the end (1 = yes)", 1, digits=".0f"),
    Figure("lock_err_ps", "lock_err (ps)", high=25, digits=".2f"),
    Figure("step_err_pct", "step_err (%)", high=20, digits=".2f"),
    Figure("count_err", "count_err", 0, 0, ".0f"),
    Figure("correction_mv", "correction (mV)", 0.5, digits=".3f"),
    Figure("power_mw", "power in lock (mW)", digits=".2f"),
)

BENCHES = (
    Bench("bias", "bias", ("benches/pump.py", "--bias-only"), (
        Figure("iref_cp_ua", "IREF_CP (uA)", digits=".2f"),
        Figure("iref_vco_ua", "IREF_VCO (uA)", 85, 115, ".2f"),
        Figure("itail_unit_ua", "unit CML tail at Vds 0.3 V (uA)", digits=".1f"),
        Figure("vbn_cml_v", "VBN_CML (V)", digits=".4f"),
        Figure("p_bias_mw", "bias power (mW)", high=0.6, digits=".3f"),
        Figure("bias_started", "started from 1 us and 50 us supply ramps (1 = yes)", 1, digits=".0f"),
    ), "the bias block with the pump bench's loads: outputs, power, VBN_CML's loop step and start-up from two "
       "supply ramps without the solver aid",
        cost=dict(ss_cold=1.1, ff_hot_low=0.7, ss_bcs=1.0, ff_wcs=0.8),
        cost_source=FIRST_RUN),
    Bench("pfd", "pfd", ("benches/pfd.py",), (
        Figure("reset_delay_ps", "reset delay, N1 to RESET_B (ps)", 150, 250, ".1f", pending="crossing-pfd"),
        Figure("and_delay_ps", "AND delay (ps)", digits=".1f"),
        Figure("reset_to_q_ps", "RESET_B to Q (ps)", digits=".1f"),
        Figure("reset_width_ps", "reset pulse, UP and DN both high (ps)", digits=".1f"),
        Figure("skew_up_ps", "skew UP/UPB (ps)", high=10, digits=".2f"),
        Figure("skew_dn_ps", "skew DN/DNB (ps)", high=10, digits=".2f"),
        Figure("gain", "gain over +-20 ps", digits=".3f"),
        Figure("deadzone_err_ps", "error at +-5 ps (ps)", high=2.5, digits=".2f"),
        Figure("dt_p0_ps", "dt at zero phase error (ps)", digits=".2f"),
        Figure("power_uw", "power (uW)", high=200, digits=".1f"),
    ), "the pfd alone from REF and FB pulse sources, 30 fF on each output, at seven phase errors",
        bias="none", cost=dict(ss_cold=7.8, ff_hot_low=7.4, ss_bcs=7.7, ff_wcs=7.6),
        cost_source=FIRST_RUN),
    Bench("tspc", "div23_tspc", ("benches/tspc.py",), (
        Figure("fmax_ghz", "fmax, P[3:1] = 111 (GHz)", 2.3, digits=".2f"),
        Figure("code_failures", "failed code, low-frequency and slow-edge runs (of 11)", 0, 0, ".0f",
               pending="crossing-tspc-bench"),
        Figure("power_uw", "power at 2.0 GHz (uW)", digits=".1f", required=False),
        Figure("fin_cap_ff", "input capacitance (fF)", digits=".2f", required=False),
        Figure("d_fin_fo2_ps", "FIN to FO2 rising (ps)", digits=".1f", required=False),
        Figure("d_fin_modout2_rise_ps", "FIN to MODOUT2 rising (ps)", digits=".1f", required=False),
        Figure("modout2_width_ps", "MODOUT2 high time (ps)", digits=".1f", required=False),
    ), "the three TSPC cells from a pulse with 40 ps edges through 300 ohm: fmax sweep, every code, slow edges",
        bias="none", cost=dict(ss_cold=18.3, ff_hot_low=26.9, ss_bcs=16.4, ff_wcs=31.1),
        cost_source=f"ss_cold with the tspc.py of 4e5972e, the rest {FIRST_RUN} less the sweep's runs above "
                    "fmax and the two it shares"),
    Bench("pump", "cp", ("benches/pump.py",), (
        Figure("mismatch_max_pct", "largest up/down mismatch, codes 0 to 3 (%)", high=2, digits=".3f",
               pending="crossing-pump-mismatch"),
        Figure("icp1_ua", "Icp at VMID, code 1 (uA)", digits=".2f"),
        Figure("icp1_r1_v", "Icp R1, code 1 (V)", digits=".4f"),
        Figure("vforce_rout_ohm", "VFORCE output resistance (ohm)", high=100, digits=".2f"),
        Figure("vforce_i_min_ua", "VFORCE current for 10 mV, least of sink and source (uA)", 100, digits=".0f"),
        Figure("vwin_low_v", "VWIN low threshold (V)", digits=".4f"),
        Figure("vwin_high_v", "VWIN high threshold (V)", digits=".4f"),
        Figure("p_cp_mw", "cp power, code 1 (mW)", high=0.8, digits=".4f"),
        Figure("p_bias_mw", "bias power (mW)", high=0.6, digits=".4f"),
        Figure("filter_cap_pf", "filter capacitance from VCP (pF)", digits=".2f"),
        Figure("lock_net_current_na", "lock-like net current (nA)", digits=".2f"),
        Figure("en0_leak_na", "EN = 0 leakage into VCP (nA)", digits=".3f"),
        Figure("bias_started", "bias started from both ramps (1 = yes)", 1, digits=".0f"),
    ), "bias, cp and lf with UP and DN from bench levels: Icp sweeps, R1, VFORCE, VWIN, power, lock-like drive",
        cost=dict(ss_cold=27.6, ff_hot_low=25.5, ss_bcs=22.9, ff_wcs=22.8),
        cost_source=FIRST_RUN),
    Bench("vforce", "cp", ("benches/vforce.py",), (
        Figure("vforce_worst_mv", "largest |VTUNE - VMID| at the count starts (mV)", high=10, digits=".3f",
               pending="crossing-vforce"),
    ), "bias, cp and lf with VFORCE = 1 through band search, the filter precharged to 0 V and to vdd",
        cost=dict(ss_cold=9.9, ff_hot_low=10.1, ss_bcs=9.0, ff_wcs=9.0),
        cost_source=FIRST_RUN),
    Bench("cp_offset", "cp", ("benches/cp_offset.py",), (
        Figure("offset_0v35_ps", "static offset at VCP 0.35 V (ps)", -12, 12, ".2f", pending="crossing-cp-offset"),
        Figure("offset_mid_ps", "static offset at VMID (ps)", -12, 12, ".2f", pending="crossing-cp-offset"),
        Figure("offset_0v85_ps", "static offset at VCP 0.85 V (ps)", -12, 12, ".2f", pending="crossing-cp-offset"),
    ), "bias, pfd and cp at code 1 with VCP held behind the filter, three FB delays at each of three VCP points",
        cost=dict(ss_cold=34.5, ff_hot_low=33.0, ss_bcs=30.5, ff_wcs=30.2),
        cost_source=FIRST_RUN),
    Bench("top_op", "pll_top", ("benches/top_op.py",), (
        Figure("f_ghz", "VCO frequency, band 2, VCP at VMID (GHz)", digits=".6f"),
        Figure("divider_ratio", "divider ratio", 31, 31, ".0f"),
        Figure("power_mw", "supply power between FB edges (mW)", digits=".3f"),
    ), "pll_top's open-loop deck of the loop bench, pump off, VCP held at VMID, band 2, filter mode, N = 31",
        cost=dict(ss_cold=5.3, ff_hot_low=5.5, ss_bcs=5.7, ff_wcs=6.0),
        cost_source=FIRST_RUN + " with the whole chip's operating point added (note cross-13)"),
    Bench("divider", "div23_cml", ("benches/divider.py", "--bias", "--no-sweep"), (
        Figure("divides_3750mhz", "N = 30 and 31 right at 3.75 GHz (1 = yes)", 1, digits=".0f"),
        Figure("divides_3875mhz", "N = 30 and 31 right at 3.875 GHz (1 = yes)", 1, digits=".0f"),
        Figure("divides_4400mhz", "N = 30 and 31 right at 4.4 GHz (1 = yes)", 1, digits=".0f",
               pending="crossing-divider"),
        Figure("divides_margin", "N = 30 and 31 right at 1.05 x the fastest band (1 = yes)", 1, digits=".0f",
               pending="crossing-divider"),
        Figure("fastest_band_ghz", "fastest band (GHz)", digits=".3f"),
        Figure("tank_amp_v", "drive amplitude a side (V)", digits=".4f"),
        Figure("fbc_high_min_ns_fastest", "FBC high at the fastest band, least (ns)", 1.5, digits=".3f",
               required=False),
        Figure("p_div_cml_mw", "div23_cml power at 3.875 GHz (mW)", digits=".3f", required=False),
    ), "cmlbuf d, div23_cml and the TSPC cells driven at the tank's amplitude on the bias block's IREF_VCO and VBN; "
       "without the fmax sweep, whose points lie above every goal",
        cost=8.5, cost_source="doc/runs/crossings_divider.md and the quad bench's tank run"),
    Bench("quad", "quadgen", ("benches/quad.py",), (
        Figure("quad_err_deg", "quadrature error, no mismatch (deg)", high=2, digits=".4f",
               pending="crossing-quad-ff-hot-low"),
        Figure("duty_min_pct", "least duty cycle (%)", 48, digits=".3f", pending="crossing-quad-ff-hot-low"),
        Figure("duty_max_pct", "greatest duty cycle (%)", high=52, digits=".3f", pending="crossing-quad-ff-hot-low"),
        Figure("p_quadgen_mw", "quadgen power (mW)", digits=".3f"),
    ), "cmlbuf a and quadgen from the tank's own drive, VBN from the bias block, 20 fF a load, no mismatch",
        cost=3.9, cost_source="doc/runs/crossings_quad.md section 6"),
    Bench("vco", "vco", ("benches/vco.py",), (
        Figure("fmin_filter_ghz", "fmin, filter (GHz)", high=3.72, digits=".4f"),
        Figure("fmax_filter_ghz", "fmax, filter (GHz)", 3.91, digits=".4f"),
        Figure("overlap_filter_pct", "least band overlap, filter (% of a step)", 20, digits=".0f"),
        Figure("fmin_fallback_ghz", "fmin, fallback (GHz)", high=3.72, digits=".4f"),
        Figure("fmax_fallback_ghz", "fmax, fallback (GHz)", 3.91, digits=".4f"),
        Figure("overlap_fallback_pct", "least band overlap, fallback (% of a step)", 20, digits=".0f"),
        Figure("reach_margin_filter_mhz", "reach margin, filter (MHz)", 0, digits=".1f"),
        Figure("reach_margin_fallback_mhz", "reach margin, fallback (MHz)", 0, digits=".1f"),
        Figure("squeg_filter_pct", "envelope modulation, filter (%)", high=5, digits=".2f"),
        Figure("squeg_fallback_pct", "envelope modulation, fallback (%)", high=5, digits=".2f"),
        Figure("amp_filter_v", "largest 2A, filter (V)", high="vth_pair_v", digits=".3f",
               pending="crossing-vco-amplitude"),
        Figure("amp_fallback_v", "largest 2A, fallback (V)", high="vth_pair_v", digits=".3f",
               pending="crossing-vco-amplitude"),
        Figure("vth_pair_v", "pair Vth at rest (V)", digits=".3f"),
        Figure("alpha_filter", "alpha, filter", high=0.2, digits=".3f"),
        Figure("power_vco_mw", "VCO power, band 3 (mW)", digits=".2f"),
    ), "vco, coil, lf and two cmlbuf loads, 48 runs from a preset amplitude and 4 from rest",
        bias="bench", cost=10.5, cost_source="doc/runs/crossings_vco.md", signoff="vco"),
    Bench("loop_filter", "pll_top", ("benches/loop.py", "--tail", "filter", "--n", "31",
                                      "--plot", "doc/plots/lock_{point}_filter.png"), LOOP_FIGURES, "band on the VCO alone, staircase on pll_top, settling run with pll_ctrl, ten cycles on transistors; "
       "N = 31, tail filter in", points=("ff_hot_low",),
        why="ff_hot_low, where both tail modes are known to lock (doc/runs/crossings_loop.md)",
        cost=27.7, cost_source="doc/runs/crossings_loop.md", signoff="loop_filter"),
    Bench("loop_fallback", "pll_top", ("benches/loop.py", "--tail", "fallback", "--n", "30",
                                        "--plot", "doc/plots/lock_{point}_fallback.png"), LOOP_FIGURES, "as loop_filter with the tail capacitor switched out, N = 30", points=("ff_hot_low",),
        why="ff_hot_low, where both tail modes are known to lock (doc/runs/crossings_loop.md)",
        cost=27.9, cost_source="doc/runs/crossings_loop.md", signoff="loop_fallback"),
    Bench("quad_samples", "quadgen", ("benches/quad.py", "--samples", "20"), (
        Figure("quad_err_deg", "quadrature error, worst of 20 samples (deg)", high=2, digits=".4f",
               pending="crossing-quad-ss-cold"),
        Figure("duty_min_pct", "least duty cycle (%)", 48, digits=".3f"),
        Figure("duty_max_pct", "greatest duty cycle (%)", high=52, digits=".3f"),
        Figure("spacing_sigma_deg", "spacing sigma over the samples (deg)", high=0.6, digits=".3f"),
    ), "as quad with 20 fixed-seed mismatch samples, as the quad rows are judged", points=("ss_cold",),
        why="ss_cold, the slow process the quad rows name at the cold end, where 20 schematic samples with the "
            "bias block's VBN_CML missed 2 deg (doc/runs/crossings_quad.md section 10)",
        cost=9.3, cost_source="doc/runs/crossings_quad.md section 6", signoff="quad"),
    Bench("model", "model", ("benches/model_bench.py",), (
        Figure("bw_filter_mhz", "bw_filter, both ends of the window (MHz)", 1.0, 2.0, ".3f"),
        Figure("pm_filter_deg", "pm_filter (deg)", 55, digits=".2f"),
        Figure("bw_fallback_mhz", "bw_fallback, both ends of the window (MHz)", 1.0, 2.0, ".3f"),
        Figure("pm_fallback_deg", "pm_fallback (deg)", 55, digits=".2f"),
        Figure("lock_filter_us", "lock_filter (us)", high=20, digits=".2f"),
        Figure("lock_fallback_us", "lock_fallback (us)", high=20, digits=".2f"),
    ), "block figures at the point, the loop model at both landing ends, lock time with the RTL",
        points=("ss_cold",), kind="model from schematic block figures",
        why="ss_cold, where the model sweep found the lowest bandwidth of the crossings, 0.5 % above its 1.0 MHz "
            "(doc/runs/model_sweep.md)",
        cost=7.2, cost_source="doc/runs/model_sweep.md", signoff="model"),
    Bench("noise", "model", ("benches/noise.py",), (
        Figure("rj_filter_ps", "rj_filter (ps rms)", high=1.5, digits=".4f"),
        Figure("rj_fallback_ps", "rj_fallback (ps rms)", high=2.0, digits=".4f"),
        Figure("pn_gain_db", "pn_gain, stretch (dB)", 3, digits=".2f", pending="stretch-pn_gain", stretch=True),
    ), "ISF kicks and .noise of the VCO in both modes and of the other blocks, taken to the quadrature outputs",
        points=("ss_cold",), kind="estimate from ISF and .noise",
        why="ss_cold, for the lowest loop bandwidth of the crossings, so that the most VCO noise lies in band; "
            "rj is worst at ss of the three corners",
        cost=20.0, cost_source="doc/runs/ci_2026-12-24_0335.md", signoff="noise"),
    Bench("spur", "cp", ("benches/spur.py",), (
        Figure("ref_spur_dbc", "ref_spur (dBc)", high=-40, digits=".2f"),
    ), "Kvco on the VCO alone, pump offset, pfd, cp and lf in lock with the VCO",
        points=("ss_cold", "ff_hot_low"),
        why="ss_cold, where the pump's lock-like net current and its offset at VMID were largest, and ff_hot_low, "
            "where the VCO's gain spreads most (doc/runs/crossings_pump.md, crossings_vco.md)",
        cost=4.4, cost_source="doc/runs/ci_2026-12-24_0335.md", signoff="spur"),
)


# ---------------------------------------------------------------- points
def parse_point(text):
    """(corner name, temperature or None, vdd or None) of a point: a corner or crossing by name, or an `at` point
    named as spicerun names it (ss_-40C_1.26V)."""
    names = sorted({**sr.CORNERS, **sr.CROSSINGS}, key=len, reverse=True)
    m = re.fullmatch(rf"({'|'.join(names)})(?:_(-?\d+(?:\.\d+)?)C_(\d+(?:\.\d+)?)V)?", text)
    if not m:
        raise ValueError(f"unknown point {text!r}: a corner or crossing ({', '.join(sorted(names))}) "
                         f"or an `at` point such as ss_-40C_1.26V")
    if m.group(2) is None:
        return m.group(1), None, None
    return m.group(1), float(m.group(2)), float(m.group(3))


def point_settings(text):
    """Process, passives, vdd and temperature of a point."""
    name, temp, vdd = parse_point(text)
    base = {**sr.CORNERS, **sr.CROSSINGS}[name]
    return dict(base, temp=base["temp"] if temp is None else temp, vdd=base["vdd"] if vdd is None else vdd)


def child_env(point, workers, folder):
    """The bench's environment: the point as the stand-alone CORNER (with SIGNOFF_TEMP and SIGNOFF_VDD at an
    `at` point), its worker count and its own run folder. Nothing of an enclosing sign-off run is passed on."""
    name, temp, vdd = parse_point(point)
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_") and k != "CORNER"}
    env["CORNER"] = name
    if temp is not None:
        env["SIGNOFF_TEMP"] = f"{temp:g}"
        env["SIGNOFF_VDD"] = f"{vdd:g}"
    env["BENCH_WORKERS"] = str(workers)
    env["SIGNOFF_DIR"] = str(folder)
    return env


# ---------------------------------------------------------------- figures
FIGURE_LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S*)")


def read_figures(text, figures):
    """{name: [every value printed, in order]} of the figures in a bench's stdout, read line by line with
    spicerun.printed_values. A required figure that is never printed, or a figure printed with a value that is
    not a whole finite number, raises FigureError."""
    found = {f.name: [] for f in figures}
    for line in text.splitlines():
        m = FIGURE_LINE.match(line)
        if not m or m.group(1).lower() not in found:
            continue
        name, token = m.group(1).lower(), m.group(2)
        value = sr.printed_values(line).get(name)
        try:
            number = float(token)
        except ValueError:
            number = None
        if value is None or number is None or not math.isfinite(number) or number != value:
            raise FigureError(f"{name} printed as {token!r}: {line.strip()!r}")
        found[name].append(value)
    missing = [f.name for f in figures if f.required and not found[f.name]]
    if missing:
        raise FigureError(f"no value printed for {', '.join(missing)}")
    return found


def bound(limit, values):
    """A goal's bound: a number, or the last value of the named figure of the same run (None if it has none)."""
    if isinstance(limit, str):
        got = values.get(limit)
        return got[-1] if got else None
    return limit


def misses(figure, values):
    """The values of `figure` that lie outside its goal (values: read_figures of the same run). A required
    bound that the run did not print counts every value as a miss."""
    if figure.low is None and figure.high is None:
        return []
    low, high = bound(figure.low, values), bound(figure.high, values)
    if (figure.low is not None and low is None) or (figure.high is not None and high is None):
        return list(values.get(figure.name, []))
    return [v for v in values.get(figure.name, []) if (low is not None and v < low) or (high is not None and v > high)]


def goal_text(figure):
    def text(limit):
        return limit if isinstance(limit, str) else f"{limit:g}"
    low, high = figure.low, figure.high
    if low is None and high is None:
        return ""
    if low is not None and high is not None:
        return f"= {text(low)}" if low == high else f"{text(low)} to {text(high)}"
    return f">= {text(low)}" if low is not None else f"<= {text(high)}"


# ---------------------------------------------------------------- runs
@dataclass
class Run:
    bench: Bench
    point: str
    status: int = None
    cpu_s: float = 0.0
    wall_s: float = 0.0
    values: dict = field(default_factory=dict)
    problem: str = ""         # set when the run gave no figures: it could not run
    messages: list = field(default_factory=list)

    @property
    def log(self):
        return BUILD / f"{self.bench.key}_{self.point}.log"

    def missed(self):
        """(figure, values outside the goal, or None where a figure with a goal was not printed)."""
        out = []
        for f in self.bench.figures:
            if self.problem:
                continue
            if f.name not in self.values or not self.values[f.name]:
                if f.low is not None or f.high is not None:
                    out.append((f, None))
                continue
            bad = misses(f, self.values)
            if bad:
                out.append((f, bad))
        return out


FAIL_LINE = re.compile(r"FAIL|failed|NOT MET|NOT STARTED", re.I)


def run_bench(bench, point, workers, python=sys.executable):
    """Run one bench at one point in its own folder, log its output under build/crossings and book the core
    seconds of the bench and every process it waited for. A run that prints no figures is marked, never raised."""
    run = Run(bench, point)
    folder = BUILD / bench.key / point
    try:
        shutil.rmtree(folder, ignore_errors=True)
        folder.mkdir(parents=True)
        command = [python] + [a.format(point=point) for a in bench.command]
        out_path, err_path = folder / "bench.stdout", folder / "bench.stderr"
        started = time.time()
        with open(out_path, "w") as out, open(err_path, "w") as err:
            proc = subprocess.Popen(command, cwd=ROOT, env=child_env(point, workers, folder), stdout=out, stderr=err)
            _, status, usage = os.wait4(proc.pid, 0)
        run.wall_s = time.time() - started
        run.status = os.waitstatus_to_exitcode(status)
        run.cpu_s = usage.ru_utime + usage.ru_stime
        stdout, stderr = out_path.read_text(errors="replace"), err_path.read_text(errors="replace")
        run.log.write_text(f"$ {' '.join(command)}   (CORNER point {point}, BENCH_WORKERS={workers})\n"
                           + sr.joined_log(stdout, stderr))
        run.messages = [ln.strip() for ln in (stdout + "\n" + stderr).splitlines() if FAIL_LINE.search(ln)][-6:]
        run.values = read_figures(stdout, bench.figures)
    except FigureError as e:
        run.problem = str(e)
    except (OSError, ValueError) as e:
        run.problem = f"the bench could not be started: {e}"
    return run


def exit_status(runs):
    """1 when a run gave no figures (it could not run), else 0: a figure outside its goal is recorded, not raised."""
    return 1 if any(r.problem for r in runs) else 0


def plan(benches, points=None):
    """(bench, point) jobs, the costliest first so that the longest runs start first."""
    jobs = [(b, p) for b in benches for p in (points or b.points)]
    return sorted(jobs, key=lambda job: -job[0].cost_at(job[1]))


def estimate(jobs):
    """Recorded core-minutes of the jobs."""
    return sum(b.cost_at(p) for b, p in jobs)


def pool_size(workers, cores=None):
    """Benches side by side, so that about one ngspice run a core goes at once."""
    cores = cores or len(os.sched_getaffinity(0))
    return max(1, cores // max(1, workers))


def schedule(jobs, parallel, workers=1, load=FULL_LOAD):
    """Start and end minute of each job, run in the order given on `parallel` slots as the pool runs them, each
    taking its recorded cost times `load` over its `workers` ngspice runs. Returns (starts, ends)."""
    free = [0.0] * parallel
    starts, ends = [], []
    for bench, point in jobs:
        k = free.index(min(free))
        starts.append(free[k])
        free[k] += bench.cost_at(point) * load / workers
        ends.append(free[k])
    return starts, ends


OPTION = re.compile(r"^--[a-z][a-z0-9-]*$")


def command_problems(bench, point):
    """What is wrong with a bench's command line at a point: it must run a bench script of the project with that
    script's own options, take the point from its environment alone and set no constant of the bench."""
    problems = []
    script = ROOT / bench.command[0]
    if script.parent != ROOT / "benches" or script.suffix != ".py" or not script.exists():
        problems.append(f"{bench.command[0]} is not a bench script")
    source = script.read_text() if script.exists() else ""
    for arg in bench.command[1:]:
        if arg.startswith("-") and not OPTION.match(arg):
            problems.append(f"{arg!r} is no option of a bench")
        elif OPTION.match(arg) and f'"{arg}"' not in source:
            problems.append(f"{bench.command[0]} has no option {arg}")
        elif "=" in arg or "import" in arg or ";" in arg:
            problems.append(f"{arg!r} sets something in the bench")
    name, temp, vdd = parse_point(point)
    env = child_env(point, 1, BUILD / bench.key / point)
    if env["CORNER"] != name or (temp is None) == ("SIGNOFF_TEMP" in env) \
            or (temp is not None and (float(env["SIGNOFF_TEMP"]), float(env["SIGNOFF_VDD"])) != (temp, vdd)):
        problems.append(f"the environment does not hold {point}")
    return problems


def dry_run(jobs, workers, parallel, say=print):
    """Print the plan (order, bench, point, estimated start and wall, environment and command) and check every
    command line. Returns the number of problems found."""
    starts, ends = schedule(jobs, parallel, workers)
    say(f"{len(jobs)} runs, {parallel} side by side with BENCH_WORKERS={workers}; minutes estimated from the "
        f"recorded costs with the machine full")
    say(f"{'#':>3}  {'bench':14s} {'point':14s} {'start':>6s} {'wall':>6s}  command")
    count = 0
    for k, ((bench, point), start, end) in enumerate(zip(jobs, starts, ends), start=1):
        env = child_env(point, workers, BUILD / bench.key / point)
        moved = [f"{v}={env[v]}" for v in ("SIGNOFF_TEMP", "SIGNOFF_VDD") if v in env]
        command = " ".join(a.format(point=point) for a in bench.command)
        say(f"{k:3d}  {bench.key:14s} {point:14s} {start:6.1f} {end - start:6.1f}  "
            + " ".join([f"CORNER={env['CORNER']}", *moved, f"BENCH_WORKERS={workers}", "python3", command]))
        for problem in command_problems(bench, point):
            say(f"     PROBLEM: {problem}")
            count += 1
    say(f"about {estimate(jobs) * FULL_LOAD:.0f} core-minutes and {max(ends, default=0):.0f} minutes of wall time; "
        f"{count} problem(s) in the command lines")
    return count


def run_all(jobs, workers, parallel, say=print):
    lock = threading.Lock()

    def one(job):
        bench, point = job
        with lock:
            say(f"start {bench.key} at {point}")
        run = run_bench(bench, point, workers)
        with lock:
            state = f"gave no figures ({run.problem})" if run.problem else f"{len(run.missed())} figure(s) missed"
            say(f"done  {bench.key} at {point}: exit {run.status}, {run.cpu_s / 60:.1f} core-minutes, "
                f"{run.wall_s:.0f} s, {state}")
        return run

    with ThreadPoolExecutor(max_workers=parallel) as pool:
        return list(pool.map(one, jobs))


# ---------------------------------------------------------------- record
def pending_keys(path=PENDING):
    if not Path(path).exists():
        return set()
    return {ln.split()[0] for ln in Path(path).read_text().splitlines() if ln.strip() and not ln.startswith("#")}


def no_corner_benches(path=CONFIG):
    """{bench name: its no_corners reason} of the sign-off configuration."""
    config = tomllib.loads(Path(path).read_text())
    return {b["name"]: b["no_corners"] for b in config.get("bench", []) if "no_corners" in b}


def commit_text():
    def git(*args):
        return subprocess.run(["git", *args], cwd=ROOT, capture_output=True, text=True).stdout.strip()
    head = git("rev-parse", "--short", "HEAD") or "unknown"
    changed = [ln[3:] for ln in git("status", "--porcelain", "--untracked-files=no").splitlines()]
    return head + (f", with uncommitted changes to {', '.join(changed)}" if changed else "")


def cell(run, figure):
    if run is None:
        return "not run"
    if run.problem:
        return "no figure"
    got = run.values.get(figure.name, [])
    if not got:
        return "**not printed**" if figure.low is not None or figure.high is not None else "not printed"
    bad = set(misses(figure, run.values))
    parts = [f"{v:{figure.digits}}" for v in got]
    text = parts[0] if len(set(parts)) == 1 else " / ".join(parts)
    return f"**{text}**" if bad else text


def words(items):
    items = list(items)
    return items[0] if len(items) == 1 else ", ".join(items[:-1]) + " and " + items[-1]


def table(header, rows):
    def text(value):
        return str(value).replace("|", "\\|")
    lines = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    return lines + ["| " + " | ".join(text(c) for c in row) + " |" for row in rows]


def record(runs, selected, meta, pending=None, no_corners=None):
    """The record's text. runs: every Run of this run; selected: the benches it was asked for; meta: commit,
    started, ended, workers, parallel, cores, estimate_all, estimate_wall."""
    pending = pending_keys() if pending is None else pending
    no_corners = no_corner_benches() if no_corners is None else no_corners
    by_job = {(r.bench.key, r.point): r for r in runs}
    points = []
    for r in runs:
        if r.point not in points:
            points.append(r.point)
    points.sort(key=lambda p: (p not in CROSSINGS, CROSSINGS.index(p) if p in CROSSINGS else 0, p))
    cpu = sum(r.cpu_s for r in runs) / 60
    lines = ["# Corner crossings", "",
             f"This record was written by `benches/crossings.py` (`make crossings`) from commit {meta['commit']}. "
             f"The run started on {meta['started']:%Y-%m-%d} at {meta['started']:%H:%M} UTC and ended at "
             f"{meta['ended']:%H:%M} UTC. It took {cpu:.1f} core-minutes and "
             f"{(meta['ended'] - meta['started']).total_seconds() / 60:.1f} minutes of wall time.", ""]
    rest = [b for b in BENCHES if b.key not in {s.key for s in selected}]
    held = f"This run holds {words([b.key for b in selected])} at {words(points)}."
    if rest:
        held += (f" Of `make crossings`, {words([b.key for b in rest])} {'is' if len(rest) == 1 else 'are'} "
                 f"still to be run (section 5).")
    lines += [held, ""]

    # runs
    lines += ["## 1. Runs", "",
              "Each block's shortest bench runs once at every crossing of the specification's ranges that the three "
              "sign-off corners leave out, outside CI, and each bench of `signoff/baztailpll.toml` runs at one "
              "crossing or more. The points of this run are listed in the following table.", ""]
    rows = []
    for p in points:
        s = point_settings(p)
        rows.append([p, s["process"], s["res"], s["cap"], s["hbt"], f"{s['vdd']:g}", f"{s['temp']:g}"])
    lines += table(["point", "MOS", "resistors", "capacitors", "HBT", "vdd (V)", "temperature (C)"], rows) + [""]
    lines += [f"Every bench ran in its own run folder, `build/crossings/<bench>/<point>`, with "
              f"BENCH_WORKERS={meta['workers']}, and {meta['parallel']} benches ran side by side on "
              f"{meta['cores']} cores. Each run's full log is `build/crossings/<bench>_<point>.log` (not "
              f"committed). Stand-alone runs read `spice/*.sp`, so every block is its schematic, quadgen included. "
              f"The following table lists the benches of this run, what each one runs, and where its bias "
              f"currents come from.", ""]
    bias_text = {"own": "the bias block's own", "bench": "bench sources", "none": "no bias input"}
    rows = [[b.key, f"`python3 {' '.join(b.command)}`", b.about, bias_text[b.bias],
             ", ".join(p for p in points if (b.key, p) in by_job)] for b in selected]
    lines += table(["bench", "command", "what it runs", "bias currents", "points"], rows) + [""]
    chosen = [b for b in selected if b.why]
    if chosen:
        lines += ["The benches of the sign-off configuration that do not run at every crossing ran at these "
                  "points:", ""]
        lines += [f"- {b.key}: {b.why}." for b in chosen] + [""]

    # summary
    lines += ["## 2. Summary", "",
              "The following table gives each bench's exit status at each point, the number of figures outside "
              "their goals, and the bench's cost over all its points. A dash marks a point at which the bench "
              "did not run.", ""]
    rows = []
    for b in selected:
        mine = [by_job[(b.key, p)] for p in points if (b.key, p) in by_job]
        status = ["-" if (b.key, p) not in by_job else
                  (f"{by_job[(b.key, p)].status}, no figure" if by_job[(b.key, p)].problem
                   else str(by_job[(b.key, p)].status)) for p in points]
        count = sum(len(r.missed()) for r in mine)
        rows.append([b.key, *status, count, f"{sum(r.cpu_s for r in mine) / 60:.1f}",
                     f"{sum(r.wall_s for r in mine) / 60:.1f}"])
    lines += table(["bench", *points, "misses", "core-minutes", "wall (min)"], rows) + [""]
    lines += [f"The whole run took {cpu:.1f} core-minutes. The whole `make crossings` is estimated at "
              f"{meta['estimate_all']:.0f} core-minutes and {meta['estimate_wall']:.0f} minutes of wall time on 8 "
              f"cores with BENCH_WORKERS=1, from the benches' recorded costs with the machine full "
              f"(`python3 benches/crossings.py --estimate`).", ""]

    # misses
    lines += ["## 3. Misses", ""]
    failed = [r for r in runs if r.problem]
    if failed:
        lines += ["The following runs gave no figures, so the generator exits non-zero.", ""]
        lines += table(["bench", "point", "exit status", "what was missing", "last messages"],
                       [[r.bench.key, r.point, r.status, r.problem, "; ".join(r.messages[-2:]) or "none"]
                        for r in failed]) + [""]
    rows = []
    for r in runs:
        for figure, bad in r.missed():
            value = "not printed" if bad is None else ", ".join(f"{v:{figure.digits}}" for v in bad)
            known = figure.pending if figure.pending in pending else "no"
            rows.append([r.bench.key, r.point, figure.label + (" (stretch)" if figure.stretch else ""), value,
                         goal_text(figure), known])
    if rows:
        lines += ["Every figure outside its goal is listed below. The last column gives the key of "
                  "`signoff/pending` under which the miss is known, and reads no for a miss that is not listed "
                  "there.", ""]
        lines += table(["bench", "point", "figure", "value", "goal", "on signoff/pending"], rows) + [""]
    else:
        lines += ["No figure of this run lies outside its goal.", ""]

    # figures by bench
    lines += ["## 4. Figures", "",
              "The goals are the architecture's block goals and the specification's rows, as the earlier records "
              "judged them at the crossings. Figures outside their goals are in bold.", ""]
    for k, b in enumerate(selected, start=1):
        lines += [f"### 4.{k} {b.key}", "",
                  f"The {b.key} bench runs {b.about} ({b.kind}). The following table gives its figures.", ""]
        rows = []
        for f in b.figures:
            rows.append([f.label, goal_text(f)] + [cell(by_job.get((b.key, p)), f) if p in b.points or
                                                    (b.key, p) in by_job else "" for p in points])
        mine = {p: by_job.get((b.key, p)) for p in points}
        rows.append(["exit status", ""] + [str(r.status) if r else "" for r in mine.values()])
        rows.append(["core-minutes", ""] + [f"{r.cpu_s / 60:.1f}" if r else "" for r in mine.values()])
        rows.append(["wall (s)", ""] + [f"{r.wall_s:.0f}" if r else "" for r in mine.values()])
        lines += table(["figure", "goal", *points], rows) + [""]
        notes = [f"At {r.point} the bench printed: {'; '.join(r.messages)}." for r in mine.values()
                 if r and r.messages and (r.status or r.problem)]
        plots = [p for p in points if mine[p] and "--plot" in b.command
                 and (ROOT / b.command[b.command.index("--plot") + 1].format(point=p)).exists()]
        lines += notes + ([""] if notes else [])
        for p in plots:
            path = b.command[b.command.index("--plot") + 1].format(point=p)
            lines += [f"![{b.key} at {p}](../../{path})", ""]

    # not run
    lines += ["## 5. Not run", ""]
    if rest:
        lines += ["These benches were not part of this run. Their recorded cost is given for the points that "
                  "`make crossings` would run.", ""]
        lines += table(["bench", "points", "recorded core-minutes"],
                       [[b.key, ", ".join(b.points), f"{estimate([(b, p) for p in b.points]):.1f}"]
                        for b in rest]) + [""]
    lines += ["The sign-off configuration's benches without corners do not run at the crossings:", ""]
    lines += [f"- {name}: {reason}." for name, reason in sorted(no_corners.items())] + [""]
    return "\n".join(lines)


# ---------------------------------------------------------------- main
def select(only):
    if not only:
        return list(BENCHES)
    known = {b.key: b for b in BENCHES}
    unknown = [k for k in only if k not in known]
    if unknown:
        raise SystemExit(f"unknown bench(es) {unknown}: the benches are {', '.join(known)}")
    return [b for b in BENCHES if b.key in only]


def main(argv=None):
    parser = argparse.ArgumentParser(description="each block's shortest bench at the corner crossings")
    parser.add_argument("--only", nargs="*", default=[], help="these benches alone")
    parser.add_argument("--points", nargs="*", default=[], help="these points in place of each bench's own")
    parser.add_argument("--record", default=str(RECORD), help="where to write the record")
    parser.add_argument("--parallel", type=int, help="benches side by side (default: cores / BENCH_WORKERS)")
    parser.add_argument("--estimate", action="store_true", help="print the recorded cost of the run and stop")
    parser.add_argument("--dry-run", action="store_true", help="print and check the plan, run nothing")
    args = parser.parse_args(argv)

    selected = select(args.only)
    for p in args.points:
        try:
            parse_point(p)
        except ValueError as e:
            raise SystemExit(str(e))
    jobs = plan(selected, args.points)
    workers = max(1, int(os.environ.get("BENCH_WORKERS", 1)))
    cores = len(os.sched_getaffinity(0))
    parallel = args.parallel or pool_size(workers, cores)
    whole = plan(BENCHES)
    everything = estimate(whole) * FULL_LOAD, max(schedule(whole, pool_size(1, 8))[1])
    if args.dry_run:
        return 1 if dry_run(jobs, workers, parallel) else 0
    if args.estimate:
        for b in selected:
            pts = args.points or b.points
            cost = estimate([(b, p) for p in pts])
            print(f"{b.key:14s} {len(pts)} runs {cost:6.1f} core-minutes as recorded   ({b.cost_source})")
        print(f"this run: {estimate(jobs):.0f} core-minutes as recorded, about {estimate(jobs) * FULL_LOAD:.0f} "
              f"with the machine full and {max(schedule(jobs, parallel, workers)[1], default=0):.0f} minutes of "
              f"wall time with {parallel} side by side")
        print(f"the whole make crossings: about {everything[0]:.0f} core-minutes and {everything[1]:.0f} minutes "
              f"of wall time on 8 cores with BENCH_WORKERS=1")
        return 0

    BUILD.mkdir(parents=True, exist_ok=True)
    print(f"{len(jobs)} runs, about {estimate(jobs):.0f} core-minutes as recorded; BENCH_WORKERS={workers}, "
          f"{parallel} side by side", flush=True)
    started = datetime.datetime.now(datetime.timezone.utc)
    commit = commit_text()
    runs = run_all(jobs, workers, parallel, say=lambda text: print(text, flush=True))
    ended = datetime.datetime.now(datetime.timezone.utc)
    meta = dict(commit=commit, started=started, ended=ended, workers=workers, parallel=parallel, cores=cores,
                estimate_all=everything[0], estimate_wall=everything[1])
    text = record(runs, selected, meta)
    Path(args.record).parent.mkdir(parents=True, exist_ok=True)
    Path(args.record).write_text(text)
    failed = [r for r in runs if r.problem]
    print(f"record written to {args.record}; {len(failed)} of {len(runs)} runs gave no figures")
    return exit_status(runs)


if __name__ == "__main__":
    sys.exit(main())
