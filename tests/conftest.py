import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
for folder in ("netlist", "weights", "benches", "tests/cases"):
    sys.path.insert(0, str(ROOT / folder))


@pytest.fixture(scope="session")
def root():
    return ROOT


@pytest.fixture
def ngspice_present():
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed, so the bench measurements cannot be checked")


requires_ngspice = pytest.mark.usefixtures("ngspice_present")
