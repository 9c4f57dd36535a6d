"""Triangular (sinc2) window over 256 clocks and the bitstream mean under it."""

import numpy as np

from .waves import MeasureError

LENGTH = 256


def window(length=LENGTH):
    # two boxes of 128 and 129 clocks convolved
    k = np.arange(length)
    return np.minimum(k + 1, length - k).astype(float)


def sinc2_mean(bits):
    bits = np.asarray(bits)
    if bits.size != LENGTH:
        raise MeasureError(f"sinc2 mean needs {LENGTH} bits, got {bits.size}")
    if not np.all((bits == 0) | (bits == 1)):
        raise MeasureError("sinc2 mean needs bits of 0 and 1")
    w = window()
    levels = 2.0 * bits - 1.0
    return float(np.sum(w * levels) / np.sum(w))
