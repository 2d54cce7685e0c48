# ------------------------------------------------------------------------------------------
# test_evm.py  EVM from known constellations and through the demodulator
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from model.measure import evm_pct, signal_evm_pct
from model.signal import demodulate, modulate, uplink_signal

QPSK = np.array([1 + 1j, 1 - 1j, -1 + 1j, -1 - 1j]) / np.sqrt(2)


def balanced_qpsk(count=4000):
    return np.tile(QPSK, count // 4)


# ------------------------------------------------------------------------------------------
# Known constellations
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [0.1, 0.05j, -0.2 + 0.1j])
def test_known_offset(offset):
    # After the gain fit, an offset d on a zero-mean unit constellation leaves |d|/sqrt(1+|d|^2).
    reference = balanced_qpsk()
    expected = 100.0 * abs(offset) / np.sqrt(1.0 + abs(offset) ** 2)
    assert evm_pct(reference + offset, reference) == pytest.approx(expected, rel=1e-9)


def test_gain_and_rotation_are_fitted_out():
    reference = balanced_qpsk()
    assert evm_pct(0.3 * np.exp(0.7j) * reference, reference) < 1e-9


def test_error_on_alternate_symbols():
    # Magnitudes of 1.1 and 0.9 in turn leave 10 %/sqrt(1.01) after the fitted gain of 1/1.01
    reference = balanced_qpsk()
    measured = reference.copy()
    measured[::2] *= 1.1
    measured[1::2] *= 0.9
    assert evm_pct(measured, reference) == pytest.approx(10.0 / np.sqrt(1.01), rel=1e-9)


# ------------------------------------------------------------------------------------------
# Demodulator
# ------------------------------------------------------------------------------------------
def test_unshaped_signal_gives_back_its_symbols():
    signal = uplink_signal(slots=20, shaped=False)
    assert evm_pct(demodulate(signal.samples, signal), signal.symbols) < 1e-9


def test_shaped_signal_is_its_own_reference(signal):
    reference = demodulate(signal.samples, signal)
    assert evm_pct(demodulate(2.0j * signal.samples, signal), reference) < 1e-9
    assert evm_pct(reference, signal.symbols) > 1.0


def test_a_symbol_slip_is_caught(signal):
    reference = demodulate(signal.samples, signal)
    slipped = demodulate(np.roll(signal.samples, 137), signal)
    assert evm_pct(slipped, reference) > 50.0


# ------------------------------------------------------------------------------------------
# Test signal against the ideal QPSK points
# ------------------------------------------------------------------------------------------
@pytest.mark.parametrize("offset", [0.1, -0.05j, 0.2 - 0.1j])
def test_signal_evm_of_a_known_offset(offset):
    # Ten slots of balanced QPSK, offset before the modulator, come back through the
    # demodulator offset on every symbol.
    points = np.tile(QPSK, (70, 3))
    ideal = modulate(points, shaped=False)
    offset_signal = modulate(points + offset, shaped=False)
    expected = 100.0 * abs(offset) / np.sqrt(1.0 + abs(offset) ** 2)
    assert signal_evm_pct(offset_signal.samples, ideal) == pytest.approx(expected, rel=1e-9)
    assert signal_evm_pct(ideal.samples, ideal) < 1e-9


def test_signal_evm_floor_of_the_shaped_signal(signal):
    # The shaping filter spans about four symbols, far longer than the cyclic prefix.
    assert 5.0 < signal_evm_pct(signal.samples, signal) < 6.0


def test_signal_evm_of_the_wrong_length_fails(signal):
    with pytest.raises(ValueError, match="samples, where the signal has"):
        signal_evm_pct(signal.samples[:-1], signal)
    with pytest.raises(ValueError, match="not whole slots"):
        modulate(np.tile(QPSK, (6, 3)))
