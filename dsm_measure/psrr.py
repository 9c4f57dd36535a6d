"""Supply rejection of the first integrator from its per-clock increments (python3 -m dsm_measure.psrr).

The increment dx1[n] = x1[n+1] - x1[n] is fitted as
    dx1[n] = g (u[n] - v[n]) + d + s sin(2 pi f t[n]) + c cos(2 pi f t[n])
so the quantisation error drops out and the ripple, referred to the input, is sqrt(s^2 + c^2) / g.
"""

import sys

import numpy as np

from . import cli
from .waves import MeasureError, column, rising_edges, sample

START_EDGE = 8
MIN_CLOCKS = 16


def measure(columns, vdd, ripple_v=0.02, ripple_hz=10e3, full_scale=0.5, path="psrr.txt"):
    t = column(columns, "time", path)
    clk = column(columns, "v(clk)", path)
    x1 = column(columns, "x1", path)
    u = column(columns, "u", path)
    dout = column(columns, "v(dout)", path)
    threshold = vdd / 2

    edges = rising_edges(t, clk, threshold)[START_EDGE - 1:]
    if edges.size < MIN_CLOCKS + 1:
        raise MeasureError(f"{path}: {edges.size} rising CLK edges from the {START_EDGE}th, "
                           f"{MIN_CLOCKS + 1} needed")

    # per-clock quantities in full scale
    t_n = edges[:-1]
    x = sample(t, x1, edges) / full_scale
    dx1 = np.diff(x)
    u_n = sample(t, u, t_n) / full_scale
    v_n = np.where(sample(t, dout, edges[1:]) > threshold, 1.0, -1.0)

    # least squares
    phase = 2 * np.pi * ripple_hz * t_n
    basis = np.column_stack((u_n - v_n, np.ones_like(t_n), np.sin(phase), np.cos(phase)))
    coefficients, *_ = np.linalg.lstsq(basis, dx1, rcond=None)
    g, _, s, c = coefficients
    residual = dx1 - basis @ coefficients
    if g <= 0:
        raise MeasureError(f"{path}: fitted gain {g:.3g} is not positive (check DOUT polarity and x1 sign)")

    input_ripple = np.hypot(s, c) / g * full_scale
    if input_ripple == 0:
        raise MeasureError(f"{path}: no ripple in the increments of x1")
    return {
        "psrr_db": 20 * np.log10(ripple_v / input_ripple),
        "gain_b1": g,
        "residual_rms": float(np.sqrt(np.mean(residual ** 2))),
    }


def main():
    vdd = cli.parameter("vdd", 1.8)
    ripple_v = cli.parameter("ripple", 0.02)
    ripple_hz = cli.parameter("fripple", 10e3)
    full_scale = cli.parameter("full_scale", 0.5)
    path, columns = cli.wave_file("psrr.txt")
    for name, value in measure(columns, vdd, ripple_v, ripple_hz, full_scale, path).items():
        cli.report(name, value)


if __name__ == "__main__":
    sys.exit(cli.run(main, "dsm_measure.psrr"))
