# ======================================================================================================================
# test_model_bench.py  Lock-time figures read from model/lock.py
# ======================================================================================================================
import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import model_bench as mb  # noqa: E402

GOOD = "lock.py: running\nlock_filter_us = 11.250\nlock_fallback_us = 12.500\n"


def test_lock_figures_known_answer():
    assert mb.parse_lock(GOOD) == {"lock_filter_us": 11.25, "lock_fallback_us": 12.5}


@pytest.mark.parametrize("text", [
    "lock_filter_us = 11.250\n",
    GOOD + "lock_filter_us = 13.0\n",
    GOOD.replace("12.500", "nan"),
    GOOD.replace("12.500", "-1.0"),
    GOOD.replace("12.500", "twelve"),
    "",
])
def test_missing_or_garbled_lock_figures_fail(text):
    with pytest.raises(mb.lp.ModelError):
        mb.parse_lock(text)


def test_lock_run_on_figures_without_every_band_fails(tmp_path):
    blocks = json.loads((ROOT / "tests" / "cases" / "logic_blocks_tt.json").read_text())
    blocks["vco"]["f_hz"]["fallback"][6] = None
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(blocks))
    with pytest.raises(mb.lp.ModelError):
        mb.lock_times(path, tmp_path / "lock")


def test_lock_run_on_a_garbled_file_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text("{\"corner\": \"tt\",")
    with pytest.raises(mb.lp.ModelError):
        mb.lock_times(path, tmp_path / "lock")
