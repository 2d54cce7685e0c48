# ------------------------------------------------------------------------------------------
# conftest.py  Shared paths and fixtures of the model tests
# ------------------------------------------------------------------------------------------
import importlib.util
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.figures import EVM_BACKOFF_DB  # noqa: E402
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


# ------------------------------------------------------------------------------------------
# Rapp curves of tests/cases
# ------------------------------------------------------------------------------------------
def rapp_op1db(analytic, code, compression_db=1.0):
    """Output power where a code's Rapp curve is compression_db below its small-signal gain."""
    curve = analytic.RAPP[code]
    ratio = (10 ** (compression_db * curve["smooth"] / 10) - 1) ** (1 / curve["smooth"])
    return curve["psat_dbm"] + 10 * np.log10(ratio) - compression_db


def rapp_evm_peak_db(analytic, signal, code=16):
    """Test signal's peak input above D at the EVM point, from the Rapp curve alone."""
    curve = analytic.RAPP[code]
    target = rapp_op1db(analytic, code) - EVM_BACKOFF_DB
    power = np.abs(signal.samples) ** 2
    with np.errstate(divide="ignore"):
        level_db = 10 * np.log10(power)

    def excess(average):
        linear = level_db + average + curve["gain_db"]
        shrink = 10 / curve["smooth"] * np.log10(
            1 + 10 ** ((linear - curve["psat_dbm"]) / 10 * curve["smooth"]))
        gain = curve["gain_db"] - shrink
        return average + 10 * np.log10(np.mean(power * 10 ** (gain / 10))) - target

    average = brentq(excess, -40.0, 0.0)
    return average + np.max(level_db) - (4.0 - curve["gain_db"])
