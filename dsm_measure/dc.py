"""Sinc2 mean of DOUT after wake-up, against the DC input (python3 -m dsm_measure.dc)."""

import sys

import numpy as np

from . import cli
from .sinc2 import LENGTH, sinc2_mean
from .waves import MeasureError, column, rising_edges, sample

FIRST_EDGE_AFTER_READY = 5

# Decisions on a summer output under 1 mV are not judged: the comparator's own rows hold it to 1 mV
# (its decision time and the deadline run), and below that the simulator's tolerance can decide.
DECISION_FLOOR_V = 1e-3


def edges_after_ready(columns, vdd, count, path="dc.txt", purpose=""):
    """count rising CLK edges from the FIRST_EDGE_AFTER_READY-th edge after READY rises."""
    t = column(columns, "time", path)
    clk = column(columns, "v(clk)", path)
    ready = column(columns, "v(ready)", path)
    threshold = vdd / 2

    ready_rises = rising_edges(t, ready, threshold)
    if ready_rises.size == 0:
        raise MeasureError(f"{path}: READY never rises")

    edges = rising_edges(t, clk, threshold)
    edges = edges[edges > ready_rises[0]]
    first = FIRST_EDGE_AFTER_READY - 1
    if edges.size < first + count:
        raise MeasureError(
            f"{path}: {edges.size} rising CLK edges after READY, {first + count} needed{purpose}")
    return edges[first:first + count]


def bits_after_ready(columns, vdd, path="dc.txt"):
    """DOUT at the LENGTH clock edges of the sinc2 window."""
    edges = edges_after_ready(columns, vdd, LENGTH, path)
    t = column(columns, "time", path)
    return (sample(t, column(columns, "v(dout)", path), edges) > vdd / 2).astype(int)


def decisions(columns, vdd, path="dc.txt"):
    """The comparator's decisions behind the sinc2 window's bits: for each window edge, the last
    rising CMPCLK edge before it, the summer's output 1 ns before that edge, and D a quarter clock
    after it. Returns (summer output in V, D as 0 or 1)."""
    edges = edges_after_ready(columns, vdd, LENGTH, path)
    t = column(columns, "time", path)
    rises = rising_edges(t, column(columns, "v(xdut.cmpclk)", path), vdd / 2)
    period = float(np.median(np.diff(edges)))
    index = np.searchsorted(rises, edges) - 1
    if index[0] < 0 or np.any(edges - rises[index] > period):
        raise MeasureError(f"{path}: a sinc2 window edge has no CMPCLK rise in the clock before it")
    chosen = rises[index]
    summer = sample(t, column(columns, "sum", path), chosen - 1e-9)
    d = (sample(t, column(columns, "v(xdut.d)", path), chosen + period / 4) > vdd / 2).astype(int)
    return summer, d


def measure(columns, vdd, vin_fs, path="dc.txt"):
    bits = bits_after_ready(columns, vdd, path)
    mean = sinc2_mean(bits)
    summer, d = decisions(columns, vdd, path)
    judged = np.abs(summer) >= DECISION_FLOOR_V
    return {
        "sinc2_mean": mean,
        "mean_error": abs(mean - vin_fs),
        "signed_error": mean - vin_fs,
        "ones": int(bits.sum()),
        "wrong_decisions": int(np.sum(judged & (d != (summer > 0)))),
        "decisions_under_1mv": int(np.sum(~judged)),
    }


def main():
    vdd = cli.parameter("vdd", 1.8)
    vin_fs = cli.parameter("vin_fs")
    path, columns = cli.wave_file("dc.txt")
    for name, value in measure(columns, vdd, vin_fs, path).items():
        cli.report(name, value)


if __name__ == "__main__":
    sys.exit(cli.run(main, "dsm_measure.dc"))
