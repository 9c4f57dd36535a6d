"""Supply rejection and input offset of the first integrator from its per-clock increments, and the
sinc2 mean of the bitstream under mismatch (python3 -m dsm_measure.psrr).

Over exactly one ripple period of 256 clocks after READY, the increment dx1[n] = x1[n+1] - x1[n]
is fitted as
    dx1[n] = g (u[n] - v[n]) + d + s sin(2 pi f t[n]) + c cos(2 pi f t[n]) - e x1[n]
so the quantisation error drops out, and the leak e of the integrator (finite amplifier gain) is
kept out of the residual. The ripple referred to the input is sqrt(s^2 + c^2) / g and the offset is
d / g. The supply ripple is fitted at the same frequency and instants from v(vdd). The sinc2 mean
of DOUT is taken over the dc bench's window, which holds the same 256 decisions, against vin_fs
(the deck's 0.1 unless SIGNOFF_VIN_FS says otherwise).
"""

import sys

import numpy as np

from . import cli
from .dc import FIRST_EDGE_AFTER_READY, bits_after_ready
from .sinc2 import LENGTH, sinc2_mean
from .waves import MeasureError, clock_period, column, falling_edges, rising_edges, sample

CLOCKS = LENGTH
HOLD = 5e-9
VIN_FS = 0.1
INPUT_TOLERANCE_FS = 1e-3


def _fit(basis, values):
    """Least-squares coefficients, their standard errors and the residual."""
    coefficients, *_ = np.linalg.lstsq(basis, values, rcond=None)
    residual = values - basis @ coefficients
    freedom = len(values) - basis.shape[1]
    variance = float(residual @ residual) / freedom
    errors = np.sqrt(variance * np.diag(np.linalg.inv(basis.T @ basis)))
    return coefficients, errors, residual


def measure(columns, vdd, ripple_hz=10e3, full_scale=0.5, vin_fs=VIN_FS, path="psrr.txt"):
    t = column(columns, "time", path)
    clk = column(columns, "v(clk)", path)
    x1 = column(columns, "x1", path)
    u = column(columns, "u", path)
    dout = column(columns, "v(dout)", path)
    ready = column(columns, "v(ready)", path)
    supply = column(columns, "v(vdd)", path)
    threshold = vdd / 2

    ready_rises = rising_edges(t, ready, threshold)
    if ready_rises.size == 0:
        raise MeasureError(f"{path}: READY never rises")
    ready_at = ready_rises[0]

    # x1 is taken at the end of phase 1, just before each falling CLK edge, where it is held
    # steady. The fit starts at the falling edge that ends the first clock of the dc bench's sinc2
    # window, so both use the same 256 decisions. The decision of each edge is read just before
    # the next rising edge, because DOUT can glitch on the rising edge itself.
    falling = falling_edges(t, clk, threshold)
    falling = falling[falling > ready_at]
    first = FIRST_EDGE_AFTER_READY - 1
    if falling.size < first + CLOCKS + 1:
        raise MeasureError(f"{path}: {falling.size} falling CLK edges after READY, {first + CLOCKS + 1} "
                           f"needed for {CLOCKS} increments")
    falling = falling[first:first + CLOCKS + 1]
    if np.any(sample(t, ready, falling - HOLD) < threshold):
        raise MeasureError(f"{path}: READY falls inside the fit")
    periods = (falling[-1] - falling[0]) * ripple_hz
    if abs(periods - 1) > 1e-3:
        raise MeasureError(f"{path}: {CLOCKS} clocks span {periods:.4f} ripple periods, not one")
    rising = rising_edges(t, clk, threshold)
    index = np.searchsorted(rising, falling[:-1])
    if index[-1] >= rising.size or np.any(rising[np.minimum(index, rising.size - 1)] >= falling[1:]):
        raise MeasureError(f"{path}: a clock without a rising CLK edge")
    start_clocks = (falling[0] - ready_at) / clock_period(rising)
    rising = rising[index]

    # per-clock quantities in full scale
    t_n = falling[:-1]
    x = sample(t, x1, falling - HOLD) / full_scale
    dx1 = np.diff(x)
    u_n = sample(t, u, t_n) / full_scale
    if abs(np.mean(u_n) - vin_fs) > INPUT_TOLERANCE_FS:
        raise MeasureError(f"{path}: the input reads {np.mean(u_n):.4g} FS, not vin_fs = {vin_fs:g}")
    v_n = np.where(sample(t, dout, rising - HOLD) > threshold, 1.0, -1.0)
    phase = 2 * np.pi * ripple_hz * t_n
    sine, cosine = np.sin(phase), np.cos(phase)

    # ripple on the supply
    supply_fit, _, _ = _fit(np.column_stack((np.ones_like(t_n), sine, cosine)), sample(t, supply, t_n))
    ripple_v = float(np.hypot(supply_fit[1], supply_fit[2]))
    if ripple_v < 1e-4:
        raise MeasureError(f"{path}: {ripple_v * 1e3:.3g} mV of {ripple_hz:.4g} Hz ripple on v(vdd)")

    # increments of x1
    basis = np.column_stack((u_n - v_n, np.ones_like(t_n), sine, cosine, -x[:-1]))
    (g, d, s, c, leak), errors, residual = _fit(basis, dx1)
    if g <= 0:
        raise MeasureError(f"{path}: fitted gain {g:.3g} is not positive (check DOUT polarity and x1 sign)")

    # The floor is the ripple that the residual alone would leave in the fit. The residual of a
    # simulated integrator is not white, so its amplitude in the eight bins above the ripple's
    # counts as well as the least-squares error, whichever is larger.
    spectrum = np.abs(np.fft.rfft(residual)) * 2 / CLOCKS
    floor_term = max(np.hypot(errors[2], errors[3]), np.sqrt(np.mean(spectrum[2:10] ** 2)))
    input_ripple = np.hypot(s, c) / g * full_scale
    floor_ripple = floor_term / g * full_scale
    if input_ripple == 0:
        raise MeasureError(f"{path}: no ripple in the increments of x1")
    offset = d / g

    # sinc2 mean of the bitstream over the dc bench's window
    mean = sinc2_mean(bits_after_ready(columns, vdd, path))
    return {
        "psrr_db": 20 * np.log10(ripple_v / input_ripple),
        "floor_db": 20 * np.log10(ripple_v / floor_ripple),
        "offset_fs": abs(offset),
        "offset_signed_fs": offset,
        "mean_error": abs(mean - vin_fs),
        "signed_mean_error": mean - vin_fs,
        "fit_start_clocks": start_clocks,
        "ripple_mv": ripple_v * 1e3,
        "gain_b1": g,
        "leak": leak,
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
    }


def main():
    vdd = cli.parameter("vdd", 1.8)
    ripple_hz = cli.parameter("fripple", 10e3)
    full_scale = cli.parameter("full_scale", 0.5)
    vin_fs = cli.parameter("vin_fs", VIN_FS)
    path, columns = cli.wave_file("psrr.txt")
    for name, value in measure(columns, vdd, ripple_hz, full_scale, vin_fs, path).items():
        cli.report(name, value)


if __name__ == "__main__":
    sys.exit(cli.run(main, "dsm_measure.psrr"))
