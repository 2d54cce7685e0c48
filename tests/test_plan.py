# ------------------------------------------------------------------------------------------
# test_plan.py  Top sweep level from coarse points
# ------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest
from scipy.optimize import brentq

from model.plan import sweep_top_db


def coarse_points(analytic, levels, code=16):
    gain_db = analytic.RAPP[code]["gain_db"]
    pin = 4.0 - gain_db + np.asarray(levels, dtype=float)
    pout, phase = np.array([analytic.rapp(code, value) for value in pin]).T
    return pin, pout, (phase + 180.0) % 360.0 - 180.0, gain_db


def analytic_top(analytic, signal, code=16):
    """Top level straight from the Rapp curve, without fit or sweep points."""
    curve = analytic.RAPP[code]
    ratio = (10 ** (curve["smooth"] / 10) - 1) ** (1 / curve["smooth"])
    op1db = curve["psat_dbm"] + 10 * np.log10(ratio) - 1.0
    power = np.abs(signal.samples) ** 2
    with np.errstate(divide="ignore"):
        level_db = 10 * np.log10(power)

    def excess(average):
        pin = level_db + average
        linear = pin + curve["gain_db"]
        shrink = 10 / curve["smooth"] * np.log10(
            1 + 10 ** ((linear - curve["psat_dbm"]) / 10 * curve["smooth"]))
        return average + 10 * np.log10(np.mean(power * 10 ** ((linear - shrink - pin) / 10))) \
            - (op1db - 3.0)

    average = brentq(excess, -40.0, 0.0)
    return average + np.max(level_db) + 2.0 - (4.0 - curve["gain_db"])


@pytest.mark.parametrize("levels", [range(-20, 12, 2), (-4, 0, 4, 8, 12, 16)])
def test_top_from_coarse_points(analytic, signal, levels):
    expected = analytic_top(analytic, signal)
    assert 0.2 < expected - math.floor(expected) < 0.8
    top = sweep_top_db(*coarse_points(analytic, levels))
    assert isinstance(top, int)
    assert top == math.ceil(expected)


def test_small_signal_gain_is_the_ac_gain(analytic):
    # Points from level 0 up start 0.36 dB compressed. Against the lowest point the 1 dB
    # point would move up by about 1 dB and the top with it.
    full = sweep_top_db(*coarse_points(analytic, range(-20, 12, 2)))
    late = sweep_top_db(*coarse_points(analytic, range(0, 12, 2)))
    assert late == full


def test_points_in_any_order(analytic):
    pin, pout, phase, gain_db = coarse_points(analytic, range(-20, 12, 4))
    order = np.random.default_rng(3).permutation(len(pin))
    assert sweep_top_db(pin[order], pout[order], phase[order], gain_db) == \
        sweep_top_db(pin, pout, phase, gain_db)


def test_coarse_points_that_never_compress(analytic):
    pin, pout, phase, gain_db = coarse_points(analytic, range(-20, -8, 2))
    with pytest.raises(ValueError, match="never reach 1 dB"):
        sweep_top_db(pin, pout, phase, gain_db)
