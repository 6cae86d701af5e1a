# ======================================================================================================================
# test_cases.py  The waveform cases against their generator
# ======================================================================================================================
from pathlib import Path

import numpy as np
import pytest

import make_cases as mc

CASES = Path(__file__).resolve().parent / "cases"
CASE_FILES = sorted(p.name for p in CASES.glob("*.txt"))


def test_every_case_is_present():
    expect = {"edges.txt", "sine.txt"} | {f"{n}.txt" for n in list(mc.SETTLE) + list(mc.TEN) + list(mc.BAD)}
    expect |= {"pfd.txt", "tspc.txt", "vco_env.txt", "vco_bands.txt", "pump_force.txt", "pump_vwin.txt",
               "quad_tank.txt"}
    expect |= {f"{n}.txt" for n in list(mc.QUAD) + list(mc.DIV) + list(mc.PUMP_SWEEP) + list(mc.TOP)}
    assert set(CASE_FILES) == expect


@pytest.fixture(scope="module")
def fresh(tmp_path_factory):
    out = tmp_path_factory.mktemp("cases")
    mc.main(out)
    return out


@pytest.mark.parametrize("name", CASE_FILES)
def test_case_is_what_the_generator_writes(fresh, name):
    old, new = (CASES / name).read_text(), (fresh / name).read_text()
    if name.startswith("bad_"):
        assert old == new
        return
    assert old.splitlines()[0] == new.splitlines()[0]
    a, b = np.loadtxt(CASES / name, skiprows=1, ndmin=2), np.loadtxt(fresh / name, skiprows=1, ndmin=2)
    assert a.shape == b.shape
    assert np.allclose(a, b, rtol=1e-9, atol=1e-12)


@pytest.mark.parametrize("name", CASE_FILES)
def test_case_is_small_and_documented(name):
    assert (CASES / name).stat().st_size < 200_000
    assert name in (CASES / "README.md").read_text()
