# ------------------------------------------------------------------------------------------------------------------
# noise_record.py  run record of the noise bench from its log
# ------------------------------------------------------------------------------------------------------------------
"""Write doc/runs/noise_<corner>.md from the printed log of one noise bench run.

    python3 benches/noise_record.py LOG --date "2026-12-24, 01:00 to 01:10 UTC" --commit e0d7480 \
        --command "CORNER=ss BENCH_WORKERS=2 python3 benches/noise.py --plot doc/plots/pn_sources_ss.png"

Every figure comes from the log; the limits come from signoff/baztailpll.limits.toml.
"""
import argparse
import re
import sys
import textwrap
import tomllib
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
MODES = ("filter", "fallback")
SOURCES = ("pfd", "pump", "divider", "r1", "r3", "quadgen", "vco_tank", "vco_tail", "vco_pair", "reference")
VCO_PARTS = ("tail", "pair", "tank")
WIDTH = 116
ROWS = {"rj_filter_ps": "rj_filter", "rj_fallback_ps": "rj_fallback", "pn_gain_db": "pn_gain"}


class RecordError(ValueError):
    """A log the record can't be written from."""


def parse(text):
    """(figures {name: float}, run lines [str]) of a noise bench log; a figure line that does not parse fails."""
    figs, runs = {}, []
    for line in text.splitlines():
        if line.startswith("run: "):
            runs.append(line[5:])
        elif " = " in line:
            name, value = line.split(" = ", 1)
            try:
                figs[name.strip()] = float(value)
            except ValueError:
                raise RecordError(f"figure line does not parse: {line!r}")
    return figs, runs


def need(figs, name):
    if name not in figs:
        raise RecordError(f"the log has no {name}")
    return figs[name]


def find(runs, pattern):
    for line in runs:
        m = re.search(pattern, line)
        if m:
            return m
    raise RecordError(f"the log has no run line matching {pattern!r}")


def limits():
    rows = tomllib.loads((ROOT / "signoff" / "baztailpll.limits.toml").read_text())["spec"]
    out = {}
    for row in rows:
        for key, name in ROWS.items():
            if row["name"] == name:
                out[key] = ("max", row["max"]) if "max" in row else ("min", row["min"])
    missing = set(ROWS) - set(out)
    if missing:
        raise RecordError(f"no limit for {sorted(missing)} in the limits file")
    return out


def record(text, date, commit, command):
    figs, runs = parse(text)
    head = find(runs, r"corner (\S+) \(vdd ([\d.]+) V, (-?[\d.]+) C\)")
    corner, vdd, temp = head.group(1), head.group(2), head.group(3)
    netlists = find(runs, r"^quadgen (\w+) netlist")
    lim = limits()
    text_of = {k: ("≤ %g" if side == "max" else "≥ %g") % value for k, (side, value) in lim.items()}
    met = {k: (need(figs, k) <= value if side == "max" else need(figs, k) >= value) for k, (side, value) in lim.items()}
    out = [f"# Noise bench at {corner}", "",
           f"<!-- written by benches/noise_record.py from the bench's log; edit the generator, not this file -->", "",
           "## 1. Run", "",
           "The noise bench takes every noise source of the loop to the quadrature outputs on the 3.875 GHz channel "
           "(N = 31) and integrates the phase noise from 10 kHz to 62.5 MHz. Every figure below is an estimate from "
           "simulated sensitivities and device noise: ngspice has no periodic noise analysis and its devices are "
           "silent in transient, so the VCO's noise comes from the ISF kicks and `.noise` at bias points of the "
           "cycle (isf/vco_noise.py), and the other blocks' noise from `.noise` at their switching points, read "
           "through the band of the stage each drives and taken through the loop model (model/noise.py).", "",
           f"- Command: `{command}`, exit status 0. `signoff sim signoff/baztailpll.toml noise --corner {corner}` "
           "runs the same script.",
           f"- Date: {date}; commit {commit}; {need(figs, 'noise_wall_s'):.0f} s wall.",
           f"- Corner: {corner}, {vdd} V, {temp} C (the stand-alone header of benches/spicerun.py).",
           f"- Netlists: quadgen {netlists.group(1)}, every other block schematic (a stand-alone run does not read "
           "the extraction).",
           f"- Plot: doc/plots/pn_sources_{corner}.png, phase noise at the outputs by source in filter mode and the "
           "total of each mode.", "",
           "## 2. Figures", "",
           "The rows of the specification that the bench prints are given below.", "",
           "| figure | limit | value | verdict |", "|---|---|---|---|"]
    for key in ("rj_filter_ps", "rj_fallback_ps"):
        out.append(f"| {key} | {text_of[key]} | {figs[key]:.4f} | {'met' if met[key] else 'missed'} |")
    gain = need(figs, "pn_gain_db")
    out += [f"| pn_gain_db (stretch) | {text_of['pn_gain_db']} | {gain:.3f} | {'met' if met['pn_gain_db'] else 'missed'} |",
            "",
            "The VCO's phase noise at 1 MHz by source is listed below in dBc/Hz (note noise-01).", "",
            "| mode | tail | pair | tank | sum |", "|---|---|---|---|---|"]
    for mode in MODES:
        parts = " | ".join(f"{need(figs, f'pn_{mode}_{p}_1mhz_dbc'):.2f}" for p in VCO_PARTS)
        out.append(f"| {mode} | {parts} | {need(figs, f'pn_{mode}_1mhz_dbc'):.2f} |")
    out += ["", "The VCO's cycle at the channel, from the ISF estimate, is listed below.", "",
            "| mode | netlist | f0 GHz | α | differential amplitude V | core-s |", "|---|---|---|---|---|---|"]
    for mode in MODES:
        m = find(runs, rf"^VCO {mode}: (\w+) netlist, f0 ([\d.]+) GHz, alpha ([\d.]+), differential amplitude "
                       r"([\d.]+) V, (\d+) core-s")
        out.append(f"| {mode} | {' | '.join(m.groups())} |")
    out += ["", "## 3. Loop at the channel", "",
            "The loop is evaluated at the VTUNE where the chosen band reaches 3.875 GHz, from the VCO points that "
            "the bench measures itself. The following table gives the loop in each mode.", "",
            "| mode | band | VTUNE V | Kvco MHz/V | Icp uA | VCO load pF | fc MHz | PM deg |",
            "|---|---|---|---|---|---|---|---|"]
    for mode in MODES:
        m = find(runs, rf"^{mode}: band (\d+), VTUNE ([\d.]+) V, Kvco ([\d.]+) MHz/V, Icp ([\d.]+) uA, VCO load "
                       r"([\d.]+) pF, fc ([\d.]+) MHz, PM ([\d.]+) deg")
        out.append(f"| {mode} | {' | '.join(m.groups())} |")
    pfd = find(runs, r"^PFD reset overlap ([\d.]+) ps \(pump duty ([\d.]+)\), UP edge ([\d.]+) ps, REF to UP "
                     r"([\d.]+) ps; worst quadgen output (\w+)")
    out += ["", f"The PFD's reset overlap is {pfd.group(1)} ps, so the pump conducts "
            f"{float(pfd.group(2)) * 100:.1f} % of each reference period in lock. REF to UP takes {pfd.group(4)} ps, "
            "which the loop model adds to the half-period delay.", "",
            "## 4. Sources", "",
            "Each source's rj alone and its share of the total variance are listed below. pfd is the timing noise "
            "of the REF and FB edges through the PFD's flip-flops and the pump's steering gates, divider that of FB "
            "through cmlbuf d and the first 2/3 cell, and quadgen that of the worst output edge "
            f"({pfd.group(5)}) of cmlbuf a and quadgen, outside the loop.", "",
            "| source | filter rj ps | filter share % | fallback rj ps | fallback share % |", "|---|---|---|---|---|"]
    totals = {mode: need(figs, f"rj_{mode}_ps") for mode in MODES}
    for src in sorted(SOURCES, key=lambda s: -need(figs, f"rj_filter_{s}_ps")):
        cells = []
        for mode in MODES:
            value = need(figs, f"rj_{mode}_{src}_ps")
            cells += [f"{value:.4f}", f"{100 * value ** 2 / totals[mode] ** 2:.1f}"]
        out.append(f"| {src} | {' | '.join(cells)} |")
    out.append(f"| total | {totals['filter']:.4f} | 100 | {totals['fallback']:.4f} | 100 |")
    out += ["", "## 5. Stages", "",
            "The rms jitter a single edge receives from each stage is listed below, with the slope of its edge at "
            "the read node and the band through which the stage it drives reads the node's noise (0.35 over the "
            "edge's shortest 10–90 % time, note noise-03). The sum over a path is taken in power.", "",
            "| stage | fs | slope V/ns | band GHz |", "|---|---|---|---|"]
    stages = [(k.split("_", 2)[2][:-3], v) for k, v in figs.items() if k.startswith("edge_") and k.endswith("_fs")]
    if not stages:
        raise RecordError("the log has no stage figures")
    for name, fs in stages:
        m = find(runs, rf"^{re.escape(name)}: slope ([\d.]+) V/ns, reading band ([\d.]+) GHz")
        out.append(f"| {name} | {fs:.2f} | {m.group(1)} | {m.group(2)} |")
    core = need(figs, "noise_core_s")
    out += ["", "## 6. Cost", "",
            f"The run took {core:.0f} core-seconds ({core / 60:.1f} core-minutes) against 25 budgeted a corner: the "
            f"ISF estimate of both modes {need(figs, 'noise_vco_core_s'):.0f} core-seconds, the bench's own runs "
            f"(VCO points, block measurements, edge transients and the `.noise` of the stages and the pump) "
            f"{need(figs, 'noise_own_core_s'):.0f}.", "",
            "## 7. Notes", "",
            "- The stage noise is read with each stage's input held at its switching point by a bench source, so a "
            "stage's DC gain applies to its own flicker noise. The first divider cell's latch (latch_q1) is read in "
            "its held state with the clock balanced, since a regenerating latch has no DC switching point."]
    if not met["pn_gain_db"]:
        out.append(f"- pn_gain_db is {gain:.3f} dB against the stretch row's {text_of['pn_gain_db']} dB (note "
                   "noise-01).")
    lines = []
    for line in out:
        if len(line) <= WIDTH or line.startswith("|"):
            lines.append(line)
        else:
            indent = "  " if line.startswith("- ") else ""
            lines += textwrap.wrap(line, WIDTH, subsequent_indent=indent, break_on_hyphens=False)
    return corner, "\n".join(lines) + "\n"


def main():
    ap = argparse.ArgumentParser(description="write doc/runs/noise_<corner>.md from a noise bench log")
    ap.add_argument("log")
    ap.add_argument("--date", required=True, help="date and UTC times of the run")
    ap.add_argument("--commit", required=True, help="the commit the run was made on")
    ap.add_argument("--command", required=True, help="the command that made the log")
    args = ap.parse_args()
    try:
        corner, text = record(Path(args.log).read_text(), args.date, args.commit, args.command)
    except (RecordError, OSError) as e:
        print(f"noise_record: {e}", file=sys.stderr)
        return 1
    path = ROOT / "doc" / "runs" / f"noise_{corner}.md"
    path.write_text(text)
    print(f"wrote {path.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
