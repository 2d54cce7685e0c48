# ------------------------------------------------------------------------------------------
# signal.py  NB-IoT 12-tone SC-FDMA test signal and its demodulator
# ------------------------------------------------------------------------------------------
from dataclasses import dataclass

import numpy as np
from scipy.signal import firwin, kaiserord

# ------------------------------------------------------------------------------------------
# Numerology
# ------------------------------------------------------------------------------------------
BASE_RATE      = 1.92e6
BASE_FFT       = 128
SUBCARRIERS    = 12
SPACING_HZ     = 15e3
SLOT_CP        = (10, 9, 9, 9, 9, 9, 9)
SEED           = 1
PAPR_CCDF      = 1e-4

# 1000 slots (0.5 s) hold the seed-to-seed spread of a distorted ACLR1 near 0.05 dB rms.
SLOTS          = 1000

# Pulse-shaping filter
PASS_EDGE_HZ   = 90e3
STOP_EDGE_HZ   = 110e3
STOP_ATTEN_DB  = 90.0


@dataclass
class UplinkSignal:
    samples: np.ndarray
    symbols: np.ndarray
    sample_rate: float
    fft_size: int
    cyclic_prefix: np.ndarray


def subcarrier_bins(fft_size):
    """FFT bins of the 12 subcarriers, -6..5, before the half-spacing shift."""
    return np.arange(-SUBCARRIERS // 2, SUBCARRIERS // 2) % fft_size


def half_spacing_shift(count, sample_rate):
    # The 12 bins -6..5 sit 7.5 kHz below the carrier, so the whole signal moves up by half a
    # subcarrier spacing to centre them. The demodulator removes the same ramp.
    return np.exp(2j * np.pi * (SPACING_HZ / 2) * np.arange(count) / sample_rate)


def shaping_filter(sample_rate):
    """Linear-phase Kaiser low-pass taps, odd length, centred."""
    nyquist = sample_rate / 2
    taps, beta = kaiserord(STOP_ATTEN_DB, (STOP_EDGE_HZ - PASS_EDGE_HZ) / nyquist)
    taps += 1 - taps % 2
    cutoff = (PASS_EDGE_HZ + STOP_EDGE_HZ) / 2
    return firwin(taps, cutoff, window=("kaiser", beta), fs=sample_rate)


def filter_circular(samples, taps):
    # The signal is filtered as one period, so it has no start-up transient and the centred,
    # zero-phase taps leave every symbol boundary in place.
    response = np.zeros(len(samples))
    half = len(taps) // 2
    response[:half + 1] = taps[half:]
    response[-half:] = taps[:half]
    return np.fft.ifft(np.fft.fft(samples) * np.fft.fft(response))


# ------------------------------------------------------------------------------------------
# Modulator
# ------------------------------------------------------------------------------------------
def uplink_signal(seed=SEED, slots=SLOTS, oversampling=1, shaped=True):
    """12-tone QPSK SC-FDMA signal at unit average power, shaped unless shaped is False."""
    rng = np.random.default_rng(seed)
    bits = rng.integers(0, 2, size=(slots * len(SLOT_CP), SUBCARRIERS, 2))
    symbols = ((1 - 2 * bits[..., 0]) + 1j * (1 - 2 * bits[..., 1])) / np.sqrt(2)
    return modulate(symbols, oversampling, shaped)


def modulate(symbols, oversampling=1, shaped=True):
    """SC-FDMA signal of whole slots of 12-point symbol rows, at unit average power."""
    symbols = np.asarray(symbols)
    if symbols.ndim != 2 or symbols.shape[1] != SUBCARRIERS or \
            len(symbols) % len(SLOT_CP) != 0:
        raise ValueError(f"symbols of shape {symbols.shape} are not whole slots of "
                         f"{len(SLOT_CP)} rows of {SUBCARRIERS}")
    fft_size = BASE_FFT * oversampling
    sample_rate = BASE_RATE * oversampling
    cyclic_prefix = np.tile(np.array(SLOT_CP) * oversampling, len(symbols) // len(SLOT_CP))

    # DFT spreading and subcarrier mapping
    grid = np.zeros((len(symbols), fft_size), dtype=complex)
    grid[:, subcarrier_bins(fft_size)] = np.fft.fft(symbols, axis=1) / np.sqrt(SUBCARRIERS)
    body = np.fft.ifft(grid, axis=1) * fft_size

    # Cyclic prefix
    pieces = [np.r_[row[fft_size - prefix:], row] for row, prefix in zip(body, cyclic_prefix)]
    samples = np.concatenate(pieces)
    samples = samples * half_spacing_shift(len(samples), sample_rate)

    # Shaping and unit average power
    if shaped:
        samples = filter_circular(samples, shaping_filter(sample_rate))
    samples = samples / np.sqrt(np.mean(np.abs(samples) ** 2))
    return UplinkSignal(samples, symbols, sample_rate, fft_size, cyclic_prefix)


# ------------------------------------------------------------------------------------------
# Demodulator
# ------------------------------------------------------------------------------------------
def demodulate(samples, signal):
    """Symbols of samples laid out as signal, through CP removal, FFT and a 12-point IDFT."""
    ends = np.cumsum(signal.cyclic_prefix + signal.fft_size)
    if len(samples) != ends[-1]:
        raise ValueError(f"{len(samples)} samples, where the signal has {ends[-1]}")
    shift = half_spacing_shift(len(samples), signal.sample_rate)
    samples = np.asarray(samples) * np.conj(shift)
    starts = ends - signal.fft_size
    body = np.stack([samples[start:end] for start, end in zip(starts, ends)])
    tones = np.fft.fft(body, axis=1)[:, subcarrier_bins(signal.fft_size)] / signal.fft_size
    return np.fft.ifft(tones, axis=1) * np.sqrt(SUBCARRIERS)


def papr_db(samples, ccdf=PAPR_CCDF):
    """Instantaneous over average power, exceeded with probability ccdf, in dB."""
    power = np.abs(np.asarray(samples)) ** 2
    return float(10.0 * np.log10(np.quantile(power, 1.0 - ccdf) / np.mean(power)))
