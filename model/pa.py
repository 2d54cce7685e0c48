# ------------------------------------------------------------------------------------------
# pa.py  Memoryless AM/AM, AM/PM and noise model of one code
# ------------------------------------------------------------------------------------------
import numpy as np
from scipy.interpolate import PPoly
from scipy.optimize import brentq

from model.fit import fit_curve

COMPRESSION_DB = 1.0
TOP_TOLERANCE  = 1e-9
SEARCH_SPAN_DB = 60.0
SEARCH_STEP_DB = 1.0


class ModelRangeError(ValueError):
    """An input above the top swept level, where the model is not defined."""


def dbm_to_watt(dbm):
    return 10.0 ** ((np.asarray(dbm, dtype=float) - 30.0) / 10.0)


def watt_to_dbm(watt):
    with np.errstate(divide="ignore"):
        return 10.0 * np.log10(np.asarray(watt, dtype=float)) + 30.0


# ------------------------------------------------------------------------------------------
# Compression point from sweep points
# ------------------------------------------------------------------------------------------
def compression_crossing(pin_dbm, pout_dbm, small_signal_db):
    """1 dB point as (index, fraction of the way to the next point), or None."""
    pin = np.asarray(pin_dbm, dtype=float)
    pout = np.asarray(pout_dbm, dtype=float)
    gain = pout - pin
    limit = small_signal_db - COMPRESSION_DB

    if gain[0] <= limit:
        return 0, 0.0
    for index in range(1, len(gain)):
        if gain[index] <= limit:
            fraction = (gain[index - 1] - limit) / (gain[index - 1] - gain[index])
            return index - 1, float(fraction)
    return None


def compression_point(pin_dbm, pout_dbm, small_signal_db):
    """Output power in dBm where the gain is 1 dB below small_signal_db, or None."""
    crossing = compression_crossing(pin_dbm, pout_dbm, small_signal_db)
    if crossing is None:
        return None
    index, fraction = crossing
    pout = np.asarray(pout_dbm, dtype=float)
    if fraction == 0.0:
        return float(pout[index])
    return float(pout[index] + fraction * (pout[index + 1] - pout[index]))


# ------------------------------------------------------------------------------------------
# Model of one code
# ------------------------------------------------------------------------------------------
class PaModel:
    """y = A(|x|) exp(j P(|x|)) x/|x| + n, with |x|^2 and |y|^2 in W."""

    def __init__(self, pin_dbm, pout_dbm, phase_deg, noise_dbm_hz=None, code=None):
        self.code = code
        self.pin_dbm = np.asarray(pin_dbm, dtype=float)
        self.pout_dbm = np.asarray(pout_dbm, dtype=float)
        self.noise_dbm_hz = noise_dbm_hz
        self.bottom_dbm = float(self.pin_dbm[0])
        self.top_dbm = float(self.pin_dbm[-1])

        # AM/AM in dB and AM/PM in degrees against input power in dBm
        gain = self.pout_dbm - self.pin_dbm
        phase = np.unwrap(np.asarray(phase_deg, dtype=float), period=360.0)
        phase = phase - phase[0]

        # Piecewise polynomials evaluate about twice as fast as the B-splines on long signals.
        self.gain_fit = PPoly.from_spline(fit_curve(self.pin_dbm, gain))
        self.phase_fit = PPoly.from_spline(fit_curve(self.pin_dbm, phase))
        self.residual_db = float(np.max(np.abs(self.gain_fit(self.pin_dbm) - gain)))
        self.residual_deg = float(np.max(np.abs(self.phase_fit(self.pin_dbm) - phase)))

    @classmethod
    def from_sweep(cls, code_sweep):
        """Model fitted to the sweep levels of a code that are not held out."""
        kept = code_sweep.fitted
        return cls(code_sweep.pin_dbm[kept], code_sweep.pout_dbm[kept],
                   code_sweep.phase_deg[kept], code_sweep.noise_dbm_hz, code_sweep.code)

    def name(self):
        return f"code {self.code}" if self.code is not None else "the model"

    def check_range(self, pin_dbm):
        peak = float(np.max(pin_dbm))
        if peak > self.top_dbm + TOP_TOLERANCE:
            raise ModelRangeError(f"input {peak:.2f} dBm above the sweep top "
                                  f"{self.top_dbm:.2f} dBm, {self.name()}")

    def clamp(self, pin_dbm, extend=False):
        # Below the lowest level the stage is small-signal, so the lowest fitted value holds.
        clamped = np.maximum(pin_dbm, self.bottom_dbm)
        if extend:
            clamped = np.minimum(clamped, self.top_dbm)
        else:
            self.check_range(pin_dbm)
        return clamped

    def gain_db(self, pin_dbm, extend=False):
        """AM/AM: power gain in dB at input power pin_dbm."""
        return self.gain_fit(self.clamp(np.asarray(pin_dbm, dtype=float), extend))

    def phase_deg(self, pin_dbm, extend=False):
        """AM/PM: phase in degrees relative to the lowest level."""
        return self.phase_fit(self.clamp(np.asarray(pin_dbm, dtype=float), extend))

    def cw_output_dbm(self, pin_dbm):
        return np.asarray(pin_dbm, dtype=float) + self.gain_db(pin_dbm)

    # --------------------------------------------------------------------------------------
    # Envelope through the model
    # --------------------------------------------------------------------------------------
    def distort(self, x, extend=False):
        pin = watt_to_dbm(np.abs(x) ** 2)
        amplitude = 10.0 ** (self.gain_db(pin, extend) / 20.0)
        return x * amplitude * np.exp(1j * np.deg2rad(self.phase_deg(pin, extend)))

    def noise(self, count, sample_rate, rng):
        """Complex white Gaussian noise of power N fs in W."""
        power = dbm_to_watt(self.noise_dbm_hz) * sample_rate
        scale = np.sqrt(power / 2.0)
        return scale * (rng.standard_normal(count) + 1j * rng.standard_normal(count))

    def apply(self, x, sample_rate=None, rng=None):
        y = self.distort(x)
        if rng is not None:
            y = y + self.noise(len(x), sample_rate, rng)
        return y

    # --------------------------------------------------------------------------------------
    # Drive for a target average output
    # --------------------------------------------------------------------------------------
    def mean_output_dbm(self, power, level_db, input_dbm, extend=False):
        """Average output in dBm of a unit-power envelope (power, level_db) at input_dbm."""
        gain = self.gain_db(level_db + input_dbm, extend)
        return float(input_dbm + 10.0 * np.log10(np.mean(power * 10.0 ** (gain / 10.0))))

    def drive_for_output(self, signal, target_dbm):
        """Average input power in dBm that gives target_dbm average output, noise left out."""
        power = np.abs(np.asarray(signal)) ** 2
        power = power / np.mean(power)
        with np.errstate(divide="ignore"):
            level_db = 10.0 * np.log10(power)
        peak_db = float(np.max(level_db))

        def excess(input_dbm, extend=False):
            return self.mean_output_dbm(power, level_db, input_dbm, extend) - target_dbm

        # The search starts where even the largest gain of the fit falls short of the target
        # and ends where the envelope peak reaches the sweep top.
        highest = self.top_dbm - peak_db
        sampled = np.linspace(self.bottom_dbm, self.top_dbm, 1001)
        most_gain = float(np.max(self.gain_db(sampled)))
        lowest = min(target_dbm - most_gain, highest) - SEARCH_STEP_DB
        if excess(highest) >= 0:
            return brentq(excess, lowest, highest, xtol=1e-5)

        # Beyond the top the gain is held at its top value only to tell how far out the peak
        # lies. A compressing stage has less gain there, so its true peak is higher still.
        estimate = brentq(excess, highest, highest + SEARCH_SPAN_DB, args=(True,), xtol=1e-3)
        raise ModelRangeError(f"envelope peak {estimate + peak_db:.1f} dBm above the sweep "
                              f"top {self.top_dbm:.1f} dBm, {self.name()}")
