# ======================================================================================================================
# test_quad_measure.py  Measurements of the quad bench on known waveforms
# ======================================================================================================================
import numpy as np
import pytest

import make_cases as mc
import quad
import spicerun as sr
from measure import MeasureError

VDD = 1.2
DRIVE = {"amp": 0.1731, "res": 87.7}
COLS = ["v(ip)", "v(qp)", "v(in)", "v(qn)", "v(ckq_p)", "v(ckq_n)", "i(vddq)"]


def test_quad_a(wave):
    m = quad.analyse(wave("quad_a", COLS), VDD)
    assert 1 / m["period"] == pytest.approx(3.875e9 / 2, rel=1e-6)
    # IP 0, QP 93, IN 181, QN 270 deg: spacings 93, 88, 89, 90; the worst is +3 (first), ahead of -2
    assert m["spac"] == pytest.approx({"ip>qp": 93.0, "qp>in": 88.0, "in>qn": 89.0, "qn>ip": 90.0}, abs=1e-4)
    assert m["quad_err"] == pytest.approx(3.0, abs=1e-4)
    assert m["duty"] == pytest.approx({"ip": 50.0, "qp": 48.0, "in": 51.0, "qn": 52.5}, abs=1e-4)
    assert m["cm"] == pytest.approx(0.725, abs=1e-9)
    assert m["swing"] == pytest.approx(0.3, abs=1e-9)
    assert m["p_mw"] == pytest.approx(3.0, rel=1e-9)          # -2.5 mA after settling, x 1.2 V
    assert m["lv"]["qn"] == pytest.approx((0.0, VDD), abs=1e-9)


def test_quad_b(wave):
    m = quad.analyse(wave("quad_b", COLS), VDD)
    # IP 0, QP 89, IN 175, QN 268: spacings 89, 86, 93, 92; the worst is -4 (second), +3 after it
    assert m["spac"] == pytest.approx({"ip>qp": 89.0, "qp>in": 86.0, "in>qn": 93.0, "qn>ip": 92.0}, abs=1e-4)
    assert m["quad_err"] == pytest.approx(4.0, abs=1e-4)
    assert m["duty"] == pytest.approx({"ip": 53.0, "qp": 50.0, "in": 47.0, "qn": 50.0}, abs=1e-4)
    assert m["cm"] == pytest.approx(0.70, abs=1e-9)
    assert m["swing"] == pytest.approx(0.2, abs=1e-9)
    assert m["p_mw"] == pytest.approx(1.8, rel=1e-9)


def test_swapped_outputs_show_in_the_order(wave):
    # QP and QN swapped (the quadrature turned round): the spacing names show it, the error is the same size
    d = wave("quad_a", COLS)
    d["v(qp)"], d["v(qn)"] = d["v(qn)"], d["v(qp)"]
    m = quad.analyse(d, VDD)
    assert set(m["spac"]) == {"ip>qn", "qn>in", "in>qp", "qp>ip"}


def test_too_few_edges_or_wrong_period_or_garbled_fail(wave):
    d = wave("quad_a", COLS)
    cut = {k: v[d["time"] < 15e-9] for k, v in d.items()}
    with pytest.raises(sr.SimError):
        quad.analyse(cut, VDD)
    stuck = dict(d)
    stuck["v(in)"] = np.zeros_like(d["v(in)"])        # IN never switches
    with pytest.raises(sr.SimError):
        quad.analyse(stuck, VDD)
    slow = dict(d)
    slow["time"] = d["time"] * 1.05                    # output period 5 % off twice the input's
    with pytest.raises(sr.SimError):
        quad.analyse(slow, VDD)
    bad = dict(d)
    bad["v(qp)"] = d["v(qp)"].copy()
    bad["v(qp)"][50] = np.inf
    with pytest.raises(MeasureError):
        quad.analyse(bad, VDD)
    with pytest.raises(KeyError):
        quad.analyse({k: v for k, v in d.items() if k != "i(vddq)"}, VDD)


def test_measure_reads_the_folder(tmp_path, case):
    (tmp_path / "wave.txt").write_text(case("quad_b").read_text())
    assert quad.measure(tmp_path, VDD)["quad_err"] == pytest.approx(4.0, abs=1e-4)
    with pytest.raises(sr.SimError):
        quad.measure(tmp_path / "nothing", VDD)


# ---------------------------------------------------------------- mismatch samples
def test_summary_picks_the_worst_in_either_order(wave):
    a = quad.analyse(wave("quad_a", COLS), VDD)
    b = quad.analyse(wave("quad_b", COLS), VDD)
    for order, worst in (([a, b], 1), ([b, a], 0)):
        s = quad.summarize(order)
        assert s["quad_err"] == pytest.approx(4.0, abs=1e-4)
        assert s["worst_sample"] == worst
        assert s["duty_min"] == pytest.approx(47.0, abs=1e-4)
        assert s["duty_max"] == pytest.approx(53.0, abs=1e-4)
        assert s["quad_err_mean"] == pytest.approx(3.5, abs=1e-4)
        # spacing errors -1 3 0 -2 and 3 -1 2 -4: squares sum to 44 about a zero mean, 7 degrees of freedom
        assert s["spacing_sigma"] == pytest.approx(np.sqrt(44 / 7), abs=1e-4)
        # duty cycles 50 48 51 52.5 and 53 50 47 50, mean 50.1875
        duties = np.array([50, 48, 51, 52.5, 53, 50, 47, 50])
        assert s["duty_sigma"] == pytest.approx(np.sqrt(np.sum((duties - 50.1875) ** 2) / 7), abs=1e-4)


def test_summary_of_one_sample_has_no_spread_and_none_fails(wave):
    s = quad.summarize([quad.analyse(wave("quad_a", COLS), VDD)])
    assert s["quad_err"] == pytest.approx(3.0, abs=1e-4)
    assert "spacing_sigma" not in s
    with pytest.raises(MeasureError):
        quad.summarize([])
    broken = quad.analyse(wave("quad_b", COLS), VDD)
    broken["duty"]["qn"] = float("nan")
    with pytest.raises(MeasureError):
        quad.summarize([broken])


def test_mismatch_groups_switch_off_the_rest():
    netlist = sr.netlist_text(["cmlbuf", "quadgen"])
    text, kept, off = quad.keep_mismatch(netlist, "both")
    assert (kept, off) == (71, 0) and "mm_ok=0" not in text
    text, kept, off = quad.keep_mismatch(netlist, "cmlbuf_pair")
    assert (kept, off) == (2, 69)
    lines = {ln.split()[0]: ln for ln in text.splitlines() if ln.startswith(("X", "x"))}
    assert "mm_ok" not in lines["XM1"] and "mm_ok" not in lines["XM2"]
    # the switch goes ahead of a device's comment, not into it
    for name in ("XMt", "XMlmt", "XCci11"):
        code, comment = lines[name].split(" $ ", 1)
        assert code.endswith(" mm_ok=0") and "mm_ok" not in comment
    assert quad.keep_mismatch(netlist, "quadgen")[1:] == (59, 12)


def test_another_quadgen_file(monkeypatch, tmp_path):
    variant = tmp_path / "variant.sp"
    variant.write_text(".subckt quadgen CKP CKN VBN IP IN QP QN VDD VSS\n"
                       "XMpmt tpm VBN VSS VSS sg13_lv_nmos w=30u l=0.5u ng=10\n.ends quadgen\n")
    monkeypatch.setattr(quad, "QUADGEN", str(variant))
    monkeypatch.setattr(quad, "BIAS_VBN", False)
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text, kept, off = quad.keep_mismatch(quad.bench_netlist(), "quad_preamps")
    assert (kept, off) == (1, 12) and "XMlmt" not in text


# ---------------------------------------------------------------- VBN source
def test_the_bias_block_sets_vbn_by_default(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setattr(quad, "QUADGEN", None)
    assert quad.BIAS_VBN
    text = quad.bench_netlist()
    assert ".subckt bias " in text
    # the bias block's devices lose their mismatch in a quadgen study
    _, kept, off = quad.keep_mismatch(text, "both")
    assert (kept, off) == (71, off) and off > 0
    body = quad.body(1.2, DRIVE)
    assert "Xbias vdd 0 irefc irefv vbn vmidb bias" in body and "Ibn vdd nrep" not in body
    monkeypatch.setattr(quad, "BIAS_VBN", False)
    assert ".subckt bias " not in quad.bench_netlist()
    assert "Ibn vdd nrep dc 100u" in quad.body(1.2, DRIVE)


def test_a_signoff_netlist_without_the_bias_cell_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    without, full = sr.netlist_text(["cmlbuf", "quadgen"]), sr.netlist_text(["cmlbuf", "quadgen", "bias"])
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(without)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setattr(quad, "QUADGEN", None)
    with pytest.raises(sr.SimError, match="no bias cell"):
        quad.bench_netlist()
    netlist.write_text(full)
    assert ".subckt bias " in quad.bench_netlist()


def test_a_group_that_matches_nothing_fails():
    only_quadgen = sr.netlist_text(["quadgen"])
    with pytest.raises(sr.SimError):
        quad.keep_mismatch(only_quadgen, "cmlbuf_pair")


def test_mismatch_header_takes_the_corner_and_seed(monkeypatch):
    monkeypatch.setenv("CORNER", "ss")
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    monkeypatch.delenv("SIGNOFF_VDD", raising=False)
    text = quad.mismatch_header(7)
    assert "mos_ss_mismatch" in text and "res_wcs_mismatch" in text and "cap_wcs_mismatch" in text
    assert ".option seed=7" in text and ".temp 105" in text and ".param vdd=1.14" in text


# ---------------------------------------------------------------- tank drive
def test_tank_drive_lines():
    lines = quad.tank_drive(1.14, 3.875e9, 0.1731, 87.7432, scale=2.0)
    assert lines[0] == "Vtp tp 0 sin(1.14 0.34620 3875000000.0 0 0 0)"
    assert lines[1] == "Vtn tn 0 sin(1.14 0.34620 3875000000.0 0 0 180)"
    assert lines[2:] == ["Rtp tp outp 87.74", "Rtn tn outn 87.74"]


def test_the_body_takes_the_drive_it_is_given():
    text = quad.body(1.14, {"amp": 0.16, "res": 90.9})
    assert "Vtp tp 0 sin(1.14 0.16000 3875000000.0 0 0 0)" in text and "Rtn tn outn 90.90" in text


def test_probe_takes_the_operating_point_before_the_transient():
    lines = quad.control(30e-9, 3.875e9, "v(ip)", probe=True)
    assert lines.index("op") < lines.index("run")
    assert lines[lines.index(".control") + 1].startswith("save all @n.xquad.xmlmt.nsg13_lv_nmos[ids]")
    assert "let op_cross_gm = @n.xquad.xmlmx1.nsg13_lv_nmos[gm]" in lines
    probe = [ln for ln in lines if ln.startswith("wrdata probe.txt")]
    assert len(probe) == 1 and probe[0].split()[2] == "v(xquad.mp)"
    assert "op" not in quad.control(30e-9, 3.875e9, "v(ip)")
    with pytest.raises(sr.SimError):
        quad.main(["--probe", "--samples", "2"])


# ---------------------------------------------------------------- two-part run
def write_raw(path, names, rows):
    """A real binary rawfile of one transient, as ngspice writes it."""
    kinds = ["time"] + ["current" if n.startswith("i(") else "voltage" for n in names]
    variables = "".join(f"\t{i}\t{n}\t{k}\n" for i, (n, k) in enumerate(zip(["time"] + names, kinds)))
    head = (f"Title: test\nPlotname: Transient Analysis\nFlags: real\nNo. Variables: {len(names) + 1}\n"
            f"No. Points: {len(rows)}\nVariables:\n{variables}Binary:\n")
    path.write_bytes(head.encode() + np.asarray(rows, dtype="<f8").tobytes())


def test_restart_lies_on_the_window_grid_ahead_of_the_window():
    f = quad.FIN
    step = quad.fine_step(f)
    t = quad.restart_time(f)
    assert step == pytest.approx(1 / (f * quad.STEPS), rel=1e-4)
    assert t / step == pytest.approx(round(t / step), abs=1e-6)
    assert t == pytest.approx((quad.SETTLE - quad.RUN_IN) * 2 / f, abs=step / 2)
    assert quad.SETTLE * 2 / f - t == pytest.approx(quad.RUN_IN * 2 / f, abs=step)


def test_restart_sets_every_circuit_node_at_the_last_point(tmp_path):
    names = ["v(ip)", "v(xquad.mp)", "v(n.xquad.xm1.nsg13_lv_nmos#gp)", "i(vdd)"]
    write_raw(tmp_path / "settle.raw", names, [[0.0, 0.1, 0.2, 0.3, 1e-3], [1e-12, 1.05, 0.61, 0.33, 2e-3]])
    text = "\n".join(quad.restart_lines(tmp_path / "settle.raw"))
    assert text == ".ic v(ip)=1.05 v(xquad.mp)=0.61"
    write_raw(tmp_path / "currents.raw", ["i(vdd)"], [[0.0, 1e-3], [1e-12, 2e-3]])
    with pytest.raises(sr.SimError, match="no node voltages"):
        quad.restart_lines(tmp_path / "currents.raw")
    with pytest.raises(sr.SimError):
        quad.restart_lines(tmp_path / "nothing.raw")


def test_window_starts_the_sines_where_the_settling_part_left_them(tmp_path):
    f = quad.FIN
    folder = tmp_path / "s1"
    (folder / "settle").mkdir(parents=True)
    write_raw(folder / "settle" / "settle.raw", ["v(outp)"], [[0.0, 1.1], [1e-12, 1.2]])
    s = dict(header="* header", netlist="* cells", folder=folder, probes=["@n.xbufq.xm1.nsg13_lv_nmos[delvto]"])
    text = quad.window_job(1.14, DRIVE, s, 1.0, f)[0]
    lines = {ln.split()[0]: ln for ln in text.splitlines() if ln.strip()}
    t = quad.restart_time(f)
    phase_p = float(lines["Vtp"].rstrip(")").split()[-1])
    phase_n = float(lines["Vtn"].rstrip(")").split()[-1])
    assert np.sin(np.radians(phase_p)) == pytest.approx(np.sin(2 * np.pi * f * t), abs=1e-7)
    assert np.cos(np.radians(phase_p)) == pytest.approx(np.cos(2 * np.pi * f * t), abs=1e-7)
    assert phase_n - phase_p == pytest.approx(180.0, abs=1e-9)
    assert lines[".ic"] == ".ic v(outp)=1.2"
    tran = lines[".tran"].split()
    assert float(tran[2]) == pytest.approx(quad.run_end(f) - t, rel=1e-9) and tran[3] == "0"


def test_measure_of_a_window_takes_its_start(tmp_path, case):
    # the window of quad_b from 43 output periods on, its time counted from there
    t_restart = (quad.SETTLE - quad.RUN_IN) * 2 / quad.FIN
    lines = case("quad_b").read_text().splitlines()
    kept = [" ".join([f"{float(ln.split()[0]) - t_restart:.15e}"] + ln.split()[1:])
            for ln in lines[1:] if ln.strip() and float(ln.split()[0]) >= t_restart]
    (tmp_path / "wave.txt").write_text("\n".join([lines[0]] + kept) + "\n")
    whole = quad.analyse(sr.read_wrdata(case("quad_b"), COLS), VDD)
    window = quad.measure(tmp_path, VDD, shift=t_restart)
    assert window["quad_err"] == pytest.approx(whole["quad_err"], abs=1e-6)
    assert window["duty"] == pytest.approx(whole["duty"], abs=1e-6)
    with pytest.raises(sr.SimError):
        quad.measure(tmp_path, VDD)                         # the window alone holds no edge after 45 periods


def test_mismatch_probes_and_their_comparison():
    netlist = "\n".join([".subckt cmlbuf a b", "XM1 d g s b sg13_lv_nmos w=1u l=1u", "XR1 a b rppd w=1u l=1u",
                         "XM2 d g s b sg13_lv_nmos w=1u l=1u", ".ends",
                         ".subckt quadgen a b", "XMA d g s b sg13_lv_pmos w=1u l=1u",
                         "XMZ d g s b sg13_lv_nmos w=1u l=1u", ".ends"])
    assert quad.mismatch_probes(netlist) == ["@n.xbufq.xm1.nsg13_lv_nmos[delvto]",
                                             "@n.xbufq.xm2.nsg13_lv_nmos[delvto]",
                                             "@n.xquad.xma.nsg13_lv_pmos[delvto]",
                                             "@n.xquad.xmz.nsg13_lv_nmos[delvto]"]
    with pytest.raises(sr.SimError):
        quad.mismatch_probes(netlist.replace(".subckt quadgen", ".subckt other"))
    a = {"mm_0": 2.27e-3, "mm_1": -6.9e-4}
    assert quad.same_mismatch(a, dict(a), 2)
    assert not quad.same_mismatch(a, dict(a, mm_1=-6.8e-4), 2)
    with pytest.raises(KeyError):
        quad.same_mismatch(a, {"mm_0": 2.27e-3}, 2)
