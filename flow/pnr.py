#!/usr/bin/env python3
# ======================================================================================================================
# pnr.py  OpenROAD flow on pll_ctrl, timed at slow and fast
# ======================================================================================================================
import json
import os
import re
import resource
import shutil
import signal
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
PLATFORM = "ihp-sg13g2"
DESIGN = "pll_ctrl"
CORES = 2
FLOW_TIMEOUT_S = 1800
STA_TIMEOUT_S = 300

CORNER_LIBS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class ReportError(RuntimeError):
    """A flow step that failed, or a report that is missing or cannot be read."""


# --------------------------------------------------------------------------------------------------------------------
# Route reports
# --------------------------------------------------------------------------------------------------------------------
ROUTE_COUNT = re.compile(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.\s*$", re.M)
ROUTE_DONE = re.compile(r"^\[INFO DRT-0198\] Complete detail routing\.\s*$", re.M)
ANTENNA_NETS = re.compile(r"^\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", re.M)
DRC_BOX = re.compile(r"^\s*bbox = \(\s*[-\d.]+,\s*[-\d.]+\s*\) - \(\s*[-\d.]+,\s*[-\d.]+\s*\) on Layer \S+\s*$")


def read_drc_report(text):
    """Markers in the detailed router's DRC report, three lines each."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError(f"DRC report has {len(lines)} lines, not whole markers of three")
    for index in range(0, len(lines), 3):
        kind, sources, box = lines[index:index + 3]
        if not (kind.strip().startswith("violation type:") and sources.strip().startswith("srcs:")
                and DRC_BOX.match(box)):
            raise ReportError(f"DRC report marker at line {index + 1} is garbled: {kind.strip()!r}")
    return len(lines) // 3


def read_route(log_text, drc_text):
    """DRC markers and antenna nets left after detailed routing, as (markers, antenna_nets)."""
    done = list(ROUTE_DONE.finditer(log_text))
    if not done:
        raise ReportError("route log has no end of detailed routing")
    end = done[-1].start()

    counts = [int(match.group(1)) for match in ROUTE_COUNT.finditer(log_text, 0, end)]
    if not counts:
        raise ReportError("route log has no violation count before the end of detailed routing")
    markers = read_drc_report(drc_text)
    if markers != counts[-1]:
        raise ReportError(f"route log counts {counts[-1]} violations, its DRC report holds {markers}")

    antenna = [int(match.group(1)) for match in ANTENNA_NETS.finditer(log_text, end)]
    if not antenna:
        raise ReportError("route log has no antenna check after detailed routing")
    return markers, antenna[-1]


# --------------------------------------------------------------------------------------------------------------------
# Timing reports
# --------------------------------------------------------------------------------------------------------------------
SECTIONS = ["load", "constraints", "setup", "hold", "pulse width", "register clock pins", "paths", "end"]
NUMBER = r"(-?\d+(?:\.\d+)?)"
WORST = {"setup": re.compile(rf"^worst slack max {NUMBER}$"), "hold": re.compile(rf"^worst slack min {NUMBER}$")}
PULSE_ROW = re.compile(rf"^(\S+) \((high|low)\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)$")
PULSE_HEADER = {"Required Actual", "Pin Width Width Slack"}
CLOCK_PINS = re.compile(r"^register_clock_pins (\d+)$")


def split_sections(text):
    """{section: [lines]} of a timing report, after checking its corner line and every section."""
    lines = text.splitlines()
    corner = re.match(r"^==== corner (\w+)$", lines[0]) if lines else None
    if not corner:
        raise ReportError("timing report does not begin with its corner")
    sections, name = {}, None
    for line in lines[1:]:
        if line.startswith("==== "):
            name = line[5:].strip()
            if name in sections:
                raise ReportError(f"timing report repeats section {name!r}")
            sections[name] = []
        elif name is None:
            raise ReportError(f"timing report line before any section: {line!r}")
        else:
            sections[name].append(line)
    if list(sections) != SECTIONS:
        raise ReportError(f"timing report sections {list(sections)}, expected {SECTIONS}")
    return corner.group(1), sections


def read_worst(lines, check):
    values = [WORST[check].match(line.strip()) for line in lines if line.strip()]
    if len(values) != 1 or values[0] is None:
        raise ReportError(f"{check} section is not one worst-slack line: {lines!r}")
    return float(values[0].group(1))


def read_pulse_width(lines, clock_pins):
    """Violations among the minimum-pulse-width checks, after checking that every register's clock pin has
    both its high and its low check."""
    pulses, violations = {}, 0
    for line in lines:
        text = line.strip()
        if not text or set(text) == {"-"} or " ".join(text.split()) in PULSE_HEADER:
            continue
        row = PULSE_ROW.match(text)
        if not row:
            raise ReportError(f"pulse-width line not understood: {text!r}")
        pin, level, required, actual, slack, verdict = row.groups()
        if abs(float(actual) - float(required) - float(slack)) > 2e-4:
            raise ReportError(f"pulse-width slack does not add up: {text!r}")
        if (float(slack) < 0) != (verdict == "VIOLATED"):
            raise ReportError(f"pulse-width verdict does not match its slack: {text!r}")
        pulses.setdefault(pin, set()).add(level)
        violations += verdict == "VIOLATED"
    whole = sum(levels == {"high", "low"} for levels in pulses.values())
    if whole < clock_pins:
        raise ReportError(f"pulse-width checks cover {whole} pins high and low, the design has {clock_pins} "
                          f"register clock pins")
    return violations


def read_timing(text):
    """{'corner', 'setup', 'hold', 'pulse_violations'} of one corner's timing report."""
    corner, sections = split_sections(text)
    for name in ("load", "constraints"):
        found = [line for line in sections[name] if line.strip()]
        if found:
            raise ReportError(f"{corner}: {name} printed {found[0]!r}")
    pins = [CLOCK_PINS.match(line.strip()) for line in sections["register clock pins"] if line.strip()]
    if len(pins) != 1 or pins[0] is None or int(pins[0].group(1)) == 0:
        raise ReportError(f"{corner}: register clock pins not read")
    return dict(corner=corner,
                setup=read_worst(sections["setup"], "setup"),
                hold=read_worst(sections["hold"], "hold"),
                pulse_violations=read_pulse_width(sections["pulse width"], int(pins[0].group(1))))


def corner_figures(reports):
    """Figures from {corner: timing report text}, each report's own corner line matching its key."""
    if sorted(reports) != sorted(CORNER_LIBS):
        raise ReportError(f"timing reports for {sorted(reports)}, expected {sorted(CORNER_LIBS)}")
    figures, pulse_violations = {}, 0
    for corner, text in reports.items():
        timing = read_timing(text)
        if timing["corner"] != corner:
            raise ReportError(f"the {corner} report is timed at {timing['corner']}")
        figures[f"setup_slack_{corner}_ns"] = timing["setup"]
        figures[f"hold_slack_{corner}_ns"] = timing["hold"]
        pulse_violations += timing["pulse_violations"]
    figures["pulse_width_violations"] = pulse_violations
    return figures


def read_metrics(text):
    """Standard-cell count and area of the finished block from the flow's final metrics."""
    metrics = json.loads(text)
    try:
        return int(metrics["finish__design__instance__count__stdcell"]), \
            float(metrics["finish__design__instance__area__stdcell"])
    except (KeyError, TypeError, ValueError) as error:
        raise ReportError(f"final metrics lack the cell count or area: {error}") from error


# --------------------------------------------------------------------------------------------------------------------
# Runs
# --------------------------------------------------------------------------------------------------------------------
def run_logged(command, folder, log, env, timeout):
    """Run a command in its own process group with its output in a log, and fail on any exit but 0."""
    with open(log, "w") as out:
        process = subprocess.Popen(command, cwd=folder, env=env, stdout=out, stderr=subprocess.STDOUT,
                                   start_new_session=True)
        try:
            status = process.wait(timeout=timeout)
        except subprocess.TimeoutExpired:
            os.killpg(process.pid, signal.SIGTERM)
            process.wait()
            raise ReportError(f"{command[0]} timed out after {timeout} s; see {log}")
    if status:
        raise ReportError(f"{command[0]} exited {status}; see {log}")


def run_flow(folder, flow_home):
    for stale in ("logs", "objects", "reports", "results"):
        shutil.rmtree(folder / stale, ignore_errors=True)

    # abc hangs when TMPDIR is long and TERM unset, as under a batch runner
    env = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=str(flow_home))
    command = ["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={FLOW / 'config.mk'}",
               f"NUM_CORES={CORES}"]
    run_logged(command, folder, folder / "flow.log", env, FLOW_TIMEOUT_S)


def run_timing(folder, flow_home, results):
    reports = {}
    for corner, lib in CORNER_LIBS.items():
        env = dict(os.environ,
                   TIMING_CORNER=corner,
                   TIMING_LIB=str(flow_home / "platforms" / PLATFORM / "lib" / lib),
                   TIMING_NETLIST=str(results / "6_final.v"),
                   TIMING_SPEF=str(results / "6_final.spef"),
                   TIMING_SDC=str(FLOW / "pll_ctrl.sdc"))
        report = folder / f"timing_{corner}.rpt"
        run_logged(["sta", "-no_init", "-no_splash", "-exit", str(FLOW / "timing.tcl")], folder, report, env,
                   STA_TIMEOUT_S)
        reports[corner] = report.read_text()
    return reports


def read_file(path):
    if not path.exists():
        raise ReportError(f"{path} is missing")
    return path.read_text()


def main():
    start = time.time()
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    folder.mkdir(parents=True, exist_ok=True)
    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))

    try:
        if not (flow_home / "Makefile").exists():
            raise ReportError(f"no OpenROAD-flow-scripts at {flow_home}")
        run_flow(folder, flow_home)

        base = Path(PLATFORM) / DESIGN / "base"
        results, reports, logs = folder / "results" / base, folder / "reports" / base, folder / "logs" / base
        for name in ("6_final.v", "6_final.spef"):
            read_file(results / name)
        markers, antenna = read_route(read_file(logs / "5_2_route.log"), read_file(reports / "5_route_drc.rpt"))
        cells, area = read_metrics(read_file(logs / "6_report.json"))
        figures = corner_figures(run_timing(folder, flow_home, results))
    except (ReportError, OSError, json.JSONDecodeError) as error:
        print(f"flow failed: {error}", file=sys.stderr)
        return 1

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"# DRC markers {markers}, antenna nets {antenna} after detailed routing")
    print(f"route_violations = {markers + antenna}")
    for corner in CORNER_LIBS:
        print(f"setup_slack_{corner}_ns = {figures[f'setup_slack_{corner}_ns']:.4f}")
        print(f"hold_slack_{corner}_ns = {figures[f'hold_slack_{corner}_ns']:.4f}")
    print(f"pulse_width_violations = {figures['pulse_width_violations']}")
    print(f"cells = {cells}")
    print(f"cell_area_um2 = {area:.1f}")
    print(f"flow_wall_s = {time.time() - start:.1f}")
    print(f"flow_core_s = {usage.ru_utime + usage.ru_stime:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
