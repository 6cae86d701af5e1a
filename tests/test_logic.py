# ======================================================================================================================
# test_logic.py  Logic bench figures, d_cosim checks and RTL build
# ======================================================================================================================
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))
sys.path.insert(0, str(ROOT / "tb" / "cosim"))

import cosim  # noqa: E402
import run as logic_bench  # noqa: E402
from sources import rtl_files  # noqa: E402


def outcome(**changes):
    """Every test of the bench passed, with its figures, unless changed."""
    result = {}
    for name in logic_bench.TESTS:
        figures = {"calfail_flagged": 1} if name in logic_bench.CALFAIL_TESTS else {}
        result[name] = dict(ok=True, checks=[dict(check="a", ok=True)], figures=figures, x_samples=0, sim_ns=1.0)
    for name, entry in changes.items():
        result[name].update(entry)
    return result


# ------------------------------------------------------------------------------
# Bench figures
# ------------------------------------------------------------------------------
def test_clean_outcome_gives_clean_figures():
    assert logic_bench.figures(outcome(), []) == (0, 1, 0)


def test_failed_checks_are_counted_one_each():
    bad = [dict(check="a", ok=False), dict(check="b", ok=False), dict(check="c", ok=True)]
    result = outcome(fb_stopped=dict(ok=False, checks=bad))
    assert logic_bench.figures(result, [("cosim", False, "")])[0] == 3


def test_a_test_ending_in_an_error_counts_once():
    result = outcome(registers=dict(ok=False, checks=[dict(check="a", ok=True)]))
    assert logic_bench.figures(result, [])[0] == 1


@pytest.mark.parametrize("first, second", [(1, 0), (0, 1), (0, 0)])
def test_calfail_flag_needs_every_case(first, second):
    names = logic_bench.CALFAIL_TESTS
    result = outcome(**{names[0]: dict(figures={"calfail_flagged": first}),
                        names[1]: dict(figures={"calfail_flagged": second})})
    assert logic_bench.figures(result, [])[1] == 0


@pytest.mark.parametrize("counts, total", [((2, 0), 2), ((0, 3), 3), ((1, 4), 5)])
def test_unknown_outputs_add_up(counts, total):
    result = outcome(registers=dict(x_samples=counts[0]), drift_in_lock=dict(x_samples=counts[1]))
    assert logic_bench.figures(result, [])[2] == total


@pytest.mark.parametrize("change", [
    {"calfail_far_below": dict(figures=None)},
    {"calfail_beyond_top_band": dict(figures={})},
    {"reset_fb_absent": dict(figures=None)},
    {"search_mid_step": dict(x_samples=None)},
])
def test_a_missing_figure_fails(change):
    with pytest.raises(logic_bench.FigureError):
        logic_bench.figures(outcome(**change), [])


# ------------------------------------------------------------------------------
# d_cosim demonstration
# ------------------------------------------------------------------------------
GOOD = dict(search_at=1.100115e-6, acquire_at=11.532115e-6, locked_at=13.588115e-6, vforce_end=0.0, b2_end=1.2,
            b1_end=0.0, b0_end=0.0, p3_end=1.2, p0_end=1.2, icp0_end=1.2, cal_fail_end=0.0)


def test_cosim_known_answer_passes():
    assert all(ok for _, ok, _ in cosim.judge(GOOD))


@pytest.mark.parametrize("name, value", [
    ("acquire_at", 11.540115e-6),
    ("locked_at", 13.580115e-6),
    ("search_at", 1.108115e-6),
    ("b2_end", 0.0),
    ("b0_end", 1.2),
    ("vforce_end", 1.2),
    ("cal_fail_end", 1.2),
])
def test_cosim_one_cycle_or_one_level_off_fails(name, value):
    measures = dict(GOOD, **{name: value})
    assert not all(ok for _, ok, _ in cosim.judge(measures))


def test_cosim_missing_measure_fails():
    measures = dict(GOOD)
    del measures["locked_at"]
    with pytest.raises(cosim.CosimError):
        cosim.judge(measures)


# ------------------------------------------------------------------------------
# RTL builds
# ------------------------------------------------------------------------------
def tool(name):
    path = shutil.which(name)
    assert path, f"{name} is not installed"
    return path


def test_rtl_compiles_in_icarus(tmp_path):
    result = subprocess.run([tool("iverilog"), "-g2012", "-Wall", "-o", str(tmp_path / "pll_ctrl.vvp"),
                             *map(str, rtl_files())], capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    warnings = [line for line in result.stderr.splitlines() if "warning" in line.lower()]
    assert not warnings, warnings


def test_rtl_synthesises_without_latches():
    sources = " ".join(map(str, rtl_files()))
    script = f"read_slang {sources} --top pll_ctrl; synth -top pll_ctrl; select -assert-none t:$dlatch t:$_DLATCH_*"
    result = subprocess.run([tool("yosys"), "-q", "-p", script], capture_output=True, text=True)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


def test_cosim_wrapper_compiles(tmp_path):
    assert cosim.build(tmp_path).exists()
