import numpy as np
import pytest

from dsm_measure import spectrum
from dsm_measure.waves import MeasureError

POINTS = 65536
BIN = 67


def tone_and_noise(amplitude, sigma, seed=3):
    n = np.arange(POINTS)
    noise = np.random.default_rng(seed).normal(0.0, sigma, POINTS)
    return amplitude * np.sin(2 * np.pi * BIN * n / POINTS + 0.3) + noise


def expected_db(amplitude, sigma, top_bin):
    # white noise spreads its variance evenly over the POINTS/2 bins
    return 10 * np.log10(amplitude ** 2 / 2 / (sigma ** 2 * top_bin / (POINTS / 2)))


def test_tone_and_white_noise_over_a_wide_band():
    assert spectrum.sndr_db(tone_and_noise(0.5, 1e-3), BIN, 4096) == pytest.approx(
        expected_db(0.5, 1e-3, 4096), abs=0.3)


def test_tone_and_white_noise_in_10_khz():
    top = spectrum.band_bins(POINTS, 10e3, 2.56e6)
    assert top == 256
    assert spectrum.sndr_db(tone_and_noise(0.5, 1e-3), BIN, top) == pytest.approx(
        expected_db(0.5, 1e-3, top), abs=1.0)


def test_twice_the_noise_power_reads_3_db_less():
    low = spectrum.sndr_db(tone_and_noise(0.5, 1e-3), BIN, 4096)
    high = spectrum.sndr_db(tone_and_noise(0.5, np.sqrt(2) * 1e-3), BIN, 4096)
    assert low - high == pytest.approx(3.0, abs=0.2)


def test_harmonic_counts_as_noise():
    n = np.arange(POINTS)
    signal = 0.5 * np.sin(2 * np.pi * BIN * n / POINTS) + 0.005 * np.sin(2 * np.pi * 3 * BIN * n / POINTS)
    assert spectrum.sndr_db(signal, BIN, 256) == pytest.approx(40.0, abs=0.01)


def test_out_of_band_noise_is_left_out():
    n = np.arange(POINTS)
    signal = 0.5 * np.sin(2 * np.pi * BIN * n / POINTS) + 0.05 * np.sin(2 * np.pi * 300 * n / POINTS)
    assert spectrum.sndr_db(signal + tone_and_noise(0, 1e-4), BIN, 256) > 80


def test_peak_bin_reads_the_amplitude():
    _, level = spectrum.spectrum_dbfs(tone_and_noise(0.5, 0), 2.56e6)
    assert level[BIN] == pytest.approx(20 * np.log10(0.5), abs=0.01)


def test_tone_too_close_to_dc_fails():
    with pytest.raises(MeasureError, match="clear of DC"):
        spectrum.sndr_db(tone_and_noise(0.5, 1e-3), 4, 256)


def test_non_finite_record_fails():
    record = tone_and_noise(0.5, 1e-3)
    record[10] = np.nan
    with pytest.raises(MeasureError, match="non-finite"):
        spectrum.sndr_db(record, BIN, 256)
