"""Sinc2 mean of DOUT after wake-up, against the DC input (python3 -m dsm_measure.dc)."""

import sys

from . import cli
from .sinc2 import LENGTH, sinc2_mean
from .waves import MeasureError, column, rising_edges, sample

FIRST_EDGE_AFTER_READY = 5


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


def measure(columns, vdd, vin_fs, path="dc.txt"):
    bits = bits_after_ready(columns, vdd, path)
    mean = sinc2_mean(bits)
    return {
        "sinc2_mean": mean,
        "mean_error": abs(mean - vin_fs),
        "signed_error": mean - vin_fs,
        "ones": int(bits.sum()),
    }


def main():
    vdd = cli.parameter("vdd", 1.8)
    vin_fs = cli.parameter("vin_fs")
    path, columns = cli.wave_file("dc.txt")
    for name, value in measure(columns, vdd, vin_fs, path).items():
        cli.report(name, value)


if __name__ == "__main__":
    sys.exit(cli.run(main, "dsm_measure.dc"))
