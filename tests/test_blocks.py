import numpy as np
import pytest

from dsm_measure import blocks
from dsm_measure.waves import MeasureError
from test_loop import BETA, F, GM, GO, columns_of, common_mode, differential


def ramp(positive, negative, gain=2000.0, offset=1e-4):
    """Output and input difference of an OTA whose gain falls as 1 / (1 + (v/a)^4), with a its own
    on either side; the gain is a tenth of its value at balance at v = a 9^(1/4)."""
    v = np.linspace(-1.5, 1.5, 3001)
    a = np.where(v > 0, positive, negative)
    difference = offset + (v + v ** 5 / (5 * a ** 4)) / gain
    return v, difference


@pytest.mark.parametrize("positive, negative, worst", [(0.5, 0.6, 0.5), (0.6, 0.5, 0.5)])
def test_swing_where_the_gain_falls_to_a_tenth(positive, negative, worst):
    limit, gain = blocks.swing(*ramp(positive, negative))
    assert limit == pytest.approx(worst * 9 ** 0.25, rel=0.01)
    assert gain == pytest.approx(2000, rel=0.01)


def test_swing_beyond_the_ramp_fails():
    with pytest.raises(MeasureError, match="beyond"):
        blocks.swing(*ramp(2.0, 2.0))


def test_swing_without_negative_feedback_fails():
    v, difference = ramp(0.5, 0.5)
    with pytest.raises(MeasureError, match="negative-feedback"):
        blocks.swing(v, -difference)


def step(slew, direction=1.0, tau=9e-9, start=20e-9, kick=0.4, final=-0.375):
    """A transfer as the integrator makes it: a kick through Ci, slewing, then settling."""
    t = np.arange(0, 200e-9, 0.05e-9)
    kick, final = direction * kick, direction * final
    linear = slew * tau
    target_of_slew = final - np.sign(final - kick) * linear
    slewing = abs(target_of_slew - kick) / slew
    v = np.zeros_like(t)
    rising = (t >= start) & (t < start + 1e-9)
    v[rising] = kick * (t[rising] - start) / 1e-9
    moving = (t >= start + 1e-9) & (t < start + 1e-9 + slewing)
    v[moving] = kick + np.sign(final - kick) * slew * (t[moving] - start - 1e-9)
    settling = t >= start + 1e-9 + slewing
    v[settling] = final + (target_of_slew - final) * np.exp(-(t[settling] - start - 1e-9 - slewing) / tau)
    return t, v


@pytest.mark.parametrize("direction", [1.0, -1.0])
def test_slew_rate_of_a_known_step(direction):
    t, v = step(10e6, direction)
    assert blocks.slew_rate(t, v, 20e-9) == pytest.approx(10e6, rel=0.01)


def test_slew_rate_scales():
    t, v = step(5e6)
    assert blocks.slew_rate(t, v, 20e-9) == pytest.approx(5e6, rel=0.01)


def test_unsettled_step_fails():
    t, v = step(1e6)
    with pytest.raises(MeasureError, match="not settled"):
        blocks.slew_rate(t, v, 20e-9)


def test_loop_figures_dc_gain_and_feedback():
    figures = blocks.loop_figures(columns_of(differential(), common_mode()), "loop.txt")
    assert figures["gain"] == pytest.approx(GM / GO, rel=0.01)
    assert figures["beta"] == pytest.approx(BETA, rel=1e-6)


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "params.txt"
    blocks.write(path, {"b1": 0.5, "ota1_gain": 2682.4, "seed": 1})
    assert path.read_text().split("\n")[1:4] == ["b1 = 0.5", "ota1_gain = 2682.4", "seed = 1"]
