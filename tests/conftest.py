# ------------------------------------------------------------------------------------------
# conftest.py  Shared paths and fixtures of the model tests
# ------------------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.signal import uplink_signal  # noqa: E402
from model.sweep import read_sweep  # noqa: E402


@pytest.fixture(scope="session")
def cases():
    return CASES


@pytest.fixture(scope="session")
def analytic():
    """The script that wrote tests/cases, for its analytic curves."""
    spec = importlib.util.spec_from_file_location("make_cases", CASES / "make_cases.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


@pytest.fixture(scope="session")
def signal():
    return uplink_signal()


@pytest.fixture(scope="session")
def good():
    return read_sweep(CASES / "sweep_good.csv")
