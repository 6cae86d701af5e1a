# ======================================================================================================================
# test_crossings.py  Figures, goals and record of the crossing runs
# ======================================================================================================================
import datetime
from pathlib import Path

import pytest

import crossings as cx
import spicerun as sr

CASE = Path(__file__).resolve().parent / "cases" / "crossings_bench.log"
PFD = next(b for b in cx.BENCHES if b.key == "pfd")


def figures(*specs):
    return tuple(cx.Figure(*s) if isinstance(s, tuple) else cx.Figure(s, s) for s in specs)


# ---------------------------------------------------------------- reading figures
def test_a_known_log():
    values = cx.read_figures(CASE.read_text(), PFD.figures)
    assert values["reset_delay_ps"] == [330.8]
    assert values["skew_up_ps"] == [5.02] and values["skew_dn_ps"] == [3.75]
    assert values["dt_p0_ps"] == [-1.39]
    assert values["power_uw"] == [72.0]
    assert set(values) == {f.name for f in PFD.figures}


def test_a_figure_printed_twice_keeps_both_in_order_and_a_remark_is_no_part_of_the_value():
    values = cx.read_figures(CASE.read_text(), figures("bw_filter_mhz", "divider_ratio", "up_levels_v"))
    assert values["bw_filter_mhz"] == [1.005, 1.524]
    assert values["divider_ratio"] == [31.0]
    assert values["up_levels_v"] == [-0.024]


def test_a_missing_figure_fails_and_names_itself():
    with pytest.raises(cx.FigureError, match="lock_err_ps"):
        cx.read_figures(CASE.read_text(), figures("reset_delay_ps", "lock_err_ps"))
    optional = (cx.Figure("lock_err_ps", "lock_err", required=False),)
    assert cx.read_figures(CASE.read_text(), optional) == {"lock_err_ps": []}


@pytest.mark.parametrize("line", ["reset_delay_ps = 2x3.1", "reset_delay_ps = nan", "reset_delay_ps =",
                                  "reset_delay_ps = 33O.8", "reset_delay_ps = 1e400"])
def test_a_garbled_line_fails(line):
    text = CASE.read_text().replace("reset_delay_ps = 330.8", line)
    with pytest.raises(cx.FigureError, match="reset_delay_ps"):
        cx.read_figures(text, PFD.figures)


def test_an_empty_log_fails():
    with pytest.raises(cx.FigureError):
        cx.read_figures("", PFD.figures)


# ---------------------------------------------------------------- goals
def test_a_window_misses_on_either_side():
    delay = next(f for f in PFD.figures if f.name == "reset_delay_ps")
    assert cx.misses(delay, {"reset_delay_ps": [330.8]}) == [330.8]
    assert cx.misses(delay, {"reset_delay_ps": [131.2]}) == [131.2]
    assert cx.misses(delay, {"reset_delay_ps": [150.0, 250.0]}) == []


def test_every_value_of_a_figure_printed_twice_is_judged():
    bw = cx.Figure("bw_filter_mhz", "bw", 1.0, 2.0)
    assert cx.misses(bw, {"bw_filter_mhz": [0.99, 1.52]}) == [0.99]
    assert cx.misses(bw, {"bw_filter_mhz": [1.52, 2.01]}) == [2.01]


def test_a_bound_taken_from_another_figure():
    amp = cx.Figure("amp_fallback_v", "2A", high="vth_pair_v")
    assert cx.misses(amp, {"amp_fallback_v": [0.446], "vth_pair_v": [0.416]}) == [0.446]
    assert cx.misses(amp, {"amp_fallback_v": [0.400], "vth_pair_v": [0.416]}) == []
    assert cx.misses(amp, {"amp_fallback_v": [0.400]}) == [0.400]     # no bound printed: a miss, not a pass


def test_goal_text():
    assert cx.goal_text(cx.Figure("a", "a", 150, 250)) == "150 to 250"
    assert cx.goal_text(cx.Figure("a", "a", high=10)) == "<= 10"
    assert cx.goal_text(cx.Figure("a", "a", 0.5)) == ">= 0.5"
    assert cx.goal_text(cx.Figure("a", "a", 31, 31)) == "= 31"
    assert cx.goal_text(cx.Figure("a", "a", high="vth_pair_v")) == "<= vth_pair_v"


# ---------------------------------------------------------------- points
def test_points_by_name_and_at_points():
    assert cx.parse_point("ss_cold") == ("ss_cold", None, None)
    assert cx.parse_point("ss_-40C_1.26V") == ("ss", -40.0, 1.26)
    assert cx.parse_point("ff_hot_low_25C_1.2V") == ("ff_hot_low", 25.0, 1.2)
    s = cx.point_settings("ss_-40C_1.26V")
    assert (s["process"], s["res"], s["vdd"], s["temp"]) == ("ss", "wcs", 1.26, -40.0)
    for bad in ("ss_hot", "tt_1.2V", "ss_-40C", "nokit"):
        with pytest.raises(ValueError):
            cx.parse_point(bad)


def test_the_bench_environment_holds_the_point_and_nothing_of_signoff(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_CORNER", "tt")
    monkeypatch.setenv("SIGNOFF_HEADER", "/nowhere")
    monkeypatch.setenv("CORNER", "ff")
    env = cx.child_env("ss_-40C_1.26V", 2, tmp_path)
    assert (env["CORNER"], env["SIGNOFF_TEMP"], env["SIGNOFF_VDD"]) == ("ss", "-40", "1.26")
    assert env["BENCH_WORKERS"] == "2" and env["SIGNOFF_DIR"] == str(tmp_path)
    assert "SIGNOFF_CORNER" not in env and "SIGNOFF_HEADER" not in env
    env = cx.child_env("ss_bcs", 1, tmp_path)
    assert env["CORNER"] == "ss_bcs" and "SIGNOFF_TEMP" not in env and "SIGNOFF_VDD" not in env


# ---------------------------------------------------------------- runs
def fake(key, script, figs, points=("ss_cold",)):
    return cx.Bench(key, "test", ("-c", script), figs, "a test script", points=points, bias="none")


@pytest.fixture
def build(monkeypatch, tmp_path):
    monkeypatch.setattr(cx, "BUILD", tmp_path)
    return tmp_path


def test_a_run_that_misses_a_goal_is_recorded_with_its_exit_status(build):
    script = "import os, sys; print('x =', os.environ['CORNER']=='ss_cold' and 12.5); print('FAIL: x'); sys.exit(1)"
    run = cx.run_bench(fake("demo", script, (cx.Figure("x", "x", high=10),)), "ss_cold", 1)
    assert run.status == 1 and not run.problem
    assert run.values == {"x": [12.5]}
    assert [(f.name, bad) for f, bad in run.missed()] == [("x", [12.5])]
    assert run.messages == ["FAIL: x"]
    assert "x = 12.5" in run.log.read_text() and run.cpu_s > 0 and run.wall_s > 0
    assert cx.exit_status([run]) == 0


def test_a_run_without_its_figures_could_not_run(build):
    crashed = cx.run_bench(fake("crash", "raise SystemExit('simulation failed')", figures("x")), "ss_cold", 1)
    assert crashed.status == 1 and "x" in crashed.problem and crashed.missed() == []
    silent = cx.run_bench(fake("silent", "print('y = 1')", figures("x")), "ss_cold", 1)
    assert silent.status == 0 and silent.problem
    assert cx.exit_status([silent]) == 1


def test_the_costliest_runs_start_first():
    cheap = cx.Bench("cheap", "b", ("x",), (), "", points=("ss_cold", "ff_wcs"), cost=1.0)
    dear = cx.Bench("dear", "b", ("x",), (), "", points=("ff_hot_low",), cost=9.0)
    jobs = cx.plan([cheap, dear])
    assert [(b.key, p) for b, p in jobs] == [("dear", "ff_hot_low"), ("cheap", "ss_cold"), ("cheap", "ff_wcs")]
    assert cx.estimate(jobs) == 11.0
    assert [p for _, p in cx.plan([cheap], ["ss_-40C_1.26V"])] == ["ss_-40C_1.26V"]


def test_a_recorded_cost_by_point_and_its_mean_elsewhere():
    bench = cx.Bench("b", "b", ("x",), (), "", cost=dict(ss_cold=3.0, ff_wcs=1.0))
    assert bench.cost_at("ss_cold") == 3.0 and bench.cost_at("ff_wcs") == 1.0
    assert bench.cost_at("ss_-40C_1.26V") == 2.0
    assert cx.estimate([(bench, "ss_cold"), (bench, "ff_wcs")]) == 4.0


def test_the_pool_fills_the_cores():
    assert cx.pool_size(1, 8) == 8
    assert cx.pool_size(2, 8) == 4
    assert cx.pool_size(3, 8) == 2
    assert cx.pool_size(16, 8) == 1


def test_the_schedule_of_a_known_plan():
    jobs = [(cx.Bench(f"b{k}", "b", ("x",), (), "", cost=c), "ss_cold") for k, c in enumerate((9, 4, 3, 3, 1))]

    # two slots: 9 on one, then 4, 3 and 3 on the other, and the last run after the 9
    starts, ends = cx.schedule(jobs, 2, load=1.0)
    assert starts == [0, 0, 4, 7, 9] and ends == [9, 4, 7, 10, 10]
    starts, ends = cx.schedule(jobs, 2, workers=2, load=1.0)
    assert ends == [4.5, 2.0, 3.5, 5.0, 5.0]
    assert max(cx.schedule(jobs, 1, load=1.2)[1]) == pytest.approx(24.0)
    assert cx.schedule(jobs, 5, load=1.0)[1] == [9, 4, 3, 3, 1]


def test_the_block_crossings_are_four_points_that_spicerun_knows():
    assert cx.CROSSINGS == ("ss_cold", "ff_hot_low", "ss_bcs", "ff_wcs")
    assert set(cx.CROSSINGS) <= set(sr.CROSSINGS)


# ---------------------------------------------------------------- plan check
def test_every_command_takes_its_point_from_the_environment_and_sets_nothing():
    for bench, point in cx.plan(cx.BENCHES) + cx.plan(cx.BENCHES, ["ss_-40C_1.26V"]):
        assert cx.command_problems(bench, point) == [], (bench.key, point)


@pytest.mark.parametrize("command, problem", [
    (("-c", "import tspc; tspc.SETTLE_OUT = 5; tspc.main()"), "not a bench script"),
    (("benches/tspc.py", "-c", "x"), "no option"),
    (("benches/pump.py", "--no-such-option"), "has no option --no-such-option"),
    (("benches/quad.py", "--samples", "20"), ""),
    (("benches/tspc.py", "SETTLE_OUT=5"), "sets something"),
    (("tests/test_crossings.py",), "not a bench script"),
])
def test_a_command_that_runs_something_else_or_sets_a_constant_is_caught(command, problem):
    problems = cx.command_problems(cx.Bench("x", "x", command, (), ""), "ss_cold")
    if problem:
        assert any(problem in p for p in problems), problems
    else:
        assert problems == []


def test_the_dry_run_prints_every_run_with_its_environment(capsys):
    bench = next(b for b in cx.BENCHES if b.key == "bias")
    jobs = cx.plan([bench], ["ss_cold", "ss_-40C_1.26V"])
    assert cx.dry_run(jobs, 1, 8) == 0
    text = capsys.readouterr().out
    assert "CORNER=ss_cold BENCH_WORKERS=1 python3 benches/pump.py --bias-only" in text
    assert "CORNER=ss SIGNOFF_TEMP=-40 SIGNOFF_VDD=1.26 BENCH_WORKERS=1 python3 benches/pump.py --bias-only" in text
    bad = cx.Bench("bad", "x", ("benches/pump.py", "--nothing"), (), "")
    assert cx.dry_run([(bad, "ss_cold")], 1, 8) == 1
    assert "PROBLEM" in capsys.readouterr().out


# ---------------------------------------------------------------- record
def test_the_record_lists_every_miss_and_every_run_without_figures():
    delay = cx.Figure("reset_delay_ps", "reset delay (ps)", 150, 250, ".1f", pending="crossing-pfd")
    power = cx.Figure("power_uw", "power (uW)", high=200, digits=".1f", pending="crossing-power")
    bench = cx.Bench("pfd", "pfd", ("benches/pfd.py",), (delay, power), "the pfd alone",
                     points=("ss_cold", "ff_hot_low", "ss_bcs"), bias="none")
    runs = [cx.Run(bench, "ss_cold", 1, 354.0, 200.0, {"reset_delay_ps": [330.8], "power_uw": [72.0]}),
            cx.Run(bench, "ff_hot_low", 0, 300.0, 190.0, {"reset_delay_ps": [200.0], "power_uw": [210.0]}),
            cx.Run(bench, "ss_bcs", 2, 6.0, 3.0, {}, "no value printed for reset_delay_ps", ["simulation failed"])]
    started = datetime.datetime(2026, 1, 1, 10, 0, tzinfo=datetime.timezone.utc)
    meta = dict(commit="abc1234", started=started, ended=started + datetime.timedelta(minutes=30), workers=1,
                parallel=2, cores=8, estimate_all=488, estimate_wall=85)
    text = cx.record(runs, [bench], meta, pending={"crossing-pfd"}, no_corners={"logic": "runs once"})
    assert "from commit abc1234" in text and "11.0 core-minutes" in text
    assert "| **330.8** |" in text and "| **210.0** |" in text and "| 200.0 |" in text
    assert "| pfd | ss_cold | reset delay (ps) | 330.8 | 150 to 250 | crossing-pfd |" in text
    assert "| pfd | ff_hot_low | power (uW) | 210.0 | <= 200 | no |" in text
    assert "| pfd | ss_bcs | 2 | no value printed for reset_delay_ps | simulation failed |" in text
    assert "| pfd | 1 | 0 | 2, no figure | 2 |" in text
    assert "- logic: runs once." in text
    assert "This run holds pfd at ss_cold, ff_hot_low and ss_bcs." in text
    assert "Of `make crossings`, bias, tspc, pump, vforce, cp_offset, top_op," in text
    assert "spur are still to be run (section 5)." in text
    assert "estimated at 488 core-minutes and 85 minutes of wall time on 8 cores" in text
    assert "| \\|VTUNE - VMID\\| (mV) |" in cx.record(runs[:1], [cx.Bench(
        "vforce", "cp", ("x",), (cx.Figure("reset_delay_ps", "|VTUNE - VMID| (mV)"),), "x")], meta, set(), {})
    assert cx.exit_status(runs) == 1


def test_the_bench_table_is_whole():
    keys = [b.key for b in cx.BENCHES]
    assert len(keys) == len(set(keys))
    for b in cx.BENCHES:
        assert b.points and b.figures and all(b.cost_at(p) > 0 for p in b.points)
        assert not isinstance(b.cost, dict) or set(b.cost) == set(b.points), b.key
        assert (cx.ROOT / b.command[0]).exists(), b.command[0]
        for p in b.points:
            cx.parse_point(p)
        names = [f.name for f in b.figures]
        assert len(names) == len(set(names))
        for f in b.figures:
            for limit in (f.low, f.high):
                assert not isinstance(limit, str) or limit in names
    # every block's shortest bench at all four crossings; every sign-off bench with corners at one or more
    for key in ("bias", "pfd", "tspc", "pump", "vforce", "cp_offset", "top_op", "divider", "quad", "vco"):
        assert next(b for b in cx.BENCHES if b.key == key).points == cx.CROSSINGS
    covered = {b.signoff for b in cx.BENCHES if b.signoff}
    assert covered | set(cx.no_corner_benches()) == {"vco", "loop_filter", "loop_fallback", "quad", "model",
                                                     "noise", "spur", "flow", "logic"}
