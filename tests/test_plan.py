# ------------------------------------------------------------------------------------------
# test_plan.py  Top sweep level from coarse points
# ------------------------------------------------------------------------------------------
import math

import numpy as np
import pytest

from conftest import rapp_evm_peak_db
from model.plan import COARSE_ERROR_DB, PEAK_MARGIN_DB, sweep_top_db


def coarse_points(analytic, levels, code=16):
    gain_db = analytic.RAPP[code]["gain_db"]
    pin = 4.0 - gain_db + np.asarray(levels, dtype=float)
    pout, phase = np.array([analytic.rapp(code, value) for value in pin]).T
    return pin, pout, (phase + 180.0) % 360.0 - 180.0, gain_db


@pytest.mark.parametrize("levels", [range(-20, 12, 2), (-4, 0, 4, 8, 12, 16)])
def test_top_from_coarse_points(analytic, signal, levels):
    expected = rapp_evm_peak_db(analytic, signal) + PEAK_MARGIN_DB + COARSE_ERROR_DB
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
