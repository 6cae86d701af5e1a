# ======================================================================================================================
# test_top_op_measure.py  Open-loop figures of benches/top_op.py
# ======================================================================================================================
import pytest

import make_cases as mc
import spicerun as sr
import top_op
from measure import MeasureError

VDD = 1.2


def test_known_open_loop_point(wave):
    w = wave("top_open", ["v(outp)", "v(outn)", "v(fb)", "i(vdd)"])
    f, ratio, periods, power = top_op.open_loop_figures(w, VDD)
    assert f == pytest.approx(mc.TOP_F, rel=1e-6)
    assert ratio == 31
    assert periods == 2

    # only the -10 mA after 16 ns lies between the counted FB edges
    assert power == pytest.approx(-VDD * mc.TOP_IVDD[2], rel=1e-6)


def test_ratio_change_fails(wave):
    w = wave("top_open_slip", ["v(outp)", "v(outn)", "v(fb)", "i(vdd)"])
    with pytest.raises(MeasureError, match="not steady"):
        top_op.open_loop_figures(w, VDD)


def test_missing_feedback_fails(wave):
    w = wave("top_open", ["v(outp)", "v(outn)", "v(fb)", "i(vdd)"])
    w["v(fb)"] = 0 * w["v(fb)"]
    with pytest.raises(MeasureError):
        top_op.open_loop_figures(w, VDD)


def test_missing_column_fails(case):
    with pytest.raises(sr.SimError):
        sr.read_wrdata(case("sine"), ["v(outp)", "v(outn)", "v(fb)", "i(vdd)"])


def test_deck_edits_refuse_a_changed_deck():
    body = "Vdd vdd 0 1.2\n.control\ntran 1p 44n\n" + top_op.WAVES + "\n.endc\n"
    assert top_op.tran_body(body).count("i(vdd)") == 1
    assert "tran" not in top_op.op_body(body)
    with pytest.raises(sr.SimError):
        top_op.tran_body(body.replace("wrdata open.dat", "wrdata other.dat"))
    with pytest.raises(sr.SimError):
        top_op.op_body(body.replace(".control", ""))


# ------------------------------------------------------------------------------------------------------------------
# the bias block's nodeset in pll_top decks
# ------------------------------------------------------------------------------------------------------------------
def test_a_pll_top_deck_gets_the_bias_nodeset(monkeypatch):
    monkeypatch.setattr(sr, "bias_nodeset", lambda: ".nodeset v(xtop.xbias.vn)=0.5")
    text = sr.deck("Vdd vdd 0 1.2\n", pll_top=True)
    assert ".nodeset v(xtop.xbias.vn)=0.5" in text


def test_a_body_with_its_own_nodeset_keeps_it_alone(monkeypatch):
    def refuse():
        raise AssertionError("the bias block's point was asked for")
    monkeypatch.setattr(sr, "bias_nodeset", refuse)
    text = sr.deck("Vdd vdd 0 1.2\n.nodeset v(xtop.vmid)=0.6\n", pll_top=True)
    assert text.count(".nodeset") == 1


def test_a_deck_without_pll_top_gets_no_nodeset(monkeypatch):
    monkeypatch.setattr(sr, "bias_nodeset", lambda: ".nodeset v(xtop.xbias.vn)=0.5")
    assert ".nodeset" not in sr.deck("Vdd vdd 0 1.2\n")
