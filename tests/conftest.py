# ============================================================================
# conftest.py  Shared paths and markers of the tests
# ============================================================================

import shutil
from pathlib import Path

import pytest

ROOT   = Path(__file__).resolve().parents[1]
CASES  = ROOT / "tests" / "cases"
CORNER = "slow_1p08V_125C"
KIT    = "ihp-sg13g2"
LIBRARY = ROOT / "lib" / CORNER / "wireladder.lib"


@pytest.fixture
def ngspice():
    path = shutil.which("ngspice")
    assert path, "ngspice is not on PATH"
    return path
