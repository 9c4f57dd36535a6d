import numpy as np
import pytest

from dsm_measure.waves import (MeasureError, average_over_clocks, clock_period, column,
                               falling_edges, read_wrdata, rising_edges, sample, write_wrdata)

CASES = __file__.rsplit("/", 1)[0] + "/cases"


def test_read_roundtrip_lower_case(tmp_path):
    path = tmp_path / "w.txt"
    write_wrdata(path, {"time": [0, 1, 2], "V(CLK)": [0.0, 1.8, 0.0]})
    columns = read_wrdata(path)
    assert list(columns) == ["time", "v(clk)"]
    assert columns["v(clk)"][1] == 1.8


def test_complex_vector_from_ngspice_ac():
    columns = read_wrdata(f"{CASES}/ac_rc.txt")
    g = columns["v(b)"]
    assert np.iscomplexobj(g)
    # one pole at 159.15 kHz
    f = columns["frequency"]
    expected = 1 / (1 + 1j * f / 159154.9)
    assert np.allclose(g, expected, rtol=1e-4)
    assert np.allclose(columns["g_re"], expected.real, rtol=1e-4)


@pytest.mark.parametrize("case, message", [
    ("garbled.txt", "not a row of numbers"),
    ("no_header.txt", "no header"),
    ("short_row.txt", "values under"),
    ("nan.txt", "non-finite"),
])
def test_bad_files_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(f"{CASES}/{case}")


def test_missing_file_and_column(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt")
    with pytest.raises(MeasureError, match="no column v\\(ready\\)"):
        column({"time": np.zeros(2)}, "v(ready)")


def test_edges_interpolate_and_keep_direction():
    t = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    v = np.array([0.0, 1.0, 1.0, 0.0, 1.0])
    assert np.allclose(rising_edges(t, v, 0.25), [0.25, 3.25])
    assert np.allclose(falling_edges(t, v, 0.25), [2.75])


def test_sample_inside_and_outside():
    t = np.array([0.0, 1.0])
    assert np.allclose(sample(t, np.array([0.0, 2.0]), [0.25]), [0.5])
    with pytest.raises(MeasureError, match="outside"):
        sample(t, np.array([0.0, 2.0]), [1.5])


def test_average_over_whole_clocks():
    # a ramp plus a sine at the clock; whole periods remove the sine exactly
    period = 1e-6
    t = np.linspace(0, 20e-6, 20001)
    y = 3.0 + 2.0 * np.sin(2 * np.pi * t / period) + 1e5 * t
    start = 2.3e-6
    mean = average_over_clocks(t, y, start, period, 10)
    assert mean == pytest.approx(3.0 + 1e5 * (start + 5e-6), rel=1e-5)


def test_average_window_outside_data():
    t = np.linspace(0, 10e-6, 101)
    y = np.ones_like(t)
    with pytest.raises(MeasureError, match="leaves the data"):
        average_over_clocks(t, y, 5e-6, 1e-6, 6)
    with pytest.raises(MeasureError, match="leaves the data"):
        average_over_clocks(t, y, -1e-6, 1e-6, 2)


def test_clock_period_needs_edges():
    assert clock_period(np.array([0.0, 2.0, 4.0, 6.1])) == pytest.approx(2.0)
    with pytest.raises(MeasureError, match="too few"):
        clock_period(np.array([0.0, 1.0]))


def test_repeated_time_point_is_read_and_falling_scale_fails(tmp_path):
    path = tmp_path / "repeat.txt"
    write_wrdata(path, {"time": [0.0, 1.0, 1.0, 2.0], "v(a)": [0.0, 0.5, 0.7, 1.0]})
    assert read_wrdata(path)["v(a)"][2] == 0.7
    write_wrdata(path, {"time": [0.0, 2.0, 1.0], "v(a)": [0.0, 0.5, 1.0]})
    with pytest.raises(MeasureError, match="does not increase"):
        read_wrdata(path)
