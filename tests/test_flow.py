# ======================================================================================================================
# test_flow.py  Report readers of the flow bench
# ======================================================================================================================
import re
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
FIXTURES = TESTS / "fixtures"
FLOW = TESTS.parent / "flow"
sys.path.insert(0, str(FLOW))

import pnr  # noqa: E402
from pnr import ReportError  # noqa: E402


def case(name):
    path = CASES / name
    assert path.exists(), f"{path} is missing"
    return path.read_text()


def fixture(name):
    path = FIXTURES / name
    assert path.exists(), f"{path} is missing"
    return path.read_text()


# --------------------------------------------------------------------------------------------------------------------
# Route
# --------------------------------------------------------------------------------------------------------------------
def test_route_clean():
    assert pnr.read_route(case("flow_route_clean.log"), case("flow_route_clean_drc.rpt")) == (0, 0)


def test_route_takes_the_last_iteration_and_the_antenna_check_after_routing():
    # iterations 1, 7, 3 and antenna nets 5 (global route), 2, 1
    assert pnr.read_route(case("flow_route_dirty.log"), case("flow_route_dirty_drc.rpt")) == (3, 1)


def test_route_last_iteration_in_the_other_order():
    log = case("flow_route_dirty.log")
    log = log.replace("violations = 1.", "violations = 9.").replace("violations = 3.", "violations = 0.")
    assert pnr.read_route(log, "") == (0, 1)


def test_route_log_and_report_must_agree():
    log = case("flow_route_dirty.log").replace("violations = 3.", "violations = 2.")
    with pytest.raises(ReportError, match="counts 2 violations"):
        pnr.read_route(log, case("flow_route_dirty_drc.rpt"))


def test_route_unfinished_fails():
    log = case("flow_route_dirty.log").replace("[INFO DRT-0198] Complete detail routing.\n", "")
    with pytest.raises(ReportError, match="no end of detailed routing"):
        pnr.read_route(log, case("flow_route_dirty_drc.rpt"))


def test_route_without_antenna_check_fails():
    log = case("flow_route_clean.log")
    log = log[:log.index("[INFO ANT-0002]")]
    with pytest.raises(ReportError, match="no antenna check"):
        pnr.read_route(log, "")


def test_route_log_without_counts_fails():
    log = "\n".join(line for line in case("flow_route_clean.log").splitlines() if "DRT-0199" not in line)
    with pytest.raises(ReportError, match="no violation count"):
        pnr.read_route(log, "")


@pytest.mark.parametrize("cut", [1, 2, 4])
def test_drc_report_cut_short_fails(cut):
    lines = case("flow_route_dirty_drc.rpt").splitlines()
    with pytest.raises(ReportError):
        pnr.read_drc_report("\n".join(lines[:-cut]))


def test_drc_report_garbled_box_fails():
    text = case("flow_route_dirty_drc.rpt").replace("on Layer Metal3", "on Metal3")
    with pytest.raises(ReportError, match="garbled"):
        pnr.read_drc_report(text)


def test_drc_report_from_the_router():
    assert pnr.read_drc_report(fixture("flow_route_drc_excerpt.rpt")) == 3


def test_route_log_from_the_flow():
    assert pnr.read_route(fixture("flow_route.log"), "") == (0, 0)


# --------------------------------------------------------------------------------------------------------------------
# Timing
# --------------------------------------------------------------------------------------------------------------------
def test_timing_slow():
    timing = pnr.read_timing(case("flow_timing_slow.rpt"))
    assert timing == dict(corner="slow", setup=1.71, hold=0.2242, pulse_violations=0)


def test_negative_slack_and_pulse_violation():
    timing = pnr.read_timing(case("flow_timing_fast.rpt"))
    assert timing == dict(corner="fast", setup=2.9831, hold=-0.0312, pulse_violations=1)


def test_negative_setup_read_as_negative():
    text = case("flow_timing_slow.rpt").replace("worst slack max 1.7100", "worst slack max -1.2500")
    assert pnr.read_timing(text)["setup"] == -1.25


@pytest.mark.parametrize("order", [("slow", "fast"), ("fast", "slow")])
def test_corners_in_both_orders(order):
    texts = {"slow": case("flow_timing_slow.rpt"), "fast": case("flow_timing_fast.rpt")}
    figures = pnr.corner_figures({corner: texts[corner] for corner in order})
    assert figures == {"setup_slack_slow_ns": 1.71, "hold_slack_slow_ns": 0.2242,
                       "setup_slack_fast_ns": 2.9831, "hold_slack_fast_ns": -0.0312,
                       "pulse_width_violations": 1}


def test_pulse_violations_add_over_corners():
    fast = case("flow_timing_fast.rpt")
    slow = fast.replace("==== corner fast", "==== corner slow")
    assert pnr.corner_figures({"slow": slow, "fast": fast})["pulse_width_violations"] == 2


def test_swapped_corner_reports_fail():
    with pytest.raises(ReportError, match="timed at"):
        pnr.corner_figures({"slow": case("flow_timing_fast.rpt"), "fast": case("flow_timing_slow.rpt")})


def test_missing_corner_fails():
    with pytest.raises(ReportError, match="expected"):
        pnr.corner_figures({"slow": case("flow_timing_slow.rpt")})


def test_reports_from_the_flow():
    figures = pnr.corner_figures({"slow": fixture("flow_timing_slow.rpt"), "fast": fixture("flow_timing_fast.rpt")})
    assert figures == {"setup_slack_slow_ns": 1.71, "hold_slack_slow_ns": 0.2242,
                       "setup_slack_fast_ns": 2.9831, "hold_slack_fast_ns": 0.0658,
                       "pulse_width_violations": 0}


GARBLED = {
    "empty": lambda text: "",
    "no end": lambda text: text.replace("==== end\n", ""),
    "no corner": lambda text: text.replace("==== corner slow\n", ""),
    "cut short": lambda text: text[:text.index("==== hold")],
    "no number": lambda text: text.replace("worst slack max 1.7100", "worst slack max"),
    "two numbers": lambda text: text.replace("worst slack min 0.2242", "worst slack min 0.2242\nworst slack min 0.1"),
    "inf": lambda text: text.replace("worst slack min 0.2242", "worst slack min INF"),
    "load warning": lambda text: text.replace("==== load\n", "==== load\nWarning: pll_ctrl.sdc line 40, port 'b' not found.\n"),
    "unconstrained": lambda text: text.replace("==== constraints\n", "==== constraints\nWarning: There is 1 unconstrained endpoint.\n"),
    "pulse row": lambda text: text.replace("3.8008 (MET)", "3.8008"),
    "pulse sum": lambda text: text.replace("3.8008 (MET)", "2.8008 (MET)"),
    "pulse verdict": lambda text: text.replace("3.8008 (MET)", "3.8008 (VIOLATED)"),
    "pulse low missing": lambda text: re.sub(r"u_regs\.icp\[0\]\S+ \(low\).*\n", "", text),
    "pins missing": lambda text: text.replace("register_clock_pins 3\n", ""),
    "pins zero": lambda text: text.replace("register_clock_pins 3", "register_clock_pins 0"),
}


@pytest.mark.parametrize("name", GARBLED)
def test_garbled_timing_report_fails(name):
    text = GARBLED[name](case("flow_timing_slow.rpt"))
    with pytest.raises(ReportError):
        pnr.read_timing(text)


# --------------------------------------------------------------------------------------------------------------------
# Metrics and set-up
# --------------------------------------------------------------------------------------------------------------------
def test_metrics():
    text = '{"finish__design__instance__count__stdcell": 1131, "finish__design__instance__area__stdcell": 18637.5}'
    assert pnr.read_metrics(text) == (1131, 18637.5)


def test_metrics_without_area_fails():
    with pytest.raises(ReportError):
        pnr.read_metrics('{"finish__design__instance__count__stdcell": 1131}')


def test_missing_flow_fails(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("FLOW_HOME", str(tmp_path / "no_flow"))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "run"))
    assert pnr.main() == 1
    assert "route_violations" not in capsys.readouterr().out


def test_derate_given_once():
    lines = [line.split() for path in sorted(FLOW.glob("*.sdc")) + sorted(FLOW.glob("*.tcl"))
             for line in path.read_text().splitlines() if line.startswith("set_timing_derate")]
    assert sorted(lines) == [["set_timing_derate", "-early", "0.95"], ["set_timing_derate", "-late", "1.05"]]
