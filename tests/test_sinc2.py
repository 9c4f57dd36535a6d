import numpy as np
import pytest

from dsm_measure.sinc2 import sinc2_mean, window
from dsm_measure.waves import MeasureError


def test_window_is_two_boxes_convolved():
    boxes = np.convolve(np.ones(128), np.ones(129))
    assert np.array_equal(window(), boxes)
    assert window()[0] == 1 and window()[127] == 128 and window()[128] == 128 and window()[255] == 1


@pytest.mark.parametrize("bits, mean", [
    (np.ones(256, int), 1.0),
    (np.zeros(256, int), -1.0),
    (np.tile([1, 0], 128), 0.0),
    (np.tile([1, 1, 1, 0], 64), 0.5),
])
def test_known_means(bits, mean):
    assert sinc2_mean(bits) == pytest.approx(mean, abs=1e-12)


def test_weighting_favours_the_middle():
    bits = np.zeros(256, int)
    bits[100:156] = 1
    w = window()
    assert sinc2_mean(bits) == pytest.approx((2 * w[100:156].sum() - w.sum()) / w.sum())
    assert sinc2_mean(bits) > 2 * 56 / 256 - 1


def test_bad_bits():
    with pytest.raises(MeasureError, match="256 bits"):
        sinc2_mean(np.ones(255, int))
    with pytest.raises(MeasureError, match="0 and 1"):
        sinc2_mean(np.full(256, 2))
