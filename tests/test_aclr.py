# ------------------------------------------------------------------------------------------
# test_aclr.py  ACLR1 from known spectra and from the test signal
# ------------------------------------------------------------------------------------------
import numpy as np
import pytest

from model.measure import aclr_dbc, aclr_sides, channel_power, signal_aclr_dbc, spectrum
from model.pa import PaModel, dbm_to_watt
from model.signal import BASE_RATE, uplink_signal

STEP_HZ = 250.0


def flat_psd(main, lower, upper, gap=1e-15):
    """Two-sided PSD, piecewise flat, with its own level in each channel."""
    freq = np.arange(-600e3, 600e3, STEP_HZ) + STEP_HZ / 3
    psd = np.full(freq.shape, gap)
    psd[np.abs(freq) <= 90e3] = main
    psd[np.abs(freq + 200e3) <= 90e3] = lower
    psd[np.abs(freq - 200e3) <= 90e3] = upper
    return freq, psd


def cubic(x, coefficient=0.05):
    return x * (1.0 - coefficient * np.abs(x) ** 2)


# ------------------------------------------------------------------------------------------
# Known spectra
# ------------------------------------------------------------------------------------------
def test_flat_channel_integrates_to_its_width():
    freq, psd = flat_psd(2.0, 0.0, 0.0, gap=0.0)
    assert channel_power(freq, psd, 0.0) == pytest.approx(2.0 * 180e3, rel=3e-3)


@pytest.mark.parametrize("lower, upper, worst", [(1e-3, 1e-4, -30.0), (1e-4, 1e-3, -30.0),
                                                 (10 ** -4.5, 10 ** -3.7, -37.0)])
def test_known_channel_ratio(lower, upper, worst):
    freq, psd = flat_psd(1.0, lower, upper)
    sides = aclr_sides(freq, psd)
    assert sides[0] == pytest.approx(10 * np.log10(lower), abs=0.02)
    assert sides[1] == pytest.approx(10 * np.log10(upper), abs=0.02)
    assert aclr_dbc(freq, psd) == pytest.approx(worst, abs=0.02)


def test_gaps_between_channels_do_not_count():
    freq, psd = flat_psd(1.0, 1e-9, 1e-9)
    psd[(np.abs(freq) > 92e3) & (np.abs(freq) < 108e3)] = 1e-2
    psd[np.abs(freq) > 292e3] = 1e-2
    assert aclr_dbc(freq, psd) == pytest.approx(-90.0, abs=0.05)


@pytest.mark.parametrize("offset_hz, side", [(200e3, 1), (-200e3, 0), (150e3, 1)])
def test_tone_in_an_adjacent_channel(offset_hz, side):
    time = np.arange(2 ** 18) / BASE_RATE
    ratio_db = -35.0
    tones = 1.0 + 10 ** (ratio_db / 20) * np.exp(2j * np.pi * offset_hz * time)
    sides = aclr_sides(*spectrum(tones, BASE_RATE))
    assert sides[side] == pytest.approx(ratio_db, abs=0.05)
    assert sides[1 - side] < -90.0


# 89 kHz lies near a bin centre and 89.6 kHz between two bins, where the window leaks most.
@pytest.mark.parametrize("tone_hz", [89e3, -89e3, 89.6e3, -89.6e3])
def test_leakage_20_khz_from_a_channel_edge(tone_hz):
    time = np.arange(2 ** 18) / BASE_RATE
    sides = aclr_sides(*spectrum(np.exp(2j * np.pi * tone_hz * time), BASE_RATE))
    assert max(sides) < -100.0


# ------------------------------------------------------------------------------------------
# Test signal
# ------------------------------------------------------------------------------------------
def test_undistorted_signal_is_below_minus_50_dbc(signal):
    value = signal_aclr_dbc(signal.samples, signal.sample_rate)
    assert value < -50.0
    assert value < -60.0


def test_seed_spread_below_0_2_db():
    values = [signal_aclr_dbc(cubic(uplink_signal(seed).samples), BASE_RATE)
              for seed in (1, 2, 3)]
    assert -40.0 < values[0] < -30.0
    assert max(values) - min(values) < 0.2


def test_sample_rate_is_high_enough(good):
    model = PaModel.from_sweep(good.codes[16])
    target = good.codes[16].op1db_dbm() - 6.0
    values = []
    for oversampling in (1, 4):
        signal = uplink_signal(slots=300, oversampling=oversampling)
        level = model.drive_for_output(signal.samples, target)
        output = model.apply(signal.samples * np.sqrt(dbm_to_watt(level)))
        values.append(signal_aclr_dbc(output, signal.sample_rate))
    assert abs(values[0] - values[1]) < 0.05
