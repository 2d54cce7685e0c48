# ------------------------------------------------------------------------------------------
# test_signal.py  Test signal power, PAPR and spectrum
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from model.measure import channel_power, spectrum
from model.signal import BASE_RATE, papr_db, uplink_signal


def test_tone_has_no_peak():
    time = np.arange(100000) / BASE_RATE
    assert papr_db(3.0 * np.exp(2j * np.pi * 40e3 * time)) == pytest.approx(0.0, abs=1e-9)


def test_two_level_envelope():
    # 0.1 % of samples at four times the power of the rest, well above the 0.01 % point
    power = np.ones(100000)
    power[::1000] = 4.0
    expected = 10 * np.log10(4.0 / np.mean(power))
    assert papr_db(np.sqrt(power)) == pytest.approx(expected, abs=1e-9)


def test_signal_power_and_papr(signal):
    assert np.mean(np.abs(signal.samples) ** 2) == pytest.approx(1.0, rel=1e-12)
    assert 5.5 < papr_db(signal.samples) < 7.0


def test_signal_is_seeded():
    first = uplink_signal(seed=5, slots=10).samples
    np.testing.assert_array_equal(first, uplink_signal(seed=5, slots=10).samples)
    assert not np.allclose(first, uplink_signal(seed=6, slots=10).samples)


def test_signal_is_centred_on_the_carrier(signal):
    freq, psd = spectrum(signal.samples, signal.sample_rate)
    lower = channel_power(freq, psd, -45e3, 90e3)
    upper = channel_power(freq, psd, 45e3, 90e3)
    assert 10 * np.log10(upper / lower) == pytest.approx(0.0, abs=0.2)
