#!/usr/bin/env python3
# ======================================================================================================================
# datasheet.py  Results tables of the datasheet from a sign-off run
# ======================================================================================================================
import argparse
import csv
import fnmatch
import json
import math
import re
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DOC = ROOT / "doc" / "datasheet.md"
PENDING = ROOT / "signoff" / "pending"

HEADER = ["row", "where", "value", "unit", "netlist"]
NETLISTS = ("configured", "schematic", "layout")
MODES = ("_filter", "_fallback")
THIN_PCT = 5.0
THIN_DB = 10 * math.log10(1 + THIN_PCT / 100)                                          # 5 % in power, 0.21 dB
DB_UNITS = ("db", "dbc")
SHOWN_UNITS = {"us": "µs"}
WIDTH = 116

# rows that the sign-off run meets and a deck outside it does not: the project's pending key that holds the miss,
# the corner of that deck, and what the sign-off run's deck has in its place; the status gives the first clause
# of the key's reason (up to its first ';'), which starts "not met", while the key stands in the pending list
MISSED_OUTSIDE = {
    "quad_err":        ("quad-err-bias-vbn", "ss", "with a bench unit tail at 100 µA"),
    "lock_tt_filter":  ("full-run-static-offset", "tt", "with the VCO and dividers as a phase accumulator"),
    "lock_err_filter": ("full-run-static-offset", "tt", "with the VCO and dividers as a phase accumulator"),
}
OUTSIDE = "met in this run, not met outside it"

# figure sources by bench (drawn cells are added from the configuration)
SOURCES = {
    "vco":           "schematic",
    "loop_filter":   "schematic",
    "loop_fallback": "schematic",
    "quad":          "schematic",
    "spur":          "schematic",
    "div2":          "schematic",
    "model":         "model",
    "noise":         "model estimate",
    "logic":         "RTL in Icarus",
    "flow":          "routed pll_ctrl",
}


class DatasheetError(Exception):
    pass


# ------------------------------------------------------------------------------------------------------------------
# Limits, configuration and pending list
# ------------------------------------------------------------------------------------------------------------------

@dataclass
class Row:
    name: str
    figure: str
    min: float = None
    max: float = None
    unit: str = ""
    corners: tuple = ()
    stretch: bool = False

    @property
    def bench(self):
        return self.figure.partition(".")[0]


@dataclass
class Figure:
    value: float
    where: str
    netlist: str


@dataclass
class Setup:
    name: str
    corners: tuple
    rows: dict
    drawn: set = field(default_factory=set)
    cells: dict = field(default_factory=dict)


def read_toml(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such file")
    try:
        return tomllib.loads(path.read_text())
    except tomllib.TOMLDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None


def read_setup(config_path):
    config = read_toml(config_path)
    name = config.get("name", Path(config_path).stem)
    if "include" not in config:
        raise DatasheetError(f"{config_path}: no include of the locked limits")
    limits = read_toml(ROOT / config["include"])

    corners = tuple(entry["name"] for entry in limits.get("corner", []))
    if not corners:
        raise DatasheetError(f"{config['include']}: no corners")

    rows = {}
    for entry in limits.get("spec", []):
        if not entry.get("name") or "." not in entry.get("figure", ""):
            raise DatasheetError(f"{config['include']}: a row without a name or a BENCH.NAME figure: {entry}")
        row = Row(entry["name"], entry["figure"], entry.get("min"), entry.get("max"), entry.get("unit", ""),
                  tuple(entry.get("corners", corners)), entry.get("stretch", False))
        if row.min is None and row.max is None and not row.stretch:
            raise DatasheetError(f"row {row.name} has no limit")
        rows[row.name] = row
    if not rows:
        raise DatasheetError(f"{config['include']}: no rows")

    library = config.get("library", {})
    drawn = {entry["name"] for entry in config.get("cell", []) if "layout" in entry}
    if "layout" in library:
        drawn |= set(library.get("cells", []))
    cells = {}
    for bench in config.get("bench", []):
        listed = bench.get("cell", [])
        cells[bench["name"]] = [listed] if isinstance(listed, str) else list(listed)
    return Setup(name, corners, rows, drawn, cells)


def read_pending(path):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no pending list")
    entries = {}
    for line in path.read_text().splitlines():
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        key, _, reason = line.partition(" ")
        if not reason.strip():
            raise DatasheetError(f"{path}: {key} has no reason")
        entries[key] = reason.strip()
    return entries


def pending_reason(pending, name, row, stretch=False):
    # a stretch row gates nothing, so signoff's key would stand over nothing that fails; it takes the project's own
    if stretch and f"stretch-{row}" in pending:
        return pending[f"stretch-{row}"]
    for key, reason in pending.items():
        parts = key.split(":")
        if len(parts) == 3 and parts[1] == "spec" and fnmatch.fnmatchcase(name, parts[0]) \
                and fnmatch.fnmatchcase(row, parts[2]):
            return reason
    return ""


def missed_outside(pending, row):
    """(pending key, first clause of its reason, corner, the run's deck) for a row missed outside the run."""
    if row not in MISSED_OUTSIDE or MISSED_OUTSIDE[row][0] not in pending:
        return None
    key, corner, deck = MISSED_OUTSIDE[row]
    clause = pending[key].split(";", 1)[0].strip()
    if not clause.startswith("not met"):
        raise DatasheetError(f"pending {key}: the reason's first clause, {clause!r}, does not start with 'not met'")
    return key, clause, corner, deck


def first_words(reason, count=10):
    clause = re.split(r"[:;(]", reason, maxsplit=1)[0].strip().rstrip(",")
    words = clause.split()
    return " ".join(words[:count]) + (" ..." if len(words) > count else "")


# ------------------------------------------------------------------------------------------------------------------
# Values file
# ------------------------------------------------------------------------------------------------------------------

def setup_name(values_path):
    """baztailpll from build/signoff/baztailpll/spec/values.csv or build/signoff/baztailpll.sim.logic/spec/..."""
    folder = Path(values_path).resolve().parent
    if folder.name != "spec":
        return None
    return folder.parent.name.partition(".sim.")[0]


def run_kind(values_path):
    if setup_name(values_path) is None:
        return "a values file"
    folder = Path(values_path).resolve().parent.parent.name
    bench = folder.partition(".sim.")[2]
    return f"`signoff sim` of bench {bench}" if bench else "`signoff run`"


def read_values(path, setup):
    path = Path(path)
    if not path.is_file():
        raise DatasheetError(f"{path}: no such values file")
    lines = list(csv.reader(path.read_text().splitlines()))
    if not lines:
        raise DatasheetError(f"{path}: empty")
    if [cell.strip() for cell in lines[0]] != HEADER:
        raise DatasheetError(f"{path}: the header is {lines[0]}, not {HEADER}")
    if len(lines) == 1:
        raise DatasheetError(f"{path}: no figures")

    found = {}
    for number, cells in enumerate(lines[1:], 2):
        place = f"{path}, line {number}"
        if len(cells) != len(HEADER):
            raise DatasheetError(f"{place}: {len(cells)} columns, not {len(HEADER)}")
        name, where, text, unit, netlist = (cell.strip() for cell in cells)
        row = setup.rows.get(name)
        if row is None:
            raise DatasheetError(f"{place}: {name!r} is no row of {setup.name}")
        if not text:
            raise DatasheetError(f"{place}: row {name} has no value")
        try:
            value = float(text)
        except ValueError:
            raise DatasheetError(f"{place}: {text!r} is not a number") from None
        if not math.isfinite(value):
            raise DatasheetError(f"{place}: {text} is not finite")
        corner = re.split(r"[ ,]", where, maxsplit=1)[0]
        if corner not in setup.corners:
            raise DatasheetError(f"{place}: corner {corner!r} is none of {', '.join(setup.corners)}")
        if corner not in row.corners:
            raise DatasheetError(f"{place}: row {name} is not judged at {corner}")
        if unit != row.unit:
            raise DatasheetError(f"{place}: unit {unit!r}, but row {name} is in {row.unit!r}")
        if netlist not in NETLISTS:
            raise DatasheetError(f"{place}: netlist {netlist!r} is none of {', '.join(NETLISTS)}")
        found.setdefault(name, {}).setdefault(corner, []).append(Figure(value, where, netlist))
    return found


def read_report(values_path):
    path = Path(values_path).resolve().parent.parent / "report.json"
    if not path.is_file():
        return {}
    try:
        report = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise DatasheetError(f"{path}: {error}") from None
    if not isinstance(report, dict):
        raise DatasheetError(f"{path}: not a report")
    return {key: report[key] for key in ("verdict", "date", "started", "name") if report.get(key)}


# ------------------------------------------------------------------------------------------------------------------
# Worst figures and margins
# ------------------------------------------------------------------------------------------------------------------

def bounds(row, value):
    """(distance inside the bound in the row's unit, bound) for each bound; the distance is negative outside."""
    return [(sign * (value - bar), bar) for sign, bar in ((1, row.min), (-1, row.max)) if bar is not None]


def in_share(row, bar):
    return bool(row.unit) and row.unit.lower() not in DB_UNITS and bar != 0


def score(row, distance, bar):
    return distance / abs(bar) if in_share(row, bar) else distance


def nearer(row, value):
    """The bound nearest the value, by the measure that its margin is given in (None for a row without limits)."""
    found = bounds(row, value)
    return min(found, key=lambda pair: score(row, *pair)) if found else None


def margin(row, value):
    pair = nearer(row, value)
    return math.inf if pair is None else score(row, *pair)


def worst(row, figures):
    return min(figures, key=lambda figure: margin(row, figure.value))


def worst_by_corner(row, by_corner):
    return {corner: worst(row, by_corner[corner]) for corner in row.corners if corner in by_corner}


def worst_corner(row, worsts):
    if not worsts:
        return None
    return min(worsts, key=lambda corner: margin(row, worsts[corner].value))


def margin_of(row, value):
    """(text, thin): the margin in per cent of the nearer bound, or in the row's unit for dB rows, counts and flags
    (rows without a unit) and limits of 0. thin: met within 5 %, or within 0.21 dB (5 % in power) for dB rows."""
    pair = nearer(row, value)
    if pair is None:
        return "", False
    distance, bar = pair[0] + 0.0, pair[1]
    if row.unit.lower() in DB_UNITS:
        return f"{distance:+.2f} dB", 0 <= distance < THIN_DB
    if not in_share(row, bar):
        return with_unit(f"{distance:+.3g}", row.unit), False
    share = 100 * distance / abs(bar)
    return f"{share:+.{1 if abs(share) < 100 else 0}f} %", 0 <= share < THIN_PCT


def shown_unit(unit):
    return SHOWN_UNITS.get(unit, unit)


def with_unit(text, unit):
    return f"{text} {shown_unit(unit)}" if unit else text


def number(value):
    return f"{value:.4g}"


def limit_text(row, corners):
    if row.min is not None and row.max is not None:
        bound = f"{row.min}" if row.min == row.max else f"{row.min} to {row.max}"
    elif row.min is not None:
        bound = f"≥ {row.min}"
    else:
        bound = f"≤ {row.max}"
    if tuple(row.corners) != tuple(corners):
        bound += " at " + ", ".join(row.corners)
    return bound


def netlist_kind(setup, row, figures):
    source = SOURCES.get(row.bench)
    if source is None:
        raise DatasheetError(f"bench {row.bench} of row {row.name} has no source kind in doc/datasheet.py")
    kinds = []
    for netlist in dict.fromkeys(figure.netlist for figure in figures):
        cells = setup.cells.get(row.bench, [])
        drawn = [cell for cell in cells if cell in setup.drawn]
        if netlist == "schematic" or not drawn:
            kinds.append(source)
        elif source == "schematic" and set(drawn) == set(cells):
            kinds.append("extracted")
        else:
            kinds.append(f"{source}, {' and '.join(drawn)} extracted")
    return "; ".join(dict.fromkeys(kinds))


# ------------------------------------------------------------------------------------------------------------------
# Table lines
# ------------------------------------------------------------------------------------------------------------------

@dataclass
class Result:
    row: Row
    cells: dict
    missed_at: set
    margin: str
    netlist: str
    status: str
    thin: bool
    counted: str
    outside: str = ""


@dataclass
class Line:
    """One line of the results table: a row, or a filter and fallback pair side by side."""

    label: str
    results: list

    def joined(self, texts):
        return texts[0] if len(set(texts)) == 1 else " / ".join(texts)

    @property
    def unit(self):
        return shown_unit(self.results[0].row.unit)

    def limit(self, corners):
        return self.joined([limit_text(result.row, corners) for result in self.results])

    def cell(self, corner):
        texts = [result.cells.get(corner, "") for result in self.results]
        if not any(corner in result.row.corners for result in self.results):
            return ""
        if all(text == "not in this run" for text in texts):
            return "not in this run"
        return " / ".join(f"**{text}**" if corner in result.missed_at else text
                          for text, result in zip(texts, self.results))

    @property
    def margin(self):
        texts = [result.margin for result in self.results]
        return " / ".join(texts) if any(texts) else ""

    @property
    def netlist(self):
        return self.joined([result.netlist for result in self.results])

    @property
    def status(self):
        return self.joined([result.status for result in self.results])

    @property
    def thin(self):
        return any(result.thin for result in self.results)

    @property
    def missed(self):
        return any(result.missed_at or result.outside for result in self.results)

    @property
    def outside(self):
        """The misses outside the run, each named by its row where the line holds two."""
        texts = [(f"{result.row.name} " if len(self.results) > 1 else "") + result.outside
                 for result in self.results if result.outside]
        return "; ".join(texts)


def judge(setup, row, values, pending):
    by_corner = values.get(row.name, {})
    worsts = worst_by_corner(row, by_corner)
    figures = [figure for corner in by_corner for figure in by_corner[corner]]
    reason = pending_reason(pending, setup.name, row.name, row.stretch)

    cells = {corner: number(worsts[corner].value) if corner in worsts else "not in this run"
             for corner in row.corners}
    missed_at = {corner for corner in worsts if margin(row, worsts[corner].value) < 0}
    corner = worst_corner(row, worsts)
    text, thin = ("", False) if corner is None else margin_of(row, worsts[corner].value)
    if text:
        text += f" ({corner})"

    if not worsts:
        status = "not in this run"
    elif missed_at:
        status = "not met"
    elif len(worsts) < len(row.corners):
        status = "met where run"
    else:
        status = "met"
    counted = "met" if status.startswith("met") else status
    if thin:
        status += ", within 5 %"
    if reason:
        status += f" (pending: {first_words(reason)})"
    elif missed_at:
        status += ", not on the pending list"
    if row.stretch:
        status += ", stretch row, gates nothing"
    netlist = netlist_kind(setup, row, figures) if figures else ""
    outside = missed_outside(pending, row.name)
    if outside is None or counted != "met" or outside[2] not in worsts:
        return Result(row, cells, missed_at, text, netlist, status, thin, counted)
    key, clause, at, deck = outside
    told = f"{clause} (pending {key})"
    status = f"{told}; {with_unit(number(worsts[at].value), row.unit)} at {at} {deck} in this run"
    status += ", within 5 %" if thin else ""
    return Result(row, cells, missed_at, text, netlist, status, thin, OUTSIDE, told)


def lines_of(setup, values, pending):
    taken, lines = set(), []
    for name in setup.rows:
        if name in taken:
            continue
        group = [name]
        partner = name[:-len(MODES[0])] + MODES[1]
        if name.endswith(MODES[0]) and partner in setup.rows:
            group.append(partner)
        taken |= set(group)
        label = " / ".join([group[0]] + ["_" + one.rpartition("_")[2] for one in group[1:]])
        lines.append(Line(label, [judge(setup, setup.rows[one], values, pending) for one in group]))
    return lines


def datasheet_table(setup, lines):
    head = ["row", "unit", "limit", *setup.corners, "margin at the worst corner", "netlist", "status"]
    out = ["| " + " | ".join(head) + " |", "|" + "---|" * len(head)]
    for line in lines:
        label = f"**{line.label}**" if line.missed else line.label
        cells = [line.cell(corner) for corner in setup.corners]
        out.append("| " + " | ".join([label, line.unit, line.limit(setup.corners), *cells, line.margin,
                                      line.netlist, line.status]) + " |")
    return out


def readme_table(setup, lines):
    out = ["| row | limit | " + " | ".join(setup.corners) + " | margin at the worst corner |",
           "|---|---|" + "---|" * (len(setup.corners) + 1)]
    for line in lines:
        label = line.label + (f" ({line.unit})" if line.unit else "")
        cells = []
        for corner in setup.corners:
            text = line.cell(corner)
            if "**" in text and "(pending:" in line.status:
                text += " (pending)"
            cells.append(text)
        margin = line.margin + (" (within 5 %)" if line.thin else "")
        if line.outside:
            label, margin = f"**{label}**", f"{margin}; {line.outside}"
        out.append("| " + " | ".join([label, line.limit(setup.corners), *cells, margin]) + " |")
    return out


# ------------------------------------------------------------------------------------------------------------------
# Generated part of the datasheet
# ------------------------------------------------------------------------------------------------------------------

def begin_marker(name):
    return re.compile(rf"^<!-- begin generated part {re.escape(name)}\b.*-->$")


def end_marker(name):
    return f"<!-- end generated part {name} -->"


def generated_part(setup, values_path, run, report, lines):
    shown = Path(values_path).resolve()
    shown = shown.relative_to(ROOT) if shown.is_relative_to(ROOT) else shown
    counts = {}
    for line in lines:
        for result in line.results:
            counts[result.counted] = counts.get(result.counted, 0) + 1
    thin = sum(line.thin for line in lines)
    verdict = f", which ended SIGNOFF {report['verdict']}" if report.get("verdict") else ""
    total = sum(counts.values())
    if total == 1:
        tally = f"Its one row is {next(iter(counts))}."
    else:
        parts = [f"{counts.get('met', 0)} are met", f"{counts.get('not met', 0)} not met"]
        if counts.get(OUTSIDE):
            parts.append(f"{counts[OUTSIDE]} met in this run and not met in a deck outside it, as their status says")
        parts.append(f"{counts.get('not in this run', 0)} not in this run")
        tally = f"Of its {total} rows, {', '.join(parts[:-1])} and {parts[-1]}."
    marked = ("No line is within 5 % of its limit." if not thin else
              "One line is marked within 5 % of its limit." if thin == 1 else
              f"{thin} lines are marked within 5 % of their limit.")
    sentence = (f"The table below gives the worst figure of every row of {setup.name} at each corner, from "
                f"{run_kind(values_path)} ({run}{verdict}, values file `{shown}`). {tally} {marked}")

    out = [f"<!-- begin generated part {setup.name}: written by `make datasheet` (doc/datasheet.py) from "
           f"{shown}, run {run}; edit the generator, not this part -->",
           "",
           *textwrap.wrap(sentence, WIDTH, break_on_hyphens=False),
           "",
           *datasheet_table(setup, lines),
           "",
           end_marker(setup.name)]
    return out


def replace_part(text, name, part):
    lines = text.split("\n")
    begins = [index for index, line in enumerate(lines) if begin_marker(name).match(line)]
    ends = [index for index, line in enumerate(lines) if line == end_marker(name)]
    if len(begins) != 1 or len(ends) != 1:
        raise DatasheetError(f"the datasheet needs exactly one begin and one end marker of part {name}, "
                             f"not {len(begins)} and {len(ends)}")
    if ends[0] < begins[0]:
        raise DatasheetError(f"the end marker of part {name} comes before its begin marker")
    return "\n".join(lines[:begins[0]] + part + lines[ends[0] + 1:])


def run_label(given, report):
    if given and given.strip():
        return given.strip()
    date = report.get("date") or report.get("started")
    if date:
        return str(date)
    raise DatasheetError('name the run (date, time and commit), e.g. RUN="CI 2026-12-23 10:00 UTC, commit abc1234", '
                         "because no report.json beside the values file gives a date")


# ------------------------------------------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------------------------------------------

def build(values_path, config_path, pending_path):
    if config_path is None:
        name = setup_name(values_path)
        if name is None:
            raise DatasheetError(f"{values_path} is not in a signoff spec folder: give its --config")
        config_path = ROOT / "signoff" / f"{name}.toml"
    setup = read_setup(config_path)
    values = read_values(values_path, setup)
    pending = read_pending(pending_path)
    return setup, lines_of(setup, values, pending)


def main(argv=None):
    parser = argparse.ArgumentParser(description="results tables of doc/datasheet.md from signoff values files")
    parser.add_argument("values", nargs="+", help="spec/values.csv of a signoff run or sim")
    parser.add_argument("--run", default="", help="the run that made the values: date, time and commit")
    parser.add_argument("--config", help="the configuration, where the values file is not in build/signoff/NAME")
    parser.add_argument("--pending", default=str(PENDING))
    parser.add_argument("--doc", default=str(DOC))
    parser.add_argument("--readme", action="store_true", help="print the tables in the README's form instead")
    args = parser.parse_args(argv)
    if args.config and len(args.values) > 1:
        parser.error("--config serves one values file")

    doc = Path(args.doc)
    try:
        if not args.readme and not doc.is_file():
            raise DatasheetError(f"{doc}: no datasheet")
        text = "" if args.readme else doc.read_text()
        for values_path in args.values:
            setup, lines = build(values_path, args.config, args.pending)
            if args.readme:
                print("\n".join(readme_table(setup, lines)))
                continue
            report = read_report(values_path)
            if report.get("name") and report["name"] != setup.name:
                raise DatasheetError(f"report.json beside {values_path} is of {report['name']}, not {setup.name}")
            part = generated_part(setup, values_path, run_label(args.run, report), report, lines)
            text = replace_part(text, setup.name, part)
        if not args.readme:
            doc.write_text(text)
    except DatasheetError as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
