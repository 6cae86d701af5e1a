# ======================================================================================================================
# test_tspc_measure.py  Measurements of benches/tspc.py on known waveforms
# ======================================================================================================================
import numpy as np
import pytest

import make_cases as mc
import spicerun as sr
import tspc
from measure import MeasureError

PS = 1e-12
VDD = 1.2
COLS = ["v(fin)", "v(mod2)", "v(fo2)", "i(vdd)", "i(vfin)"]


def test_ratio_and_figures(wave):
    r = tspc.analyse(wave("tspc", COLS), mc.TSPC_F, 7, VDD)
    assert r["ok"], r["why"]
    assert r["counts"] == [15] * 7
    assert r["levels"] == pytest.approx((0.0, VDD), abs=1e-9)
    # FIN to MODOUT2 rising cycles through 190, 170, 180 ps: (least, largest)
    assert r["d_mod_r"] == pytest.approx((170 * PS, 190 * PS), abs=0.01 * PS)
    assert r["d_mod_f"] == pytest.approx((120 * PS, 120 * PS), abs=0.01 * PS)
    assert r["d_fo2_r"] == pytest.approx((100 * PS, 110 * PS), abs=0.01 * PS)
    assert r["edges"]["v(fo2)"] == pytest.approx((24 * PS, 40 * PS), abs=0.01 * PS)    # 0.8 x 30, 50 ps
    assert r["edges"]["v(mod2)"] == pytest.approx((48 * PS, 16 * PS), abs=0.01 * PS)   # 0.8 x 60, 20 ps
    # MODOUT2 edges 5..8 (the first after five output periods) rise 180, 190, 170, 180 ps after a FIN edge
    # and fall 2 periods + 120 ps after it
    assert r["mod_width"] == pytest.approx(1000 * PS + 120 * PS - 180 * PS, abs=0.01 * PS)
    assert r["p_vdd"] == pytest.approx(240e-6, rel=1e-9)
    # 6 fC a FIN rising edge, 105 edges in the window from MODOUT2 edge 5 (180 ps) to edge 12 (190 ps)
    span = 105 / mc.TSPC_F + 10 * PS
    assert r["c_fin"] == pytest.approx(105 * 6e-15 / (span * mc.TSPC_F) / VDD, rel=1e-6)


def test_wrong_code_fails(wave):
    r = tspc.analyse(wave("tspc", COLS), mc.TSPC_F, 6, VDD)
    assert not r["ok"] and "expected 14" in r["why"]


def test_low_level_fails(wave):
    d = wave("tspc", COLS)
    d["v(mod2)"] = d["v(mod2)"] * 0.75 + 0.15     # 0.15 .. 1.05 V: not full at either end
    r = tspc.analyse(d, mc.TSPC_F, 7, VDD)
    assert not r["ok"] and "not full" in r["why"]


def test_few_edges_or_garbled_fail(wave):
    d = wave("tspc", COLS)
    cut = {k: v[d["time"] < 60e-9] for k, v in d.items()}
    r = tspc.analyse(cut, mc.TSPC_F, 7, VDD)
    assert not r["ok"] and "rising edges" in r["why"]
    bad = dict(d)
    bad["v(fin)"] = d["v(fin)"].copy()
    bad["v(fin)"][7] = np.nan
    with pytest.raises(MeasureError):
        tspc.analyse(bad, mc.TSPC_F, 7, VDD)
    with pytest.raises(KeyError):
        tspc.analyse({k: v for k, v in d.items() if k != "i(vfin)"}, mc.TSPC_F, 7, VDD)


def test_width_when_modout2_starts_high(wave):
    # MODOUT2 high from the start until 1 ns (a TSPC output may come up high): one extra falling edge before the
    # first rise must not pair each rise with the previous pulse's fall (it did: the width came out negative)
    d = wave("tspc", COLS)
    d["v(mod2)"] = np.where(d["time"] < 0.98e-9, VDD, d["v(mod2)"])
    d["v(mod2)"] = np.where((d["time"] >= 0.98e-9) & (d["time"] < 1.02e-9),
                            VDD * (1.02e-9 - d["time"]) / 0.04e-9, d["v(mod2)"])
    r = tspc.analyse(d, mc.TSPC_F, 7, VDD)
    assert r["mod_width"] == pytest.approx(1000 * PS + 120 * PS - 180 * PS, abs=0.01 * PS)


def test_glitches_at_start_are_not_counted(wave):
    # two 40 ps pulses on MODOUT2 before its first real edge, as the chain can give when it starts from 0 V;
    # counted as output periods they would open the window three edges early
    d = wave("tspc", COLS)
    t = d["time"]
    glitch = np.zeros_like(t)
    for start in (0.55e-9, 0.75e-9):
        glitch = np.maximum(glitch, np.interp(t, [start, start + 10 * PS, start + 30 * PS, start + 40 * PS],
                                              [0, VDD, VDD, 0], left=0, right=0))
    d["v(mod2)"] = np.maximum(d["v(mod2)"], glitch)
    r = tspc.analyse(d, mc.TSPC_F, 7, VDD)
    assert r["ok"], r["why"]
    assert r["counts"] == [15] * 7
    assert r["mod_width"] == pytest.approx(1000 * PS + 120 * PS - 180 * PS, abs=0.01 * PS)


def test_a_deck_shared_by_two_keys_runs_once(monkeypatch, tmp_path):
    decks = []
    monkeypatch.setattr(sr, "run_many", lambda jobs: decks.extend(folder.name for _, folder, _, _ in jobs))
    monkeypatch.setattr(sr, "read_wrdata", lambda path, cols: {"tag": path.parent.name})
    monkeypatch.setattr(tspc, "analyse", lambda d, freq, code, vdd: {"ok": True, "tag": d["tag"]})
    out = {}
    tspc.run_keys([("codes", 2.3e9, 7), ("power", 2.0e9, 7), ("slow", 2.3e9, 7), ("sweep", 2.3e9, 7)],
                  VDD, tmp_path, out)
    assert decks == ["codes_2.30_7", "power_2.00_7", "slow_2.30_7"]
    assert out[("sweep", 2.3e9, 7)]["tag"] == "codes_2.30_7"

    # a later batch reuses the earlier runs and runs only its new deck
    tspc.run_keys([("sweep", 2.0e9, 7), ("sweep", 2.1e9, 7)], VDD, tmp_path, out)
    assert decks[3:] == ["sweep_2.10_7"]
    assert out[("sweep", 2.0e9, 7)]["tag"] == "power_2.00_7"
    assert out[("slow", 2.3e9, 7)]["tag"] == "slow_2.30_7"


def test_the_sweep_holds_the_power_and_code_frequencies_exactly():
    assert len(tspc.SWEEP) == 36 and tspc.SWEEP[0] == 1.5e9 and tspc.SWEEP[-1] == 5.0e9
    assert 2.0e9 in tspc.SWEEP and 2.3e9 in tspc.SWEEP
    assert all(b - a == 1e8 for a, b in zip(tspc.SWEEP, tspc.SWEEP[1:]))
