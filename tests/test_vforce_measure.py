# ======================================================================================================================
# test_vforce_measure.py  Tests of the vforce bench's measurement
# ======================================================================================================================
import math

import pytest

import make_cases as mc
import spicerun as sr
import vforce


def test_deviations_and_worst():
    d, worst = vforce.deviations(mc.VFORCE_MEAS)
    assert d == pytest.approx([2e-3, 6e-3, 4e-3, 1e-3], abs=1e-12)
    assert worst == pytest.approx(6e-3, abs=1e-12)     # VTUNE 6 mV below VMID at the second count start


def test_worst_in_the_other_order():
    r = {"vt0": 0.608, "vm0": 0.6, "vt1": 0.599, "vm1": 0.6, "vt2": 0.6, "vm2": 0.603, "vt3": 0.6, "vm3": 0.6}
    d, worst = vforce.deviations(r)
    assert worst == pytest.approx(8e-3, abs=1e-12)     # first, above VMID


def test_missing_or_not_finite_measure_fails():
    r = dict(mc.VFORCE_MEAS)
    del r["vm3"]
    with pytest.raises(sr.SimError):
        vforce.deviations(r)
    r = dict(mc.VFORCE_MEAS, vt2=math.nan)
    with pytest.raises(sr.SimError):
        vforce.deviations(r)
