#!/usr/bin/env python3
# ======================================================================================================================
# cosim.py  Build and run pll_ctrl under ngspice d_cosim
# ======================================================================================================================
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))

from sources import ROOT, rtl_files  # noqa: E402

VVP = "pll_ctrl_cosim.vvp"
DECK = "pll_ctrl_cosim.cir"
REF_PERIOD_NS = 8.0

# Known answers with FBC steady at fref: every count reads 256, so the search
# clears all three bits, counts band 000 as the untried neighbour and keeps
# band 100 (the first count at zero distance). The amplitude calibration then
# takes three trials of 50 cycles with AMP_HI held low.
EXPECT_SEARCH_CYCLES = 4 * (32 + 256) + 2 + 3 * (48 + 2)
EXPECT_LOCK_CYCLES = 8 * 32 + 1
EXPECT_LEVELS = dict(vforce_end=0, b2_end=1, b1_end=0, b0_end=0, p3_end=1, p0_end=1, icp0_end=1,
                     cal_fail_end=0)


class CosimError(RuntimeError):
    """The co-simulation could not be built or run, or printed no figure."""


def build(folder, bias_cycles=None):
    """Compile pll_ctrl with its d_cosim wrapper into folder/pll_ctrl_cosim.vvp; bias_cycles sets the
    BIAS wait after reset (the package's BIAS_CYCLES if None)."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    override = [] if bias_cycles is None else [f"-Ppll_ctrl_cosim.BiasCycles={int(bias_cycles)}"]
    command = ["iverilog", "-g2012", "-s", "pll_ctrl_cosim", *override, "-o", str(folder / VVP),
               *map(str, rtl_files()), str(HERE / "pll_ctrl_cosim.sv")]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        raise CosimError(f"iverilog failed:\n{result.stderr}")
    return folder / VVP


def run(folder):
    """Run the demonstration deck in folder; return its measures."""
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    build(folder)
    shutil.copy(HERE / DECK, folder / DECK)
    try:
        result = subprocess.run(["ngspice", "-b", DECK], cwd=folder, capture_output=True, text=True,
                                timeout=300)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise CosimError(f"ngspice did not run: {error}") from None
    (folder / "ngspice.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or re.search(r"^\s*Error", result.stdout + result.stderr, re.M):
        raise CosimError(f"ngspice failed (exit {result.returncode}), see {folder / 'ngspice.log'}")
    measures = dict(re.findall(r"^(\w+)\s+=\s+(\S+)", result.stdout, re.M))
    names = ["search_at", "acquire_at", "locked_at", *EXPECT_LEVELS]
    missing = [name for name in names if name not in measures]
    if missing:
        raise CosimError(f"measures not printed: {missing}")
    return {name: float(measures[name]) for name in names}


def judge(measures, vdd=1.2):
    """List of (check, ok, detail) for the demonstration's measures."""
    missing = [name for name in ("search_at", "acquire_at", "locked_at", *EXPECT_LEVELS) if name not in measures]
    if missing:
        raise CosimError(f"measures missing: {missing}")
    checks = []
    search = (measures["acquire_at"] - measures["search_at"]) * 1e9 / REF_PERIOD_NS
    lock = (measures["locked_at"] - measures["acquire_at"]) * 1e9 / REF_PERIOD_NS
    checks.append(("search takes four counts and three amplitude trials", abs(search - EXPECT_SEARCH_CYCLES) < 0.05, f"{search:.3f} cycles"))
    checks.append(("lock after eight windows", abs(lock - EXPECT_LOCK_CYCLES) < 0.05, f"{lock:.3f} cycles"))
    for name, level in EXPECT_LEVELS.items():
        ok = abs(measures[name] - level * vdd) < 0.1 * vdd
        checks.append((f"{name} = {level}", ok, f"{measures[name]:.3f} V"))
    return checks


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build")) / "cosim"
    try:
        measures = run(folder)
    except (CosimError, FileNotFoundError) as error:
        print(f"cosim: {error}", file=sys.stderr)
        return 1
    failed = 0
    for what, ok, detail in judge(measures):
        print(f"# {'pass' if ok else 'FAIL'}: {what} ({detail})")
        failed += not ok
    print(f"cosim_failures = {failed}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
