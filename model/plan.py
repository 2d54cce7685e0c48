# ------------------------------------------------------------------------------------------
# plan.py  Top sweep level for the bench's coarse first pass
# ------------------------------------------------------------------------------------------
import math

import numpy as np

from model.pa import PaModel, compression_point
from model.signal import uplink_signal
from model.figures import EVM_BACKOFF_DB
from model.sweep import drive_dbm

PEAK_MARGIN_DB   = 2.0

# The coarse pass reads the 1 dB point up to 0.8 dB low, interpolating across its 4 dB levels,
# and the peak it predicts is low by as much, so the top gets this much more.
COARSE_ERROR_DB  = 1.0


def sweep_top_db(pin_dbm, pout_dbm, phase_deg, gain_db):
    """Top level in whole dB re D from coarse pin, pout, phase arrays and the AC gain_db."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    order = np.argsort(pin)
    pin, pout, phase = pin[order], pout[order], np.asarray(phase_deg, dtype=float)[order]

    # The AC gain is the small-signal reference because the coarse pass can start compressed.
    op1db = compression_point(pin, pout, small_signal_db=gain_db)
    if op1db is None:
        raise ValueError(f"the coarse points up to {pin[-1]:.2f} dBm never reach 1 dB "
                         f"compression below the AC gain {gain_db:.2f} dB")

    # Peak input at the EVM operating point
    model = PaModel(pin, pout, phase)
    signal = uplink_signal().samples
    power = np.abs(signal) ** 2
    peak_db = 10.0 * math.log10(np.max(power) / np.mean(power))
    average = model.drive_for_output(signal, op1db - EVM_BACKOFF_DB)

    top = average + peak_db + PEAK_MARGIN_DB + COARSE_ERROR_DB - drive_dbm(gain_db)
    return math.ceil(top)
