"""OTA gain, loop gains and their crossings from an integrator's AC runs (python3 -m dsm_measure.loop)."""

import sys

import numpy as np

from . import cli
from .waves import MeasureError, column

# port pairs (amplifier input, amplifier output) of the differential and common-mode loops
DIFFERENTIAL = ("dm", "g", "o")
COMMON_MODE = ("cm", "c", "o")


def complex_column(columns, name, path):
    """A complex response given either as NAME (two wrdata columns) or as NAME_re and NAME_im."""
    if name in columns:
        values = np.asarray(column(columns, name, path))
        if not np.iscomplexobj(values):
            raise MeasureError(f"{path}: column {name} is real, a complex response was expected")
        return values
    return column(columns, name + "_re", path) + 1j * column(columns, name + "_im", path)


def loop_gain(z_ii, z_oi, z_io, z_oo):
    """Loop gain, feedback factor and amplifier gain from the impedance matrix of two ports.

    z_xy is the voltage at port x for a unit current into port y, i being the amplifier's input
    and o its output. Y = Z^-1 holds the amplifier's own transadmittance and every reciprocal path
    (capacitors, switches) alike, so y_oi - y_io is the amplifier's part. The loop gain is Bode's
    return ratio of that part, T = -y_io (y_oi - y_io) / (y_ii y_oo - y_io^2), and 1 + T is the
    determinant of the circuit over its determinant without the amplifier. It factors as
    T = -A beta, with beta = -y_io/y_ii = z_io/z_oo the feedback factor and
    A = -(y_oi - y_io)/(y_oo - y_io^2/y_ii) the amplifier's gain into its loads, the feedback
    network included. Note that the plain output over input for a current into the input,
    z_oi/z_ii, also counts the feedforward through the integrating capacitor. Its magnitude
    levels off near Ci/(Ci + CL), close to 1, so its crossing says little about the amplifier,
    and its product with beta reads a phase margin 30 to 50 deg short.
    """
    det = z_ii * z_oo - z_io * z_oi
    y_ii = z_oo / det
    y_io = -z_io / det
    y_oi = -z_oi / det
    y_oo = z_ii / det
    forward = y_oi - y_io
    loop = -y_io * forward / (y_ii * y_oo - y_io ** 2)
    feedback = -y_io / y_ii
    return loop, feedback, -loop / feedback


def responses(columns, ports, path):
    mode, inside, outside = ports
    names = [f"{mode}_{a}{b}" for a, b in
             ((inside, inside), (outside, inside), (inside, outside), (outside, outside))]
    z = [complex_column(columns, name, path) for name in names]
    if not np.all(np.abs(z[2]) > 1e-9 * np.abs(z[3])):
        raise MeasureError(f"{path}: {names[2]} is zero, so the {mode} output does not reach "
                           "the input: a port is unconnected")
    loop, feedback, amplifier = loop_gain(*z)
    if not (np.all(np.isfinite(loop)) and np.all(np.isfinite(amplifier))):
        raise MeasureError(f"{path}: the {mode} impedance matrix is singular")
    return loop, feedback, amplifier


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
                           "not a negative-feedback loop, or a port is reversed or unconnected")
    crossing, i = unity_crossing(f, h, label)
    phase = np.degrees(np.unwrap(np.angle(h)))
    fraction = (np.log10(crossing) - np.log10(f[i])) / (np.log10(f[i + 1]) - np.log10(f[i]))
    phase_at_crossing = phase[i] + fraction * (phase[i + 1] - phase[i])
    return crossing, 180 + phase_at_crossing


def capacitive_feedback(columns, path):
    """The feedback factor from the netlist's capacitances, written as a constant column."""
    values = np.asarray(column(columns, "feedback_caps", path))
    if np.iscomplexobj(values) or np.ptp(values) > 1e-9 * abs(values[0]):
        raise MeasureError(f"{path}: feedback_caps is not one real constant")
    value = float(values[0])
    if not 0 < value < 1:
        raise MeasureError(f"{path}: feedback_caps = {value:.4g}, outside 0 to 1")
    return value


def measure(columns, path="loop.txt"):
    f = column(columns, "frequency", path)
    if np.iscomplexobj(f):
        f = f.real
    if f.size < 2 or f[0] <= 0:
        raise MeasureError(f"{path}: frequency must be positive with at least two points")
    feedback_caps = capacitive_feedback(columns, path)
    loop, feedback, amplifier = responses(columns, DIFFERENTIAL, path)
    cm_loop, _, _ = responses(columns, COMMON_MODE, path)

    crossing, pm = phase_margin(f, loop, "differential loop gain")
    cm_crossing, cm_pm = phase_margin(f, cm_loop, "common-mode loop gain")
    ugf, _ = unity_crossing(f, amplifier, "a")
    ratio = crossing / ugf
    return {
        "ugf_mhz": ugf / 1e6,
        "loop_mhz": crossing / 1e6,
        "pm_deg": pm,
        "cm_loop_mhz": cm_crossing / 1e6,
        "cm_pm_deg": cm_pm,
        "crossing_ratio": ratio,
        "feedback_low": abs(feedback[0]),
        "crossing_error": abs(ratio - feedback_caps) / feedback_caps,
    }


def main():
    path, columns = cli.wave_file("loop.txt")
    for name, value in measure(columns, path).items():
        cli.report(name, value)


if __name__ == "__main__":
    sys.exit(cli.run(main, "dsm_measure.loop"))
