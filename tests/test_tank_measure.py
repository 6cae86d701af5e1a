# ======================================================================================================================
# test_tank_measure.py  The tank's drive and bands on known answers
# ======================================================================================================================
import numpy as np
import pytest

import make_cases as mc
import spicerun as sr
import tank
from measure import MeasureError

F0 = 4.0e9          # band 0 at VMID in the made-up table
STEP = 55e6         # Hz a band code
KVCO = 400e6        # Hz/V, the same in every band
AMP = 0.17


@pytest.fixture
def at_ss(monkeypatch, tmp_path):
    monkeypatch.setenv("CORNER", "ss")
    for name in ("SIGNOFF_CORNER", "SIGNOFF_VDD", "SIGNOFF_TEMP", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return 1.14


def made_up_table(vdd):
    points = tank.ac_points(vdd)
    vmid = (points[0] + points[-1]) / 2
    table = np.array([[F0 - STEP * b + KVCO * (v - vmid) for v in points] for b in range(8)])
    return points, table, vmid


def sine_run(freq, t_end, amp=AMP, steps=64):
    t = np.arange(int(round(6e-9 * freq * steps)) + 1) / (freq * steps)
    t = t_end - t[::-1]
    s = amp * np.sin(2 * np.pi * freq * t)
    return {"time": t, "v(outp)": 1.14 + s, "v(outn)": 1.14 - s}


def fake_runs(vdd, offset, slip=5e-3, record=None):
    """Runs from a preset amplitude that land `offset` above the made-up table, VTUNE `slip` above VCP."""
    points, table, vmid = made_up_table(vdd)

    def runs(specs, folder):
        out = {}
        for band, te, vcp in specs:
            vtune = vcp + slip
            f = F0 - STEP * band + KVCO * (vtune - vmid) + offset
            if record is not None:
                record.append((band, vcp))
            out[(band, te, vcp)] = ({"f": f, "vtune": vtune}, sine_run(f, 22e-9), 22e-9)
        return out
    return runs


# ---------------------------------------------------------------- resistance
def test_resistance_is_half_the_tanks_loss():
    # gtank -5.147 mS with gm 21.69 mS: Rp,diff = 1 / 5.698 mS = 175.5 ohm, 87.7 ohm a side
    assert tank.resistance_from(-5.146928e-3, 21.690744e-3) == pytest.approx(87.743, abs=1e-3)
    assert tank.resistance_from(0.0, 20e-3) == pytest.approx(50.0)
    with pytest.raises(MeasureError):
        tank.resistance_from(-12e-3, 20e-3)
    with pytest.raises(MeasureError):
        tank.resistance_from(float("nan"), 20e-3)


# ---------------------------------------------------------------- landing on the table
def test_place_finds_the_band_and_vtune(at_ss):
    points, table, vmid = made_up_table(at_ss)
    # band 2 is 15 MHz above the channel at VMID and band 3 40 MHz below
    band, vtune, _ = tank.place(points, table, 0.0)
    assert band == 2 and vtune == pytest.approx(vmid - 15e6 / KVCO, abs=1e-6)
    # 20 MHz more in every band puts band 3 nearer
    band, vtune, _ = tank.place(points, table, 20e6)
    assert band == 3 and vtune == pytest.approx(vmid + 20e6 / KVCO, abs=1e-6)


def test_place_refuses_a_garbled_or_unreachable_table(at_ss):
    points, table, _ = made_up_table(at_ss)
    with pytest.raises(MeasureError):
        tank.place(points, table[:7], 0.0)
    bad = table.copy()
    bad[4, 2] = np.nan
    with pytest.raises(MeasureError):
        tank.place(points, bad, 0.0)
    falling = table[:, ::-1]
    with pytest.raises(MeasureError):
        tank.place(points, falling, 0.0)
    with pytest.raises(MeasureError):
        tank.place(points, table + 1e9, 0.0)          # every band far above the channel


def test_place_follows_a_band_that_turns_over(at_ss):
    # the resonance table of ss at -40 C and 1.14 V, band 0: a step between the third and fourth points and
    # flat above, where a cubic through the five points falls at both ends
    points = np.linspace(0.25, 0.89, 5)
    row = np.array([3.769858e9, 3.826561e9, 3.896128e9, 4.012564e9, 4.018923e9])
    fit = tank.band_fit(points, row)
    assert [float(fit(v)) for v in points] == pytest.approx(list(row), rel=1e-12)
    grid = np.linspace(points[0], points[-1], 200)
    assert np.all(np.diff(fit(grid)) > 0)
    v = tank.vtune_at(fit, 3.875e9, points[0], points[-1])
    assert points[1] < v < points[2] and float(fit(v)) == pytest.approx(3.875e9, abs=1.0)
    with pytest.raises(MeasureError):
        tank.vtune_at(fit, 4.1e9, points[0], points[-1])
    flat = row.copy()
    flat[-1] = flat[-2]
    with pytest.raises(MeasureError):
        tank.band_fit(points, flat)


def test_drive_moves_the_run_by_the_measured_offset(at_ss, monkeypatch):
    tried = []
    monkeypatch.setattr(tank, "ac_table", lambda vdd: made_up_table(vdd)[:2])
    monkeypatch.setattr(tank, "preset_runs", fake_runs(at_ss, 12e6, record=tried))
    monkeypatch.setattr(tank, "resistance", lambda: 87.7)
    d = tank.drive()
    _, _, vmid = made_up_table(at_ss)
    # first run on the table 14 MHz high, the second 12 MHz lower on the band and 5 mV lower for the slip
    assert tried[0] == (2, pytest.approx(vmid - 15e6 / KVCO))
    assert tried[1] == (2, pytest.approx(vmid - 27e6 / KVCO - 5e-3))
    assert d["runs"] == 2 and d["band"] == 2
    assert d["freq"] == pytest.approx(tank.CHANNEL, abs=1.0)
    assert d["vtune"] == pytest.approx(vmid - 27e6 / KVCO, abs=1e-9)
    assert d["offset"] == pytest.approx(12e6, abs=1.0)
    assert d["amp"] == pytest.approx(AMP, rel=2e-3) and d["res"] == 87.7


def test_drive_follows_the_band_search_to_the_next_band(at_ss, monkeypatch):
    monkeypatch.setattr(tank, "ac_table", lambda vdd: made_up_table(vdd)[:2])
    monkeypatch.setattr(tank, "preset_runs", fake_runs(at_ss, 20e6, slip=0.0))
    monkeypatch.setattr(tank, "resistance", lambda: 87.7)
    d = tank.drive()
    assert d["band"] == 3 and d["runs"] == 2
    assert d["freq"] == pytest.approx(tank.CHANNEL, abs=1.0)


def test_drive_that_never_lands_fails(at_ss, monkeypatch):
    points, table, vmid = made_up_table(at_ss)

    def stuck(specs, folder):
        return {s: ({"f": tank.CHANNEL + 30e6, "vtune": s[2]}, sine_run(tank.CHANNEL + 30e6, 22e-9), 22e-9)
                for s in specs}
    monkeypatch.setattr(tank, "ac_table", lambda vdd: (points, table))
    monkeypatch.setattr(tank, "preset_runs", stuck)
    monkeypatch.setattr(tank, "resistance", lambda: 87.7)
    with pytest.raises(sr.SimError, match="no run within"):
        tank.drive()


def test_fastest_band_is_the_higher_mode_referred_to_the_window_top(at_ss, monkeypatch):
    _, hi = tank.vco.window(at_ss)
    top = {1: 4.0836e9, 0: 4.0757e9}

    def runs(specs, folder):
        # VTUNE settles 8 mV above VCP; referred back along the band, f at the window's top is top[te]
        return {(b, te, v): ({"f": top[te] + KVCO * (v + 8e-3 - hi), "vtune": v + 8e-3}, None, 22e-9)
                for b, te, v in specs}
    monkeypatch.setattr(tank, "preset_runs", runs)
    assert tank.fastest_band() == pytest.approx(4.0836e9, abs=1.0)
    top[0] = 4.1e9
    assert tank.fastest_band() == pytest.approx(4.1e9, abs=1.0)


# ---------------------------------------------------------------- decks
def test_resonance_deck_steps_every_band_and_point(at_ss):
    points = tank.ac_points(at_ss)
    text = tank.ac_deck(at_ss, points)
    assert text.count("\nac lin ") == 8 * tank.AC_POINTS
    assert "meas ac fres_7_4 when y74=0 cross=1" in text
    # band 5: B0 and B2 high
    i = text.index("meas ac fres_4_4")
    block = text[i:text.index("meas ac fres_5_0")]
    assert "alter vb0 dc = 1.14" in block and "alter vb1 dc = 0" in block and "alter vb2 dc = 1.14" in block
    assert "Ipre" not in text and "Iacp 0 outp dc 0 ac 1" in text


def test_without_mismatch_switches_every_kit_device_once():
    text = "\n".join([
        ".lib /models/cornerMOSlv.lib mos_ss_mismatch",
        "XM1 d g s b sg13_lv_nmos w=2u l=0.5u $ pair",
        "XR1 a b 0 rppd w=0.5u l=38u b=0 ; note",
        "XC1 a 0 cap_cmim w=8u l=8u mm_ok=0",
        "Xcoil outp outn ctap coil",
        "R1 a b 1k"])
    lines = tank.without_mismatch(text).splitlines()
    assert lines[0] == ".lib /models/cornerMOSlv.lib mos_ss_mismatch"
    assert lines[1] == "XM1 d g s b sg13_lv_nmos w=2u l=0.5u mm_ok=0 $ pair"
    assert lines[2] == "XR1 a b 0 rppd w=0.5u l=38u b=0 mm_ok=0 ; note"
    assert lines[3].count("mm_ok") == 1
    assert lines[4:] == ["Xcoil outp outn ctap coil", "R1 a b 1k"]


def test_a_signoff_netlist_without_the_vco_cells_fails(at_ss, monkeypatch, tmp_path):
    header = tmp_path / "header.sp"
    header.write_text("* header\n")
    netlist = tmp_path / "netlist.sp"
    full = sr.netlist_text(["cmlbuf", "quadgen", "vco", "coil", "lf"])
    netlist.write_text(sr.netlist_text(["cmlbuf", "quadgen"]))
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    with pytest.raises(sr.SimError, match="no vco, coil, lf"):
        tank.check_cells()
    netlist.write_text(full)
    tank.check_cells()


# ---------------------------------------------------------------- waveform figures
def test_side_amplitudes_of_a_known_tank(wave):
    d = wave("quad_tank", ["v(outp)", "v(outn)"])
    f = mc.QUAD_TANK_F
    g = 1 + mc.QUAD_TANK_GROWTH
    # the last 8 periods lie after the step in amplitude
    a = tank.side_amplitudes(d, f, 29.5 / f, span=8 / f)
    assert a == pytest.approx([g * x for x in mc.QUAD_TANK_AMP], rel=2e-3)


def test_fundamental_of_known_sines(wave):
    w = wave("sine", ["v(outp)", "v(outn)"])
    t = w["time"]
    f = mc.SINE_F
    # whole periods of f between 2 and 22 ns; linear interpolation of 40 samples a cycle reads 0.2 % low
    a = tank.fundamental(t, w["v(outp)"], f, 2 / f, 22 / f)
    assert a == pytest.approx([mc.SINE_A, 0, 0], abs=3e-3 * mc.SINE_A)
    b = tank.fundamental(t, w["v(outn)"], mc.SINE_F2, 2 / f, 22 / f)
    assert b == pytest.approx([mc.SINE_A2, 0, 0], abs=3e-3 * mc.SINE_A)
    # outp seen from half its frequency is all second harmonic
    c = tank.fundamental(t, w["v(outp)"], mc.SINE_F2, 2 / f, 22 / f)
    assert c == pytest.approx([0, mc.SINE_A, 0], abs=3e-3 * mc.SINE_A)


def test_fundamental_needs_whole_periods_inside_the_waveform(wave):
    w = wave("sine", ["v(outp)"])
    t, f = w["time"], mc.SINE_F
    with pytest.raises(MeasureError):
        tank.fundamental(t, w["v(outp)"], f, 2 / f, 3.5 / f)
    with pytest.raises(MeasureError):
        tank.fundamental(t, w["v(outp)"], f, 10 / f, 40 / f)
    with pytest.raises(MeasureError):
        tank.fundamental(t, w["v(outp)"], 0.0, 2 / f, 22 / f)
    bad = w["v(outp)"].copy()
    bad[100] = np.nan
    with pytest.raises(MeasureError):
        tank.fundamental(t, bad, f, 2 / f, 22 / f)


def test_tank_figures(wave):
    d = wave("quad_tank", ["v(outp)", "v(outn)"])
    f = mc.QUAD_TANK_F
    r = tank.tank_figures(d, 29 / f, 20 / f)
    g = 1 + mc.QUAD_TANK_GROWTH / 2                      # mean growth over the window
    ap, an = mc.QUAD_TANK_AMP
    assert r["freq"] == pytest.approx(f, rel=1e-5)
    assert r["amp_p"] == pytest.approx(ap * g, rel=2e-3)
    assert r["amp_n"] == pytest.approx(an * g, rel=2e-3)
    assert r["amp"] == pytest.approx((ap + an) / 2 * g, rel=2e-3)
    # the smaller side has the larger harmonics
    assert r["h2_dbc"] == pytest.approx(20 * np.log10(mc.QUAD_TANK_H2 / (an * g)), abs=0.1)
    assert r["h3_dbc"] == pytest.approx(20 * np.log10(mc.QUAD_TANK_H3 / an), abs=0.1)
    assert r["cm"] == pytest.approx(mc.QUAD_TANK_CM, abs=2e-4)
    assert r["drift_pct"] == pytest.approx(100 * mc.QUAD_TANK_GROWTH, abs=0.02)


def test_tank_figures_of_a_short_or_garbled_run_fail(wave):
    d = wave("quad_tank", ["v(outp)", "v(outn)"])
    f = mc.QUAD_TANK_F
    with pytest.raises(MeasureError):
        tank.tank_figures(d, 40 / f, 20 / f)
    bad = dict(d)
    bad["v(outn)"] = d["v(outn)"].copy()
    bad["v(outn)"][700] = np.inf
    with pytest.raises(MeasureError):
        tank.tank_figures(bad, 29 / f, 20 / f)


# ---------------------------------------------------------------- drive shared in a signoff run
KNOWN = dict(band=2, runs=1, vcp=0.62, vtune=0.625, freq=3.876e9, amp=0.1731, amp_p=0.1720, amp_n=0.1742,
             res=87.74, offset=4e6)


@pytest.fixture
def in_signoff_run(monkeypatch, tmp_path):
    """A signoff run's folder under a made-up project root, with a sample's header and the drive's cells."""
    cells = sr.netlist_text(["vco", "coil", "lf", "cmlbuf", "quadgen"])
    monkeypatch.setattr(sr, "ROOT", tmp_path)
    run = tmp_path / "build" / "signoff" / "baztailpll.sim.quad"
    sample = run / "spec" / "quad" / "ss_s3"
    sample.mkdir(parents=True)
    header = tmp_path / "header.sp"
    header.write_text(".lib models mos_ss_mismatch\n.option seed=3\n.temp 27\n")
    netlist = tmp_path / "netlist.sp"
    netlist.write_text(cells)
    monkeypatch.setenv("SIGNOFF_CORNER", "ss")
    for name in ("SIGNOFF_VDD", "SIGNOFF_TEMP"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("SIGNOFF_NETLIST", str(netlist))
    monkeypatch.setenv("SIGNOFF_DIR", str(sample))
    calls = []
    monkeypatch.setattr(tank, "drive", lambda: calls.append(1) or tank.Drive(KNOWN))
    return run, header, netlist, calls


def test_shared_folder_is_the_signoff_runs_own(in_signoff_run, monkeypatch, tmp_path):
    run = in_signoff_run[0]
    assert tank.shared_folder() == run.resolve()
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "elsewhere"))
    assert tank.shared_folder() is None
    monkeypatch.delenv("SIGNOFF_HEADER")
    monkeypatch.setenv("SIGNOFF_DIR", str(run / "spec"))
    assert tank.shared_folder() is None


def test_the_first_run_measures_and_the_next_reads(in_signoff_run, monkeypatch):
    run, header, _, calls = in_signoff_run
    d, source = tank.shared_drive()
    assert d == KNOWN and len(calls) == 1 and source.startswith("measured")
    # the next sample differs in its title and seed, as signoff writes them
    header.write_text("* ss sample 4\n.lib models mos_ss_mismatch\n.option seed=4 \n.temp 27\n")
    again, source = tank.shared_drive()
    assert again == KNOWN and len(calls) == 1 and source.startswith("read from")
    assert type(again["band"]) is int and again["amp"] == pytest.approx(0.1731, abs=0)
    assert set(tank.read_shared(run / tank.SHARED_FILE)) == {tank.drive_key()}


def test_another_point_or_netlist_measures_again(in_signoff_run, monkeypatch):
    run, header, netlist, calls = in_signoff_run
    first = tank.drive_key()
    tank.shared_drive()
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    assert tank.drive_key() != first and tank.drive_key().startswith("ss_-40C_1.14V ")
    tank.shared_drive()
    assert len(calls) == 2
    monkeypatch.delenv("SIGNOFF_TEMP")
    header.write_text(".lib models mos_ss_mismatch\n.option seed=3\n.temp 28\n")
    assert tank.drive_key() != first
    header.write_text(".lib models mos_ss_mismatch\n.option seed=3\n.temp 27\n")
    assert tank.drive_key() == first
    netlist.write_text(netlist.read_text().replace(".subckt lf ", ".subckt lf  ", 1))
    assert tank.drive_key() != first
    # quadgen is no part of the drive
    netlist.write_text(netlist.read_text().replace(".subckt lf  ", ".subckt lf ", 1) + "* quadgen moved\n")
    assert tank.drive_key() == first
    assert len(tank.read_shared(run / tank.SHARED_FILE)) == 2


def test_a_point_measures_holding_its_own_lock_only(in_signoff_run, monkeypatch):
    import fcntl
    run = in_signoff_run[0]
    seen = []

    def free(path):
        with open(path, "w") as f:
            try:
                fcntl.flock(f, fcntl.LOCK_EX | fcntl.LOCK_NB)
            except BlockingIOError:
                return False
            fcntl.flock(f, fcntl.LOCK_UN)
            return True

    def measuring():
        locks = sorted(run.glob(tank.SHARED_FILE + ".*.lock"))
        seen.append((free(run / (tank.SHARED_FILE + ".lock")), [free(x) for x in locks]))
        return tank.Drive(KNOWN)

    monkeypatch.setattr(tank, "drive", measuring)
    tank.shared_drive()
    monkeypatch.setenv("SIGNOFF_TEMP", "-40")
    tank.shared_drive()
    # the file's lock is free while a drive is measured, and so is the point lock of the point measured before
    assert seen[0] == (True, [False])
    assert seen[1][0] is True and sorted(seen[1][1]) == [False, True]
    assert len(tank.read_shared(run / tank.SHARED_FILE)) == 2


@pytest.mark.parametrize("text", ["{not json", "[1, 2]", '{"k": {"band": 2}}',
                                  '{"k": ' + str(dict(KNOWN, amp=float("nan"))).replace("'", '"') + "}",
                                  '{"k": ' + str(dict(KNOWN, band=2.5)).replace("'", '"') + "}",
                                  '{"k": ' + str(dict(KNOWN, res=-87.7)).replace("'", '"') + "}"])
def test_a_garbled_shared_file_fails_and_is_not_used(in_signoff_run, text):
    run, _, _, calls = in_signoff_run
    (run / tank.SHARED_FILE).write_text(text)
    with pytest.raises(sr.SimError, match="shared drive file"):
        tank.shared_drive()
    assert calls == []


def test_stand_alone_measures_at_the_point(at_ss, monkeypatch):
    monkeypatch.setattr(tank, "drive", lambda: tank.Drive(KNOWN))
    d, source = tank.shared_drive()
    assert d == KNOWN and source == "measured at this point"
