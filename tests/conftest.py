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


requires_ngspice = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")
