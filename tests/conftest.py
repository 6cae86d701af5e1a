# ======================================================================================================================
# conftest.py  Shared set-up of the measurement tests
# ======================================================================================================================
import sys
from pathlib import Path

import pytest

TESTS = Path(__file__).resolve().parent
CASES = TESTS / "cases"
sys.path.insert(0, str(TESTS.parent / "benches"))
sys.path.insert(0, str(CASES))


@pytest.fixture
def case():
    """case('name') -> the path of tests/cases/name.txt (which must exist: a missing case is a failure)."""
    def path(name):
        p = CASES / f"{name}.txt"
        assert p.exists(), f"{p} is missing: run python3 tests/cases/make_cases.py"
        return p
    return path


@pytest.fixture
def wave(case):
    """wave('name', [columns]) -> read_wrdata of tests/cases/name.txt."""
    import spicerun
    return lambda name, cols=(): spicerun.read_wrdata(case(name), list(cols))
