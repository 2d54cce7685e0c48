# ------------------------------------------------------------------------------------------
# measure.py  ACLR from a Welch PSD and EVM from demodulated symbols
# ------------------------------------------------------------------------------------------
import numpy as np
from scipy.signal import welch

from model.signal import demodulate

CHANNEL_HZ     = 180e3
ADJACENT_HZ    = 200e3

# Welch segments of 2048 samples at 1.92 MHz give 937.5 Hz bins. The Blackman-Harris window's
# sidelobes leak the main channel into the adjacent ones, so ACLR1 reads no lower than about
# -106.5 dBc for the test signal, whose true ACLR1 is near -123 dBc.
WINDOW         = "blackmanharris"
SEGMENT_S      = 2048 / 1.92e6


def spectrum(samples, sample_rate):
    """Two-sided Welch PSD of complex baseband, frequencies ascending."""
    length = int(round(SEGMENT_S * sample_rate))
    freq, psd = welch(samples, fs=sample_rate, window=WINDOW, nperseg=length,
                      noverlap=length // 2, detrend=False, return_onesided=False,
                      scaling="density")
    return np.fft.fftshift(freq), np.fft.fftshift(psd)


def channel_power(freq, psd, centre_hz, width_hz=CHANNEL_HZ):
    """PSD integrated over a channel, each bin weighted by its overlap with the channel."""
    step = freq[1] - freq[0]
    low = np.maximum(freq - step / 2, centre_hz - width_hz / 2)
    high = np.minimum(freq + step / 2, centre_hz + width_hz / 2)
    return float(np.sum(psd * np.clip(high - low, 0.0, None)))


def aclr_sides(freq, psd):
    """Lower and upper ACLR1 in dBc."""
    main = channel_power(freq, psd, 0.0)
    lower = channel_power(freq, psd, -ADJACENT_HZ)
    upper = channel_power(freq, psd, ADJACENT_HZ)
    return 10.0 * np.log10(lower / main), 10.0 * np.log10(upper / main)


def aclr_dbc(freq, psd):
    """ACLR1 in dBc, the worse of the two adjacent channels."""
    return max(aclr_sides(freq, psd))


def signal_aclr_dbc(samples, sample_rate):
    return aclr_dbc(*spectrum(samples, sample_rate))


def evm_pct(symbols, reference):
    """EVM in percent after one least-squares complex gain onto the reference."""
    measured = np.ravel(symbols)
    reference = np.ravel(reference)
    gain = np.vdot(measured, reference) / np.vdot(measured, measured)
    error = gain * measured - reference
    return float(100.0 * np.sqrt(np.mean(np.abs(error) ** 2) / np.mean(np.abs(reference) ** 2)))


def signal_evm_pct(samples, signal):
    """EVM in percent of samples against the ideal QPSK points of signal, demodulated."""
    return evm_pct(demodulate(samples, signal), signal.symbols)
