# ======================================================================================================================
# test_model_plan.py  Loop filter sizing
# ======================================================================================================================
import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import loop_plan as lpl  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def rows():
    return lpl.cases(lpl.load([CASES / "model_blocks.json"]))


def test_elements_follow_the_ratios():
    r1, c1, c2, r3, c3 = lpl.elements(4e3, 5.0, 45.0, 15.0, 0.6e-12, 1.5e-12)
    assert 1 / (2 * np.pi * r1 * c1) == pytest.approx(lpl.FC_CENTRE / 5.0)
    assert c1 / c2 == pytest.approx(45.0)
    assert 1 / (2 * np.pi * r3 * (c3 + 1.5e-12)) == pytest.approx(15.0 * lpl.FC_CENTRE)
    assert c3 == 0.6e-12


def test_centred_puts_the_geometric_mean_on_the_centre():
    cases = rows()
    rc = lpl.centred(5.0, 45.0, 15.0, 0.6e-12, 1.5e-12, cases)
    fc = [e["fc"] for e in lpl.evaluate(rc, cases)]
    assert np.sqrt(min(fc) * max(fc)) == pytest.approx(lpl.FC_CENTRE, rel=2e-4)


def test_bw_margin_known_answers():
    assert lpl.bw_margin([{"fc": 1.0e6}, {"fc": 2.0e6}]) == pytest.approx(0.0, abs=1e-12)
    assert lpl.bw_margin([{"fc": 1.1e6}, {"fc": 1.8e6}]) == pytest.approx(np.log(1.1) / np.log(2))
    assert lpl.bw_margin([{"fc": 1.8e6}, {"fc": 1.1e6}]) == pytest.approx(np.log(1.1) / np.log(2))
    assert lpl.bw_margin([{"fc": 0.9e6}, {"fc": 1.5e6}]) < 0


def test_evaluate_scales_elements_by_the_corner():
    cases = rows()
    rc = lpl.centred(5.0, 45.0, 15.0, 0.6e-12, 1.5e-12, cases)
    base = lpl.evaluate(rc, cases)
    bigger = [dict(c, scale={k: (2.0 if k == "r1_ohm" else 1.0) for k in c["scale"]}) for c in cases]
    moved = lpl.evaluate(rc, bigger)
    assert all(m["fc"] > 1.5 * b["fc"] for m, b in zip(moved, base))


def test_sizing_needs_tt(tmp_path):
    b = json.loads((CASES / "model_blocks.json").read_text())
    b["corner"] = "ss"
    p = tmp_path / "ss.json"
    p.write_text(json.dumps(b))
    with pytest.raises(lpl.lp.ModelError):
        lpl.load([p])


def test_c1_over_c2_below_30_is_refused(monkeypatch, capsys):
    monkeypatch.setattr(sys, "argv", ["loop_plan.py", str(CASES / "model_blocks.json"), "--c-ratio", "20"])
    with pytest.raises(lpl.lp.ModelError):
        lpl.main()
