# ======================================================================================================================
# test_datasheet.py  Results tables of doc/datasheet.py on known values
# ======================================================================================================================
import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc"))

import datasheet as ds  # noqa: E402

CONFIG = CASES / "datasheet_config.toml"
VALUES = CASES / "datasheet_values.csv"
PENDING = CASES / "datasheet_pending"
DOC = CASES / "datasheet_doc.md"
CI_VALUES = CASES / "datasheet_ci_2026-12-22.csv"


def lines_by_label(values=VALUES, config=CONFIG, pending=PENDING):
    setup, lines = ds.build(values, config, pending)
    return setup, {line.label: line for line in lines}


def table_row(table, label):
    found = [line for line in table if line.startswith(f"| {label} |") or line.startswith(f"| **{label}** |")]
    assert len(found) == 1, f"{label}: {found}"
    return [cell.strip() for cell in found[0].strip("|").split("|")]


# ------------------------------------------------------------------------------------------------------------------
# Worst per corner and margin
# ------------------------------------------------------------------------------------------------------------------

def test_min_row_worst_in_both_orders():
    _, lines = lines_by_label()
    line = lines["fmax_filter / _fallback"]
    assert line.cell("tt") == "4.2 / 4.25"
    assert line.cell("ss") == "4 / 4.2"
    assert line.margin == "+2.3 % (ss) / +7.4 % (ss)"
    assert line.results[0].thin and not line.results[1].thin


def test_max_row_worst_in_both_orders():
    _, lines = lines_by_label()
    line = lines["lock_filter / _fallback"]
    assert line.cell("tt") == "7.3 / 7"
    assert line.cell("ss") == "9 / 7.5"
    assert line.margin == "+55.0 % (ss) / +2.5 % (ff)"
    assert [result.thin for result in line.results] == [False, True]


def test_window_row_by_share_of_the_nearer_bound():
    _, lines = lines_by_label()
    line = lines["bw_filter / _fallback"]
    assert line.cell("tt") == "1.85 / 1.91"
    assert line.cell("ss") == "1.06 / 1.5"
    assert line.cell("ff") == "1.91 / 1.5"
    # 1.91 MHz is 4.5 % inside 2.0, nearer than 1.06 MHz's 6 % inside 1.0, though 0.09 MHz > 0.06 MHz
    assert line.margin == "+4.5 % (ff) / +4.5 % (tt)"


def test_worst_figure_in_both_orders_direct():
    row = ds.Row("bw", "model.bw_mhz", 1.0, 2.0, "MHz")
    low, high = ds.Figure(1.3, "tt", "configured"), ds.Figure(1.95, "tt", "configured")
    assert ds.worst(row, [low, high]) is high
    assert ds.worst(row, [high, low]) is high
    row = ds.Row("lock", "model.lock_us", max=20, unit="us")
    assert ds.worst(row, [ds.Figure(9.0, "ss", ""), ds.Figure(8.0, "ss", "")]).value == 9.0
    assert ds.worst(row, [ds.Figure(8.0, "ss", ""), ds.Figure(9.0, "ss", "")]).value == 9.0


def test_worst_corner_in_both_orders():
    row = ds.Row("lock", "model.lock_us", max=20, unit="us")
    one, two = ds.Figure(7.0, "tt", ""), ds.Figure(19.0, "ff", "")
    assert ds.worst_corner(row, {"tt": one, "ff": two}) == "ff"
    assert ds.worst_corner(row, {"ff": two, "tt": one}) == "ff"


def test_margin_sign_and_size():
    row = ds.Row("lock", "model.lock_us", max=20, unit="us")
    assert ds.margin_of(row, 10.0) == ("+50.0 %", False)
    assert ds.margin_of(row, 30.0) == ("-50.0 %", False)
    row = ds.Row("fmax", "vco.fmax_ghz", min=3.91, unit="GHz")
    assert ds.margin_of(row, 4.3)[0] == "+10.0 %"
    assert ds.margin_of(row, 3.52)[0] == "-10.0 %"


def test_limit_of_zero_and_counts_in_their_unit():
    _, lines = lines_by_label()
    assert lines["setup_slow"].margin == "+0.05 ns (tt)"
    assert lines["failures"].margin == "+0 (tt)"
    assert lines["calfail"].margin == "+0 (tt)"
    assert not any(lines[name].thin for name in ("setup_slow", "failures", "calfail"))
    row = ds.Row("slack", "flow.slack_ns", min=0, unit="ns")
    assert ds.margin_of(row, -0.2) == ("-0.2 ns", False)


def test_db_row_in_db():
    _, lines = lines_by_label()
    line = lines["ref_spur"]
    assert line.cell("ss") == "-40.1"
    assert line.margin == "+0.10 dB (ss)"
    assert line.thin
    row = ds.Row("spur", "spur.ref_spur_dbc", max=-40, unit="dBc")
    assert ds.margin_of(row, -40.5) == ("+0.50 dB", False)
    assert ds.margin_of(row, -38.0) == ("-2.00 dB", False)


def test_missed_row_with_its_pending_reason():
    _, lines = lines_by_label()
    line = lines["quad_err"]
    assert line.cell("ss") == "**2.63**"
    assert line.cell("tt") == ""
    assert line.margin == "-31.5 % (ss)"
    assert line.status == "not met (pending: 2.63 deg worst of 3 mismatch samples at ss)"
    assert line.netlist == "schematic, quadgen extracted"


def test_missed_row_not_pending_says_so(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("demo:spec:rj_*  noise bench not built yet\n")
    _, lines = lines_by_label(pending=pending)
    assert lines["quad_err"].status == "not met, not on the pending list"


def test_stretch_row_takes_the_projects_own_key(tmp_path):
    values = tmp_path / "values.csv"
    values.write_text(CI_VALUES.read_text() + "".join(f"pn_gain,{corner},{value},dB,schematic\n" for corner, value in
                                                      (("tt", -3.5), ("ss", -2.8), ("ff", -2.7))))
    pending = tmp_path / "pending"
    pending.write_text("baztailpll:spec:quad_err  2.63 deg worst of 20 mismatch samples at ss\n"
                       "stretch-pn_gain  -3.5 dB at tt, filter mode worse\n")
    setup, lines = ds.build(values, ROOT / "signoff" / "baztailpll.toml", pending)
    line = {line.label: line for line in lines}["pn_gain"]
    assert line.status == "not met (pending: -3.5 dB at tt, filter mode worse), stretch row, gates nothing"
    assert table_row(ds.readme_table(setup, lines), "pn_gain (dB)")[2] == "**-3.5** (pending)"
    pending.write_text("baztailpll:spec:quad_err  2.63 deg worst of 20 mismatch samples at ss\n")
    setup, lines = ds.build(values, ROOT / "signoff" / "baztailpll.toml", pending)
    line = {line.label: line for line in lines}["pn_gain"]
    assert line.status == "not met, not on the pending list, stretch row, gates nothing"
    assert table_row(ds.readme_table(setup, lines), "pn_gain (dB)")[2] == "**-3.5**"


def test_row_not_in_the_run_is_never_filled():
    _, lines = lines_by_label()
    line = lines["rj_filter / _fallback"]
    assert all(line.cell(corner) == "not in this run" for corner in ("tt", "ss", "ff"))
    assert line.margin == ""
    assert line.status == "not in this run (pending: noise bench not built yet)"


def test_counts_of_the_generated_part():
    setup, lines = ds.build(VALUES, CONFIG, PENDING)
    part = " ".join(" ".join(ds.generated_part(setup, VALUES, "demo run", {}, lines)).split())
    assert "Of its 13 rows, 10 are met, 1 not met and 2 not in this run. 4 lines are marked within 5 %" in part


# ------------------------------------------------------------------------------------------------------------------
# The project's own limits, on the figures of the CI run of 2026-12-22 23:15 UTC typed in from its record
# ------------------------------------------------------------------------------------------------------------------

def test_ci_figures_give_the_readme_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("baztailpll:spec:quad_err  2.63 deg worst of 20 mismatch samples at ss\n")
    setup, lines = ds.build(CI_VALUES, ROOT / "signoff" / "baztailpll.toml", pending)
    table = ds.readme_table(setup, lines)
    assert table_row(table, "vco_fmin_filter / _fallback (GHz)") == [
        "vco_fmin_filter / _fallback (GHz)", "≤ 3.72", "3.511 / 3.531", "3.473 / 3.488", "3.546 / 3.571",
        "+4.7 % (ff) / +4.0 % (ff) (within 5 %)"]
    assert table_row(table, "bw_filter / _fallback (MHz)")[2:] == ["1.084 / 1.053", "1.034 / 1.017", "1.99 / 1.073",
                                                                    "+0.5 % (ff) / +1.7 % (ss) (within 5 %)"]
    assert table_row(table, "quad_err (deg)")[1:] == ["≤ 2.0 at ss", "", "**2.63** (pending)", "", "-31.5 % (ss)"]
    assert table_row(table, "pm_filter / _fallback (deg)")[-1] == "+10.0 % (ff) / +9.5 % (ff)"
    assert table_row(table, "rj_filter / _fallback (ps rms)")[2] == "not in this run"


def test_ci_figures_mark_the_thin_rows(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("baztailpll:spec:quad_err  2.63 deg worst of 20 mismatch samples at ss\n")
    _, lines = ds.build(CI_VALUES, ROOT / "signoff" / "baztailpll.toml", pending)
    thin = {line.label for line in lines if line.thin}
    assert thin == {"vco_fmin_filter / _fallback", "vco_fmax_filter / _fallback", "bw_filter / _fallback",
                    "duty_min", "lock_err_filter / _fallback"}
    by_label = {line.label: line for line in lines}
    assert by_label["bw_filter / _fallback"].margin == "+0.5 % (ff) / +1.7 % (ss)"
    assert by_label["lock_err_filter / _fallback"].margin == "+24.7 % (tt) / +2.4 % (ss)"


# ------------------------------------------------------------------------------------------------------------------
# Rows met in the run and missed by a deck outside it
# ------------------------------------------------------------------------------------------------------------------

OUTSIDE_PENDING = ("quad-err-bias-vbn  not met with the bias block's VBN_CML: 2.13 deg at ss; the bench's tail gives 1.48\n"
                   "full-run-static-offset  not met in the whole-transistor run at tt: 45.22 ps; its source is open\n")


def outside_run(tmp_path, pending_text=OUTSIDE_PENDING):
    values = tmp_path / "values.csv"
    values.write_text(CI_VALUES.read_text().replace("quad_err,ss sample 1,2.63,", "quad_err,ss sample 1,1.4789,"))
    pending = tmp_path / "pending"
    pending.write_text(pending_text)
    setup, lines = ds.build(values, ROOT / "signoff" / "baztailpll.toml", pending)
    return setup, lines, {line.label: line for line in lines}


def test_row_missed_outside_the_run_gives_that_miss_first(tmp_path):
    _, _, by_label = outside_run(tmp_path)
    line = by_label["quad_err"]
    assert line.cell("ss") == "1.479"
    assert line.margin == "+26.1 % (ss)"
    assert line.status == ("not met with the bias block's VBN_CML: 2.13 deg at ss (pending quad-err-bias-vbn); "
                           "1.479 deg at ss with a bench unit tail at 100 µA in this run")
    assert line.missed


def test_pair_line_names_the_row_missed_outside(tmp_path):
    setup, lines, by_label = outside_run(tmp_path)
    line = by_label["lock_err_filter / _fallback"]
    assert line.status == ("not met in the whole-transistor run at tt: 45.22 ps (pending full-run-static-offset); "
                           "18.82 ps at tt with the VCO and dividers as a phase accumulator in this run / met, within 5 %")
    assert line.outside == ("lock_err_filter not met in the whole-transistor run at tt: 45.22 ps "
                            "(pending full-run-static-offset)")
    row = table_row(ds.readme_table(setup, lines), "**lock_err_filter / _fallback (ps)**")
    assert row[-1] == "+24.7 % (tt) / +2.4 % (ss) (within 5 %); " + line.outside
    assert table_row(ds.datasheet_table(setup, lines), "**lock_tt_filter / _fallback**")[-1].endswith(" / met")


def test_rows_missed_outside_are_counted_apart(tmp_path):
    setup, lines, _ = outside_run(tmp_path)
    part = " ".join(" ".join(ds.generated_part(setup, CI_VALUES, "demo run", {}, lines)).split())
    assert "3 met in this run and not met in a deck outside it, as their status says and" in part


def test_miss_outside_drops_with_its_pending_key(tmp_path):
    _, _, by_label = outside_run(tmp_path, "crossing-demo  a key of the project's own\n")
    assert by_label["quad_err"].status == "met"
    assert not by_label["quad_err"].missed


def test_reason_that_does_not_say_not_met_fails(tmp_path):
    with pytest.raises(ds.DatasheetError):
        outside_run(tmp_path, "quad-err-bias-vbn  2.13 deg with the bias block's VBN_CML\n")


def test_row_missed_in_the_run_keeps_its_own_status(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("baztailpll:spec:quad_err  2.63 deg worst of 20 mismatch samples at ss\n" + OUTSIDE_PENDING)
    _, lines = ds.build(CI_VALUES, ROOT / "signoff" / "baztailpll.toml", pending)
    line = {line.label: line for line in lines}["quad_err"]
    assert line.status == "not met (pending: 2.63 deg worst of 20 mismatch samples at ss)"
    assert line.outside == ""


# ------------------------------------------------------------------------------------------------------------------
# Missing and garbled input
# ------------------------------------------------------------------------------------------------------------------

GOOD = VALUES.read_text()


@pytest.mark.parametrize("text", [
    "",
    "row,where,value,unit,netlist\n",
    "row,where,value\n" + "\n".join(GOOD.splitlines()[1:]) + "\n",
    GOOD.replace("fmax_filter,tt,4.3,GHz", "fmax_filter,tt,,GHz"),
    GOOD.replace("fmax_filter,tt,4.3,GHz", "fmax_filter,tt,four,GHz"),
    GOOD.replace("fmax_filter,tt,4.3,GHz", "fmax_filter,tt,nan,GHz"),
    GOOD.replace("fmax_filter,tt,4.3,GHz", "fmax_filter,sf,4.3,GHz"),
    GOOD.replace("fmax_filter,tt,4.3,GHz", "fmax_filter,tt,4.3,MHz"),
    GOOD.replace("fmax_filter,tt,4.3,GHz", "fmax_filter,tt,4.3,GHz,configured,extra"),
    GOOD.replace("fmax_filter,tt,4.3,GHz", "fmax_ghz,tt,4.3,GHz"),
    GOOD.replace("fmax_filter,tt,4.3,GHz,configured", "fmax_filter,tt,4.3,GHz,drawn"),
    GOOD.replace("failures,tt,0.0", "failures,ss,0.0"),
    GOOD.replace("fmax_filter,tt,4.3,GHz,configured\n", "fmax_filter,tt,4.3,GHz,configured\n\n"),
])
def test_garbled_values_file_fails(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(ds.DatasheetError):
        ds.build(path, CONFIG, PENDING)


def test_missing_values_file_fails(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.build(tmp_path / "values.csv", CONFIG, PENDING)


def test_missing_pending_list_or_configuration_fails(tmp_path):
    with pytest.raises(ds.DatasheetError):
        ds.build(VALUES, CONFIG, tmp_path / "pending")
    with pytest.raises(ds.DatasheetError):
        ds.build(VALUES, tmp_path / "config.toml", PENDING)


def test_values_outside_a_signoff_folder_need_a_configuration(tmp_path):
    path = tmp_path / "values.csv"
    shutil.copy(VALUES, path)
    with pytest.raises(ds.DatasheetError):
        ds.build(path, None, PENDING)


def test_command_fails_on_a_garbled_file(tmp_path, capsys):
    path = tmp_path / "values.csv"
    path.write_text(GOOD.replace("4.3", "4.3.1"))
    doc = tmp_path / "doc.md"
    shutil.copy(DOC, doc)
    code = ds.main([str(path), "--config", str(CONFIG), "--pending", str(PENDING), "--doc", str(doc),
                    "--run", "demo run"])
    assert code == 1
    assert "not a number" in capsys.readouterr().err
    assert doc.read_text() == DOC.read_text()


# ------------------------------------------------------------------------------------------------------------------
# Generated part in place
# ------------------------------------------------------------------------------------------------------------------

def run_on(doc, *extra):
    return ds.main([str(VALUES), "--config", str(CONFIG), "--pending", str(PENDING), "--doc", str(doc), *extra])


def test_part_replaces_only_what_lies_between_its_markers(tmp_path):
    doc = tmp_path / "doc.md"
    shutil.copy(DOC, doc)
    assert run_on(doc, "--run", "demo run, commit abc1234") == 0
    old, new = DOC.read_text(), doc.read_text()
    begin = "<!-- begin generated part demo"
    end = "<!-- end generated part demo -->"
    assert new[:new.index(begin)] == old[:old.index(begin)]
    assert new[new.index(end):] == old[old.index(end):]
    assert "| fmax_filter | 3.0 |" not in new
    assert "| fmax_filter / _fallback | GHz | ≥ 3.91 | 4.2 / 4.25 |" in new
    assert "demo run, commit abc1234" in next(line for line in new.splitlines() if line.startswith(begin))
    assert "<!-- begin generated part other: written by an earlier run -->\n| row | tt |" in new


def test_second_run_gives_the_same_text(tmp_path):
    doc = tmp_path / "doc.md"
    shutil.copy(DOC, doc)
    run_on(doc, "--run", "demo run")
    first = doc.read_text()
    assert run_on(doc, "--run", "demo run") == 0
    assert doc.read_text() == first


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("<!-- end generated part demo -->\n", ""),
    lambda text: text.replace("<!-- begin generated part demo: written by an earlier run -->\n", ""),
    lambda text: text + "\n<!-- begin generated part demo -->\n<!-- end generated part demo -->\n",
    lambda text: "x\n<!-- end generated part demo -->\ny\n<!-- begin generated part demo: z -->\n",
])
def test_datasheet_without_its_markers_fails(tmp_path, damage):
    doc = tmp_path / "doc.md"
    doc.write_text(damage(DOC.read_text()))
    before = doc.read_text()
    assert run_on(doc, "--run", "demo run") == 1
    assert doc.read_text() == before


def test_run_must_be_named(tmp_path):
    doc = tmp_path / "doc.md"
    shutil.copy(DOC, doc)
    assert run_on(doc) == 1
    assert doc.read_text() == DOC.read_text()


def signoff_folder(tmp_path, report):
    spec = tmp_path / "build" / "signoff" / "demo" / "spec"
    spec.mkdir(parents=True)
    shutil.copy(VALUES, spec / "values.csv")
    if report is not None:
        (spec.parent / "report.json").write_text(report)
    return spec / "values.csv"


def test_report_beside_gives_the_verdict_and_date(tmp_path):
    values = signoff_folder(tmp_path, json.dumps({"name": "demo", "verdict": "OPEN", "date": "2026-12-23 10:00 UTC"}))
    doc = tmp_path / "doc.md"
    shutil.copy(DOC, doc)
    assert ds.main([str(values), "--config", str(CONFIG), "--pending", str(PENDING), "--doc", str(doc)]) == 0
    text = doc.read_text()
    assert "from `signoff run` (2026-12-23 10:00 UTC, which ended SIGNOFF OPEN" in " ".join(text.split())


@pytest.mark.parametrize("report", ['{"name": "demo", "verdict": ', '{"name": "other", "verdict": "PASS"}', "[1]"])
def test_garbled_or_foreign_report_fails(tmp_path, report):
    values = signoff_folder(tmp_path, report)
    doc = tmp_path / "doc.md"
    shutil.copy(DOC, doc)
    assert ds.main([str(values), "--config", str(CONFIG), "--pending", str(PENDING), "--doc", str(doc),
                    "--run", "demo run"]) == 1


def test_readme_form_leaves_the_datasheet_alone(tmp_path, capsys):
    doc = tmp_path / "doc.md"
    shutil.copy(DOC, doc)
    assert run_on(doc, "--readme") == 0
    out = capsys.readouterr().out
    assert out.splitlines()[0] == "| row | limit | tt | ss | ff | margin at the worst corner |"
    assert "| quad_err (deg) | ≤ 2.0 at ss |  | **2.63** (pending) |  |" in out
    assert doc.read_text() == DOC.read_text()


@pytest.mark.parametrize("name", ["baztailpll", "quadgen"])
def test_committed_datasheet_has_each_part_once(name):
    lines = (ROOT / "doc" / "datasheet.md").read_text().splitlines()
    assert sum(bool(ds.begin_marker(name).match(line)) for line in lines) == 1
    assert lines.count(ds.end_marker(name)) == 1


@pytest.mark.parametrize("folder, name, kind", [
    ("build/signoff/baztailpll/spec", "baztailpll", "`signoff run`"),
    ("build/signoff/baztailpll.sim.logic/spec", "baztailpll", "`signoff sim` of bench logic"),
    ("tests/cases", None, "a values file"),
])
def test_configuration_and_kind_from_the_folder(tmp_path, folder, name, kind):
    path = tmp_path / folder / "values.csv"
    assert ds.setup_name(path) == name
    assert ds.run_kind(path) == kind
