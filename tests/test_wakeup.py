import numpy as np
import pytest

from dsm_measure import wakeup
from dsm_measure.waves import MeasureError

PERIOD = 390.625e-9
EDGE = 1e-9
VDD = 1.8


def pwl(points, t):
    times, values = zip(*points)
    return np.interp(t, times, values)


def step(level_times, t):
    """Piecewise-constant levels with 1 ns edges: [(start, level), ...]."""
    points = []
    for start, level in level_times:
        if points:
            points.append((start - EDGE / 2, points[-1][1]))
        points.append((start + EDGE / 2 if points else start, level))
    return pwl(points, t)


def wakeup_waves(delays=(11.2e-6, 11.9e-6), cm_at_ready=((5e-3, 1e-3), (-3e-3, -12e-3)),
                 vcm_bumps=(-20e-3, 35e-3), active_clocks=64, inputs_at_ready=((4e-3, -2e-3), (-9e-3, 6e-3)),
                 vcm_at_pre=(1e-3, -2e-3), cells_lag=(2e-9, -3e-9),
                 cm_after_pre=((4e-3, -6e-3), (2e-3, 1e-3))):
    """Two power-down cycles as the wakeup bench writes them."""
    release1 = 2.0e-6
    ready1 = release1 + delays[0]
    edges = 20e-9 + PERIOD * np.arange(200)
    active_start = edges[edges > ready1][3]
    power_down2 = active_start + (active_clocks + 0.5) * PERIOD
    release2 = power_down2 + 20 * PERIOD
    ready2 = release2 + delays[1]
    end = ready2 + 3e-6
    edges = edges[edges < end - PERIOD]

    grid = np.arange(0, end, PERIOD / 64)
    clk_points = [(0.0, 0.0)]
    for edge in edges:
        clk_points += [(edge - EDGE / 2, 0.0), (edge + EDGE / 2, VDD),
                       (edge + PERIOD / 2 - EDGE / 2, VDD), (edge + PERIOD / 2 + EDGE / 2, 0.0)]
    corners = [time for time, _ in clk_points]
    pre_times = [release1 + delays[0] - 12 * PERIOD, release2 + delays[1] - 12 * PERIOD]
    events = [release1, ready1, active_start, power_down2, release2, ready2, *pre_times,
              ready1 + cells_lag[0], ready2 + cells_lag[1],
              (pre_times[0] + ready1) / 2, (pre_times[1] + ready2) / 2]
    t = np.unique(np.concatenate((grid, corners, np.add.outer(events, [-EDGE, -EDGE / 2, 0, EDGE / 2, EDGE]).ravel(),
                                  [end])))

    columns = {"time": t, "v(clk)": pwl(clk_points, t)}
    columns["v(pd)"] = step([(0, VDD), (release1, 0), (power_down2, VDD), (release2, 0)], t)
    columns["v(ready)"] = step([(0, 0), (ready1, VDD), (power_down2, 0), (ready2, VDD)], t)
    columns["cells_ready"] = step([(0, 0), (ready1 + cells_lag[0], VDD), (power_down2, 0),
                                   (ready2 + cells_lag[1], VDD)], t)
    pre1 = release1 + delays[0] - 12 * PERIOD
    pre2 = release2 + delays[1] - 12 * PERIOD
    columns["pre"] = step([(0, VDD), (pre1, 0), (power_down2, VDD), (pre2, 0)], t)

    # supply: 9 uA settling then 2 uA in the second power-down, a 600 uA burst right after READY,
    # 150 uA with a clock-rate ripple in the active window, 400 uA after it
    active_end = active_start + active_clocks * PERIOD
    supply = step([(0, 1e-6), (release1, 100e-6), (ready1, 600e-6), (active_start, 150e-6),
                   (active_end, 400e-6), (power_down2, 9e-6), (release2 - 9.5 * PERIOD, 2e-6),
                   (release2, 100e-6), (ready2, 150e-6)], t)
    ripple = (t > active_start) & (t < active_end)
    supply[ripple] += 80e-6 * np.sin(2 * np.pi * (t[ripple] - active_start) / PERIOD)
    columns["isupply"] = supply
    # reference: 5 uA from VREFP while the string is on, 0.05 uA in power-down
    columns["ireference"] = step([(0, 5e-6), (power_down2, 0.05e-6), (release2, 5e-6)], t)

    for index, name in enumerate(("cm1", "cm2")):
        points = [(0, 0.6)]
        for pre, cm in zip(pre_times, cm_after_pre):
            points += [(pre + PERIOD - 50e-9, 0.9 + cm[index]), (pre + PERIOD + 50e-9, 0.9 + cm[index]),
                       (pre + PERIOD + 100e-9, 0.6)]
        for ready, cm in zip((ready1, ready2), cm_at_ready):
            points += [(ready - 300e-9, 0.6), (ready - 100e-9, 0.9 + cm[index]),
                       (ready + 100e-9, 0.9 + cm[index]), (ready + 300e-9, 0.95)]
        points.append((end, 0.95))
        columns[name] = pwl(sorted(points), t)

    # OTA input common mode against a VCMI that sits 20 mV off its nominal 0.3 V
    columns["vcmi"] = np.full_like(t, 0.32)
    for index, name in enumerate(("in1", "in2")):
        points = [(0, 0.1)]
        for ready, offset in zip((ready1, ready2), inputs_at_ready):
            points += [(ready - 300e-9, 0.6), (ready - 100e-9, 0.32 + offset[index]),
                       (ready + 100e-9, 0.32 + offset[index]), (ready + 300e-9, 0.32)]
        points.append((end, 0.32))
        columns[name] = pwl(sorted(points), t)

    # VCM sits at 0.65 V in power-down (string open), settles after each release, and at the PRE
    # release is off by vcm_at_pre; a bump between the PRE release and READY
    vcm_points = [(0, 0.65)]
    for release, pre, ready, bump, error in zip((release1, release2), pre_times, (ready1, ready2), vcm_bumps,
                                                vcm_at_pre):
        middle = (pre + ready) / 2
        vcm_points += [(release, 0.65), (release + 1e-6, 0.9 + error), (pre, 0.9 + error), (pre + 100e-9, 0.9),
                       (middle - 0.3e-6, 0.9), (middle, 0.9 + bump), (middle + 0.3e-6, 0.9), (ready, 0.9)]
    vcm_points += [(power_down2 + 1e-6, 0.65)]
    columns["vcm"] = pwl(sorted(vcm_points), t)
    return columns


@pytest.mark.parametrize("delays", [(11.2e-6, 11.9e-6), (11.9e-6, 11.2e-6)])
def test_ready_time_is_the_longer_cycle(delays):
    figures = wakeup.measure(wakeup_waves(delays=delays), VDD)
    assert figures["ready_us"] == pytest.approx(11.9, abs=1e-3)


@pytest.mark.parametrize("cm_at_ready", [
    ((5e-3, 1e-3), (-3e-3, -12e-3)),
    ((1e-3, 5e-3), (-12e-3, -3e-3)),
    ((-3e-3, -12e-3), (5e-3, 1e-3)),
    ((-12e-3, 1e-3), (5e-3, 2e-3)),
])
def test_cm_error_is_the_worst_node_and_cycle(cm_at_ready):
    figures = wakeup.measure(wakeup_waves(cm_at_ready=cm_at_ready), VDD)
    assert figures["cm_error_mv"] == pytest.approx(12.0, abs=1e-6)


@pytest.mark.parametrize("bumps", [(-20e-3, 35e-3), (35e-3, -20e-3), (-35e-3, 20e-3)])
def test_vcm_excursion_only_from_pre_release_to_ready(bumps):
    figures = wakeup.measure(wakeup_waves(vcm_bumps=bumps), VDD)
    assert figures["vcm_excursion_mv"] == pytest.approx(35.0, abs=1e-6)


@pytest.mark.parametrize("errors", [(1e-3, -2e-3), (-2e-3, 1e-3), (2e-3, 0.5e-3)])
def test_vcm_at_pre_release_is_the_worse_cycle(errors):
    figures = wakeup.measure(wakeup_waves(vcm_at_pre=errors), VDD)
    assert figures["vcm_at_pre_mv"] == pytest.approx(2.0, abs=1e-6)


@pytest.mark.parametrize("errors", [((4e-3, -6e-3), (2e-3, 1e-3)), ((1e-3, 2e-3), (-6e-3, 3e-3))])
def test_cm_after_pre_is_the_worst_node_and_cycle_one_clock_after_the_release(errors):
    figures = wakeup.measure(wakeup_waves(cm_after_pre=errors), VDD)
    assert figures["cm_after_pre_mv"] == pytest.approx(6.0, abs=1e-6)


def test_vcm_at_ready_is_the_worse_cycle():
    columns = wakeup_waves()
    t = columns["time"]
    ready = wakeup.measure(columns, VDD)["ready_us"]
    assert ready > 0
    readies = t[np.nonzero(np.diff((columns["v(ready)"] > VDD / 2).astype(int)) == 1)[0] + 1]
    for index, error in enumerate((-3e-3, 1.5e-3)):
        near = np.abs(t - readies[index]) < 50e-9
        columns["vcm"][near] = 0.9 + error
    figures = wakeup.measure(columns, VDD)
    assert figures["vcm_at_ready_mv"] == pytest.approx(3.0, abs=1e-6)


def test_pre_never_released_is_an_error():
    columns = wakeup_waves()
    columns["pre"] = np.full_like(columns["time"], VDD)
    with pytest.raises(MeasureError, match="PRE is not released"):
        wakeup.measure(columns, VDD)


def test_currents_over_their_windows():
    figures = wakeup.measure(wakeup_waves(), VDD)
    assert figures["pd_ua"] == pytest.approx(2.0, rel=1e-6)
    assert figures["pd_reference_ua"] == pytest.approx(0.05, rel=1e-6)
    assert figures["active_uw"] == pytest.approx(150.0 * VDD, rel=1e-4)
    assert "active_clocks" not in figures


def test_short_active_window_uses_whole_clocks():
    figures = wakeup.measure(wakeup_waves(active_clocks=40), VDD)
    assert figures["active_clocks"] == 40
    assert figures["active_uw"] == pytest.approx(150.0 * VDD, rel=1e-4)


def test_one_power_down_cycle_is_an_error():
    columns = wakeup_waves()
    keep = columns["time"] < 20e-6
    with pytest.raises(MeasureError, match="two power-down cycles"):
        wakeup.measure({name: values[keep] for name, values in columns.items()}, VDD)


def test_missing_ready_is_an_error():
    columns = wakeup_waves()
    columns["v(ready)"] = np.minimum(columns["v(ready)"], 0.5)
    with pytest.raises(MeasureError, match="READY does not rise"):
        wakeup.measure(columns, VDD)


def test_missing_column():
    columns = wakeup_waves()
    del columns["isupply"]
    with pytest.raises(MeasureError, match="no column isupply"):
        wakeup.measure(columns, VDD)


@pytest.mark.parametrize("inputs_at_ready", [((4e-3, -2e-3), (-9e-3, 6e-3)), ((-9e-3, 6e-3), (4e-3, -2e-3)),
                                             ((2e-3, 9e-3), (-1e-3, 3e-3))])
def test_input_cm_error_is_the_worst_amplifier_and_cycle_against_vcmi(inputs_at_ready):
    figures = wakeup.measure(wakeup_waves(inputs_at_ready=inputs_at_ready), VDD)
    assert figures["input_cm_error_mv"] == pytest.approx(9.0, abs=0.05)


@pytest.mark.parametrize("lag", [(2e-9, -3e-9), (-3e-9, 2e-9), (3e-9, 1e-9)])
def test_cells_ready_error_is_the_worse_wake_up(lag):
    figures = wakeup.measure(wakeup_waves(cells_lag=lag), VDD)
    assert figures["cells_ready_error_ns"] == pytest.approx(3.0, abs=0.05)


def test_cells_ready_one_clock_late():
    figures = wakeup.measure(wakeup_waves(cells_lag=(2e-9, PERIOD)), VDD)
    assert figures["cells_ready_error_ns"] == pytest.approx(390.6, abs=0.1)


def test_cells_ready_never_rising_is_an_error():
    columns = wakeup_waves()
    columns["cells_ready"] = np.zeros_like(columns["time"])
    with pytest.raises(MeasureError, match="READY of the sequencer cells does not rise"):
        wakeup.measure(columns, VDD)
