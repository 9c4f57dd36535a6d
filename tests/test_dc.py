import os
import subprocess
import sys

import numpy as np
import pytest

from dsm_measure import dc
from dsm_measure.waves import MeasureError, read_wrdata, write_wrdata

PERIOD = 390.625e-9
EDGE = 1e-9
VDD = 1.8
READY_AFTER_EDGE = 10
CLOCKS = 290


def bench_waves(bits, vdd=VDD, ready_edge=READY_AFTER_EDGE, summer=None):
    """CLK, DOUT and READY as a modulator bench would write them; bits[k] is DOUT across rising edge k.
    The comparator decides bit k at a CMPCLK rise 2 ns after CLK's fall in the clock before, on a
    summer output of summer[k] (5 mV of the bit's sign unless given); D follows 3 ns later."""
    edges = 50e-9 + PERIOD * np.arange(len(bits))
    clk_t, clk_v = [0.0], [0.0]
    for edge in edges:
        clk_t += [edge - EDGE / 2, edge + EDGE / 2, edge + PERIOD / 2 - EDGE / 2, edge + PERIOD / 2 + EDGE / 2]
        clk_v += [0.0, vdd, vdd, 0.0]
    dout_t, dout_v = [0.0], [bits[0] * vdd]
    for k in range(1, len(bits)):
        change = edges[k - 1] + PERIOD / 2 + 20e-9
        dout_t += [change - EDGE / 2, change + EDGE / 2]
        dout_v += [bits[k - 1] * vdd, bits[k] * vdd]
    ready_time = edges[ready_edge] + 5e-9
    ready_t = [0.0, ready_time - EDGE / 2, ready_time + EDGE / 2]
    ready_v = [0.0, 0.0, vdd]

    if summer is None:
        summer = np.where(np.asarray(bits) > 0, 5e-3, -5e-3)
    cmp_t, cmp_v, d_t, d_v, sum_t, sum_v = [0.0], [vdd], [0.0], [bits[0] * vdd], [0.0], [0.0]
    for k in range(1, len(bits)):
        rise = edges[k - 1] + PERIOD / 2 + 2e-9
        cmp_t += [rise - PERIOD / 2, rise - PERIOD / 2 + EDGE, rise - EDGE / 2, rise + EDGE / 2]
        cmp_v += [vdd, 0.0, 0.0, vdd]
        sum_t += [rise - 20e-9, rise - 19e-9, rise + 5e-9, rise + 6e-9]
        sum_v += [0.0, summer[k], summer[k], 0.0]
        d_t += [rise + 3e-9 - EDGE / 2, rise + 3e-9 + EDGE / 2]
        d_v += [bits[k - 1] * vdd, bits[k] * vdd]

    t = np.unique(np.concatenate((clk_t, dout_t, ready_t, cmp_t, d_t, sum_t, [edges[-1] + PERIOD])))
    return {
        "time": t,
        "v(clk)": np.interp(t, clk_t, clk_v),
        "v(dout)": np.interp(t, dout_t, dout_v),
        "v(ready)": np.interp(t, ready_t, ready_v),
        "sum": np.interp(t, sum_t, sum_v),
        "v(xdut.cmpclk)": np.interp(t, cmp_t, cmp_v),
        "v(xdut.d)": np.interp(t, d_t, d_v),
    }


def expected_mean(bits):
    w = np.convolve(np.ones(128), np.ones(129))
    chosen = np.asarray(bits[READY_AFTER_EDGE + 5:READY_AFTER_EDGE + 5 + 256])
    return np.sum(w * (2 * chosen - 1)) / np.sum(w), int(chosen.sum())


@pytest.fixture
def random_bits():
    return (np.random.default_rng(7).random(CLOCKS) < 0.75).astype(int)


def test_mean_from_fifth_edge_after_ready(random_bits, tmp_path):
    write_wrdata(tmp_path / "dc.txt", bench_waves(random_bits))
    figures = dc.measure(read_wrdata(tmp_path / "dc.txt"), VDD, 0.5)
    mean, ones = expected_mean(random_bits)
    assert figures["sinc2_mean"] == pytest.approx(mean, abs=1e-12)
    assert figures["ones"] == ones

    # one edge early or late, or the falling edge, gives another mean
    shifted = np.concatenate(([0], random_bits[:-1]))
    assert abs(expected_mean(shifted)[0] - mean) > 1e-5


@pytest.mark.parametrize("vin_fs", [0.4, 0.6])
def test_error_is_absolute_signed_kept(random_bits, vin_fs):
    figures = dc.measure(bench_waves(random_bits), VDD, vin_fs)
    mean, _ = expected_mean(random_bits)
    assert figures["signed_error"] == pytest.approx(mean - vin_fs, abs=1e-12)
    assert figures["mean_error"] == pytest.approx(abs(mean - vin_fs), abs=1e-12)


def test_stuck_low_output_fails_the_limit():
    figures = dc.measure(bench_waves(np.zeros(CLOCKS, int)), VDD, 0.5)
    assert figures["sinc2_mean"] == -1.0
    assert figures["mean_error"] == pytest.approx(1.5)


def test_decisions_against_the_summer(random_bits):
    figures = dc.measure(bench_waves(random_bits), VDD, 0.5)
    assert figures["wrong_decisions"] == 0
    assert figures["decisions_under_1mv"] == 0

    # inside the sinc2 window: one decision against a 2 mV output, one against 0.5 mV
    summer = np.where(random_bits > 0, 5e-3, -5e-3)
    first = READY_AFTER_EDGE + 5
    summer[first + 10] = -2e-3 if random_bits[first + 10] else 2e-3
    summer[first + 20] = -0.5e-3 if random_bits[first + 20] else 0.5e-3
    # outside it: the decision behind the edge before the window
    summer[first - 1] = -summer[first - 1]
    figures = dc.measure(bench_waves(random_bits, summer=summer), VDD, 0.5)
    assert figures["wrong_decisions"] == 1
    assert figures["decisions_under_1mv"] == 1

    # a comparator that always answers one way is caught on every bit of the other sign
    stuck = np.ones(CLOCKS, int)
    waves = bench_waves(stuck, summer=np.where(random_bits > 0, 5e-3, -5e-3))
    window = random_bits[first:first + 256]
    assert dc.measure(waves, VDD, 0.5)["wrong_decisions"] == int(np.sum(window == 0))


def test_decisions_need_cmpclk(random_bits):
    waves = bench_waves(random_bits)
    del waves["v(xdut.cmpclk)"]
    with pytest.raises(MeasureError, match="no column v\\(xdut.cmpclk\\)"):
        dc.measure(waves, VDD, 0.5)


def test_threshold_follows_vdd(random_bits):
    waves = bench_waves(random_bits, vdd=0.8)
    assert dc.measure(waves, 0.8, 0.5)["sinc2_mean"] == pytest.approx(expected_mean(random_bits)[0])
    with pytest.raises(MeasureError, match="READY never rises"):
        dc.measure(waves, 1.8, 0.5)


def test_too_few_clocks(random_bits):
    with pytest.raises(MeasureError, match="rising CLK edges after READY"):
        dc.measure(bench_waves(random_bits[:READY_AFTER_EDGE + 200]), VDD, 0.5)


def test_missing_column(random_bits):
    waves = bench_waves(random_bits)
    del waves["v(ready)"]
    with pytest.raises(MeasureError, match="no column v\\(ready\\)"):
        dc.measure(waves, VDD, 0.5)


def run_command(folder, **environment):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    env.update(SIGNOFF_DIR=str(folder), **environment)
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    return subprocess.run([sys.executable, "-m", "dsm_measure.dc"], cwd=root, env=env,
                          capture_output=True, text=True)


def test_command_prints_figures(random_bits, tmp_path):
    write_wrdata(tmp_path / "dc.txt", bench_waves(random_bits))
    result = run_command(tmp_path, SIGNOFF_VIN_FS="0.5", SIGNOFF_VDD="1.8")
    assert result.returncode == 0, result.stderr
    lines = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert set(lines) == {"sinc2_mean", "mean_error", "signed_error", "ones", "wrong_decisions",
                          "decisions_under_1mv"}
    assert float(lines["sinc2_mean"]) == pytest.approx(expected_mean(random_bits)[0], abs=1e-6)


def test_command_fails_clearly(random_bits, tmp_path):
    result = run_command(tmp_path, SIGNOFF_VIN_FS="0.5")
    assert result.returncode != 0
    assert "dc.txt: no such file" in result.stderr

    write_wrdata(tmp_path / "dc.txt", bench_waves(random_bits))
    result = run_command(tmp_path)
    assert result.returncode != 0
    assert "SIGNOFF_VIN_FS is not set" in result.stderr

    (tmp_path / "dc.txt").write_text(" time v(clk) v(dout) v(ready)\n 0 0 0 0\n 1e-9 0.9 ** 0\n")
    result = run_command(tmp_path, SIGNOFF_VIN_FS="0.5")
    assert result.returncode != 0
    assert "not a row of numbers" in result.stderr
