"""OTA gain and loop-gain crossings from an AC run (python3 -m dsm_measure.loop)."""

import sys

import numpy as np

from . import cli
from .waves import MeasureError, column


def complex_column(columns, name, path):
    """A complex response given either as NAME (two wrdata columns) or as NAME_re and NAME_im."""
    if name in columns:
        return np.asarray(column(columns, name, path), dtype=complex)
    return column(columns, name + "_re", path) + 1j * column(columns, name + "_im", path)


def unity_crossing(f, h, label):
    """First frequency where |h| falls through 1 (log-log interpolation), and the index below it."""
    magnitude = np.abs(h)
    above = magnitude >= 1
    falls = np.nonzero(above[:-1] & ~above[1:])[0]
    if falls.size == 0:
        raise MeasureError(f"|{label}| never falls through 1 "
                           f"(from {magnitude[0]:.3g} to {magnitude[-1]:.3g})")
    i = falls[0]
    log_f = np.log10(f[i:i + 2])
    log_m = np.log10(magnitude[i:i + 2])
    fraction = (0 - log_m[0]) / (log_m[1] - log_m[0])
    return 10 ** (log_f[0] + fraction * (log_f[1] - log_f[0])), i


def phase_margin(f, h, label):
    if h[0].real <= 0:
        raise MeasureError(f"{label} at {f[0]:.3g} Hz is {h[0]:.3g}, not positive real: "
                           "not a negative-feedback loop, or the injection is reversed")
    crossing, i = unity_crossing(f, h, label)
    phase = np.degrees(np.unwrap(np.angle(h)))
    fraction = (np.log10(crossing) - np.log10(f[i])) / (np.log10(f[i + 1]) - np.log10(f[i]))
    phase_at_crossing = phase[i] + fraction * (phase[i + 1] - phase[i])
    return crossing, 180 + phase_at_crossing


def measure(columns, path="loop.txt"):
    f = column(columns, "frequency", path)
    if np.iscomplexobj(f):
        f = f.real
    if f.size < 2 or f[0] <= 0:
        raise MeasureError(f"{path}: frequency must be positive with at least two points")
    a = complex_column(columns, "a", path)
    tdm = complex_column(columns, "tdm", path)
    tcm = complex_column(columns, "tcm", path)

    ugf, _ = unity_crossing(f, a, "a")
    loop, pm = phase_margin(f, tdm, "tdm")
    _, cm_pm = phase_margin(f, tcm, "tcm")
    return {
        "ugf_mhz": ugf / 1e6,
        "loop_mhz": loop / 1e6,
        "pm_deg": pm,
        "cm_pm_deg": cm_pm,
        "crossing_ratio": loop / ugf,
        "feedback_low": abs(tdm[0] / a[0]),
    }


def main():
    path, columns = cli.wave_file("loop.txt")
    for name, value in measure(columns, path).items():
        cli.report(name, value)


if __name__ == "__main__":
    sys.exit(cli.run(main, "dsm_measure.loop"))
