#!/usr/bin/env python3
# ======================================================================================================================
# model_bench.py  Model bench: block figures, loop gain, lock time
# ======================================================================================================================
import argparse
import json
import os
import re
import resource
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT))

import spicerun as sr  # noqa: E402
import measure as ms  # noqa: E402
from model import blocks as bl  # noqa: E402
from model import loop as lp  # noqa: E402

Z_TOLERANCE_PCT = 3.0
LOCK_SCRIPT     = ROOT / "model" / "lock.py"
LOCK_FIGURES    = ("lock_filter_us", "lock_fallback_us")

def say(*a):
    print(*a, flush=True)


def parse_lock(text):
    """lock_filter_us and lock_fallback_us from model/lock.py's output; each must be there once, finite and
    positive."""
    got = {}
    for name in LOCK_FIGURES:
        m = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", text, re.M)
        if len(m) != 1:
            raise lp.ModelError(f"model/lock.py printed {name} {len(m)} times")
        try:
            got[name] = float(m[0])
        except ValueError:
            raise lp.ModelError(f"model/lock.py printed {name} = {m[0]}")
        if not np.isfinite(got[name]) or got[name] <= 0:
            raise lp.ModelError(f"model/lock.py printed {name} = {got[name]}")
    return got


def lock_times(blocks_path, work, plot=None):
    """Lock times from model/lock.py driven by the RTL, and its lock transients if plot names a file."""
    if not LOCK_SCRIPT.exists():
        raise lp.ModelError(f"{LOCK_SCRIPT.relative_to(ROOT)} is missing: the lock time with the RTL can't be run")
    Path(work).mkdir(parents=True, exist_ok=True)
    cmd = [sys.executable, str(LOCK_SCRIPT), str(blocks_path), "--work", str(work)]
    if plot:
        cmd += ["--plot", str(Path(plot).resolve())]
    p = subprocess.run(cmd, cwd=ROOT, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (Path(work) / "lock.log").write_text(p.stdout)
    if p.returncode != 0:
        raise lp.ModelError(f"model/lock.py exited {p.returncode}: {p.stdout.strip()[-400:]}")
    return parse_lock(p.stdout)


def run_corner(args):
    c = sr.corner()
    folder = sr.run_dir("model")
    t0 = time.time()
    say(f"run: model bench, corner {c['point']} (vdd {c['vdd']:g} V, {c['temp']:g} C); block figures from the "
        "schematic, loop figures from the model")
    blocks = bl.measure(folder, "python3 benches/model_bench.py")
    path = folder / "blocks.json"
    path.write_text(json.dumps(blocks, indent=1))
    if args.json:
        Path(args.json).write_text(json.dumps(blocks, indent=1))
    say(f"run: block figures in {path} ({blocks['vco_runs']} VCO runs)")
    for mode in lp.MODES:
        for n in bl.N_VALUES:
            own = blocks["landing"][mode][str(n)]
            say(f"run: {mode}, N = {n}: band {own['band']}, f(VTUNE) " +
                ", ".join(f"{v:.3f} V {f / 1e9:.4f} GHz" for v, f in zip(own["vtune_v"], own["f_hz"])))

    z_err = lp.z_error(blocks)
    say(f"z_model_err_pct = {z_err:.3f}")
    if z_err > Z_TOLERANCE_PCT:
        raise lp.ModelError(f"the filter's elements with the VCO's load miss the .ac impedance by {z_err:.1f} %")

    rows = lp.loop_points(blocks)
    say(lp.table(rows))
    for mode in lp.MODES:
        lo, hi, pm = lp.worst(rows, mode)
        # both ends of the window are judged, so the lowest and the highest fc are printed under the row's name
        say(f"bw_{mode}_mhz = {lo / 1e6:.4f}")
        say(f"bw_{mode}_mhz = {hi / 1e6:.4f}")
        say(f"pm_{mode}_deg = {pm:.3f}")
    if args.bode:
        lp.bode(rows, args.bode, f"model, {c['point']}: open-loop gain, lowest and highest fc of each mode")
    if args.step_plot:
        lp.step_plot(rows, args.step_plot, f"model, {c['point']}: linear loop after a 1 ns phase step")

    blocks_used = resource.getrusage(resource.RUSAGE_CHILDREN)
    blocks_core_s = blocks_used.ru_utime + blocks_used.ru_stime
    t_lock = time.time()
    for name, value in lock_times(path, folder / "lock", args.lock_plot).items():
        say(f"{name} = {value:.3f}")

    # the lock run's Icarus is a grandchild, booked once lock.py has waited for it
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    core_s = used.ru_utime + used.ru_stime
    say(f"run: lock time with the RTL took {core_s - blocks_core_s:.0f} core-s, {time.time() - t_lock:.0f} s wall")
    say(f"model_sim_ns = {blocks['sim_ns']:.0f}")
    say(f"model_core_s = {core_s:.0f}")
    say(f"model_wall_s = {time.time() - t0:.0f}")
    return 0


def crossing_env(name):
    """Environment of a stand-alone run at a crossing: CORNER names it, and benches/spicerun.py writes its header
    and takes the spice/ netlist. Every SIGNOFF_ variable is left out, so the crossing keeps its own vdd and
    temperature."""
    env = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    env["CORNER"] = name
    return env


def sweep(args):
    """Every crossing of benches/spicerun.py in turn, each as its own model bench run; a crossing that fails is
    recorded, not hidden."""
    unknown = sorted(set(args.only or ()) - set(sr.CROSSINGS))
    if unknown:
        raise sr.SimError(f"unknown crossing(s) {unknown}: the crossings are {sorted(sr.CROSSINGS)}")
    failed = []
    for name, spec in sr.CROSSINGS.items():
        if args.only and name not in args.only:
            continue
        say(f"== {name}: {spec}")
        cmd = [sys.executable, str(Path(__file__).resolve())]
        p = subprocess.run(cmd, cwd=ROOT, env=crossing_env(name), stdout=subprocess.PIPE,
                           stderr=subprocess.STDOUT, text=True)
        say(p.stdout.rstrip())
        say(f"exit status {p.returncode}")
        if p.returncode != 0:
            failed.append(name)
    if failed:
        say(f"crossings that failed: {' '.join(failed)}")
        return 1
    return 0


def main():
    ap = argparse.ArgumentParser(description="model bench: block figures, loop gain, lock time")
    ap.add_argument("--bode", help="write the Bode plot of the worst cases here")
    ap.add_argument("--lock-plot", help="write the lock transients with band search (lock.py and the RTL) here")
    ap.add_argument("--step-plot", help="write the linear loop's response to a phase step here")
    ap.add_argument("--json", help="also write the block figures here")
    ap.add_argument("--sweep", action="store_true", help="run the crossings the three corners leave out")
    ap.add_argument("--only", nargs="*", help="with --sweep: these crossings alone")
    args = ap.parse_args()
    if args.sweep:
        return sweep(args)
    return run_corner(args)


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (sr.SimError, ms.MeasureError, bl.BlockError, lp.ModelError) as e:
        print(f"model bench failed: {e}", file=sys.stderr)
        sys.exit(1)
