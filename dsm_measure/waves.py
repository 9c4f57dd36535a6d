"""Wave files written by ngspice wrdata, and the edge and averaging helpers on them."""

import os

import numpy as np


class MeasureError(Exception):
    """A wave file or parameter that a measurement cannot use."""


def read_wrdata(path):
    """Columns of a wrdata file (wr_singlescale, wr_vecnames) by lower-case name.

    A complex vector is written as two columns under one name; it comes back as one complex array.
    """
    if not os.path.isfile(path):
        raise MeasureError(f"{path}: no such file")
    with open(path) as handle:
        lines = [line for line in handle if line.strip()]
    if not lines:
        raise MeasureError(f"{path}: empty file")

    header = lines[0].split()
    if _is_number(header[0]):
        raise MeasureError(f"{path}: no header line of vector names (set wr_vecnames)")
    names = [name.lower() for name in header]

    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise MeasureError(f"{path} line {number}: {len(fields)} values under {len(names)} names")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise MeasureError(f"{path} line {number}: not a row of numbers: {line.strip()[:60]}") from None
    if not rows:
        raise MeasureError(f"{path}: header but no data")
    data = np.array(rows).T

    columns = {}
    index = 0
    while index < len(names):
        name = names[index]
        if name in columns:
            raise MeasureError(f"{path}: column {name} appears twice")
        if index + 1 < len(names) and names[index + 1] == name:
            columns[name] = data[index] + 1j * data[index + 1]
            index += 2
        else:
            columns[name] = data[index]
            index += 1

    for name, values in columns.items():
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{path}: column {name} holds non-finite values")
    # ngspice repeats a time point at some breakpoints, so equal neighbours are allowed
    scale = columns[names[0]]
    if np.iscomplexobj(scale) or np.any(np.diff(scale) < 0) or scale[-1] <= scale[0]:
        raise MeasureError(f"{path}: scale {names[0]} does not increase")
    return columns


def write_wrdata(path, columns):
    """Write real columns (the scale first) in the layout that read_wrdata reads."""
    names = list(columns)
    data = np.column_stack([np.asarray(columns[name], dtype=float) for name in names])
    with open(path, "w") as handle:
        handle.write(" ".join(f"{name:<17s}" for name in names) + "\n")
        for row in data:
            handle.write(" ".join(f"{value: .10e}" for value in row) + "\n")


def column(columns, name, path="wave file"):
    """One column by name, with a clear error when it is missing."""
    key = name.lower()
    if key not in columns:
        raise MeasureError(f"{path}: no column {name} (has {', '.join(columns)})")
    return columns[key]


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


# Threshold crossings, linearly interpolated

def _crossings(t, v, threshold, rising):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    below = v < threshold
    if rising:
        index = np.nonzero(below[:-1] & ~below[1:])[0]
    else:
        index = np.nonzero(~below[:-1] & below[1:])[0]
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def rising_edges(t, v, threshold):
    return _crossings(t, v, threshold, rising=True)


def falling_edges(t, v, threshold):
    return _crossings(t, v, threshold, rising=False)


def sample(t, v, times):
    """v at the given times, linearly interpolated; every time must lie inside the data."""
    times = np.asarray(times, dtype=float)
    if times.size and (times.min() < t[0] or times.max() > t[-1]):
        raise MeasureError(f"sample time outside the data ({t[0]:.4g} to {t[-1]:.4g} s)")
    return np.interp(times, t, v)


def average_over_clocks(t, y, start, period, clocks):
    """Mean of y over exactly `clocks` whole periods from `start` (trapezoidal integral over time)."""
    if clocks < 1 or period <= 0:
        raise MeasureError(f"averaging window of {clocks} clocks of {period:.4g} s")
    end = start + clocks * period
    if start < t[0] or end > t[-1]:
        raise MeasureError(
            f"averaging window {start:.4g} to {end:.4g} s leaves the data ({t[0]:.4g} to {t[-1]:.4g} s)")
    inside = (t > start) & (t < end)
    times = np.concatenate(([start], t[inside], [end]))
    values = np.concatenate(([np.interp(start, t, y)], y[inside], [np.interp(end, t, y)]))
    return np.trapezoid(values, times) / (end - start)


def clock_period(edges):
    """Clock period as the median spacing of its rising edges."""
    if len(edges) < 3:
        raise MeasureError(f"only {len(edges)} clock edges, too few for a period")
    return float(np.median(np.diff(edges)))
