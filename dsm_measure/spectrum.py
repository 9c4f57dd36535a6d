"""SNDR in a band from a Blackman-Harris spectrum of a bitstream or any sampled signal."""

import numpy as np
from scipy.signal.windows import blackmanharris

from .waves import MeasureError

# the four-term window's main lobe reaches four bins either side of a tone
LOBE = 4


def band_bins(points, band_hz, clock_hz):
    """Highest FFT bin inside the band."""
    return int(np.floor(points * band_hz / clock_hz))


def _windowed(samples):
    x = np.asarray(samples, dtype=float)
    if x.ndim != 1 or x.size < 64:
        raise MeasureError(f"a spectrum needs a one-dimensional record of 64 or more samples, got {x.shape}")
    if not np.all(np.isfinite(x)):
        raise MeasureError("the record holds non-finite samples")
    window = blackmanharris(x.size, sym=False)
    return np.fft.rfft(window * x), window


def power_spectrum(samples):
    """One-sided power of each bin: a sine of amplitude A sums to A^2/2 over its lobe, and white
    noise of variance s^2 to s^2 over all bins."""
    transform, window = _windowed(samples)
    return np.abs(transform) ** 2 * 2 / (window.size * (window ** 2).sum())


def sndr_db(samples, tone_bin, top_bin):
    """Tone power over everything else from bin LOBE + 1 to top_bin, the DC lobe left out.

    The tone is the main lobe around tone_bin; harmonics count as noise.
    """
    power = power_spectrum(samples)
    if tone_bin - LOBE <= LOBE or tone_bin + LOBE > top_bin or top_bin >= power.size:
        raise MeasureError(f"tone bin {tone_bin} does not lie clear of DC inside bins up to {top_bin}")
    tone = slice(tone_bin - LOBE, tone_bin + LOBE + 1)
    signal = power[tone].sum()
    noise = power[LOBE + 1:top_bin + 1].sum() - signal
    if signal <= 0 or noise <= 0:
        raise MeasureError(f"signal {signal:.3g} and noise {noise:.3g} must both be positive")
    return 10 * np.log10(signal / noise)


def spectrum_dbfs(samples, clock_hz):
    """Frequency and level of each bin for plots, scaled so that a tone's peak bin reads its
    amplitude in dB against full scale."""
    transform, window = _windowed(samples)
    amplitude = np.abs(transform) * 2 / window.sum()
    frequency = np.arange(amplitude.size) * clock_hz / window.size
    return frequency, 20 * np.log10(np.maximum(amplitude, 1e-15))
