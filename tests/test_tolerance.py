import os
import subprocess
import sys

import numpy as np
import pytest

from dsm_measure import tolerance
from dsm_measure.dc import FIRST_EDGE_AFTER_READY
from dsm_measure.waves import MeasureError, write_wrdata

PERIOD = 390.625e-9
EDGE = 1e-9
VDD = 1.8
READY_EDGE = 10
CLOCKS = 280
GAIN = 0.5
OFFSET_FS = 0.003
ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


def loop_bits(vin, clocks=CLOCKS, seed=5):
    """Bits of a first-order loop on a DC input, x1 in FS held between clocks."""
    rng = np.random.default_rng(seed)
    bits = np.zeros(clocks, int)
    x1 = np.zeros(clocks)
    state = rng.uniform(-0.1, 0.1)
    for k in range(clocks):
        bits[k] = int(state > 0)
        state += GAIN * (vin - (2 * bits[k] - 1)) + GAIN * OFFSET_FS
        x1[k] = state
    return bits, x1


def dc_waves(bits, x1):
    """CLK, DOUT, READY and x1 (V) as the dc bench writes them; DOUT and x1 hold across each rising edge."""
    edges = 50e-9 + PERIOD * np.arange(len(bits))
    clk_t, clk_v = [0.0], [0.0]
    for edge in edges:
        clk_t += [edge - EDGE / 2, edge + EDGE / 2, edge + PERIOD / 2 - EDGE / 2, edge + PERIOD / 2 + EDGE / 2]
        clk_v += [0.0, VDD, VDD, 0.0]
    dout_t, dout_v, x1_t, x1_v = [0.0], [bits[0] * VDD], [0.0], [x1[0] * 0.5]
    for k in range(1, len(bits)):
        change = edges[k - 1] + PERIOD / 2 + 20e-9
        dout_t += [change - EDGE / 2, change + EDGE / 2]
        dout_v += [bits[k - 1] * VDD, bits[k] * VDD]
        x1_t += [change - EDGE / 2, change + EDGE / 2]
        x1_v += [x1[k - 1] * 0.5, x1[k] * 0.5]
    ready = edges[READY_EDGE] + 5e-9
    ready_t, ready_v = [0.0, ready - EDGE / 2, ready + EDGE / 2], [0.0, 0.0, VDD]
    t = np.unique(np.concatenate((clk_t, dout_t, x1_t, ready_t, [edges[-1] + PERIOD])))
    return {
        "time": t,
        "v(clk)": np.interp(t, clk_t, clk_v),
        "v(dout)": np.interp(t, dout_t, dout_v),
        "v(ready)": np.interp(t, ready_t, ready_v),
        "x1": np.interp(t, x1_t, x1_v),
    }


def write_time(folder, user):
    (folder / "time.txt").write_text(f"user {user} system 1.50 elapsed {user + 4}\n")


def dc_folder(root, variants=("klu", "sparse"), changed_offset=0.0):
    (root / "tt").mkdir(parents=True)
    (root / "tt" / "vdd").write_text(f"{VDD}\n")
    for vin in tolerance.INPUTS:
        bits, x1 = loop_bits(float(vin))
        for variant in variants:
            folder = root / "tt" / vin / variant
            folder.mkdir(parents=True)
            shifted = x1
            if variant == variants[1]:
                # the changed run adds an offset to each increment
                shifted = x1 + GAIN * changed_offset * np.arange(x1.size)
            write_wrdata(folder / "dc.txt", dc_waves(bits, shifted))
            write_time(folder, 300.0 if variant == variants[0] else 400.0)
    return root


def test_offset_fit_known_answer():
    runs = [(float(vin), *loop_bits(float(vin))) for vin in tolerance.INPUTS]
    gain, offset = tolerance.offset_fit(runs)
    assert gain == pytest.approx(GAIN, rel=1e-9)
    assert offset == pytest.approx(OFFSET_FS, abs=1e-9)

    # the decision taken one clock late fits a negative gain
    late = [(vin, np.concatenate(([0], bits[:-1])), x1) for vin, bits, x1 in runs]
    with pytest.raises(MeasureError, match="not positive"):
        tolerance.offset_fit(late)


def test_compare_dc_reads_the_offset_shift(tmp_path):
    folder = dc_folder(tmp_path, changed_offset=2e-4)
    figures = tolerance.compare_dc(str(folder), "tt", VDD, ("klu", "sparse"), timed=True)
    assert figures["offset_klu_fs"] == pytest.approx(OFFSET_FS, abs=1e-7)
    assert figures["offset_sparse_fs"] == pytest.approx(OFFSET_FS + 2e-4, abs=1e-7)
    assert figures["offset_shift_fs"] == pytest.approx(2e-4, rel=1e-4)
    assert figures["gain_klu"] == pytest.approx(GAIN, rel=1e-5)
    assert figures["bits_differing_0.5"] == 0
    assert figures["first_differing_clock_0.5"] == -1
    assert figures["sinc2_mean_shift_0.5"] == 0
    assert figures["cpu_seconds_klu_0.5"] == 300.0
    assert figures["cpu_seconds_sparse_-0.5"] == 400.0


def test_compare_dc_counts_differing_bits(tmp_path):
    folder = dc_folder(tmp_path)
    bits, x1 = loop_bits(0.5)
    start = READY_EDGE + 1 + FIRST_EDGE_AFTER_READY - 1
    bits[start + 40:start + 43] ^= 1
    write_wrdata(folder / "tt" / "0.5" / "sparse" / "dc.txt", dc_waves(bits, x1))
    figures = tolerance.compare_dc(str(folder), "tt", VDD, ("klu", "sparse"))
    assert figures["bits_differing_0.5"] == 3
    assert figures["first_differing_clock_0.5"] == 40
    assert figures["sinc2_mean_shift_0.5"] > 0
    assert "cpu_seconds_klu_0.5" not in figures


def test_window_spread_and_dout_timing():
    bits, x1 = loop_bits(0.5)
    waves = dc_waves(bits, x1)
    start = READY_EDGE + 1 + FIRST_EDGE_AFTER_READY - 1
    means = [tolerance.sinc2_mean(bits[start + shift:start + shift + tolerance.LENGTH])
             for shift in range(tolerance.LATER_WINDOWS + 1)]
    assert tolerance.window_spread(waves, VDD, "dc.txt") == pytest.approx(max(means) - min(means), abs=1e-12)
    assert max(means) > min(means)

    # DOUT changes 20 ns after each falling CLK edge
    earliest, latest = tolerance.dout_delays(waves, VDD, "dc.txt")
    assert earliest == pytest.approx(PERIOD / 2 * 1e9 + 20, abs=0.01)
    assert latest == pytest.approx(PERIOD / 2 * 1e9 + 20, abs=0.01)

    short = dc_waves(bits[:start + tolerance.LENGTH + 2], x1[:start + tolerance.LENGTH + 2])
    with pytest.raises(MeasureError, match="needed for the later windows"):
        tolerance.window_spread(short, VDD, "dc.txt")


def test_dout_flip_near_the_clock_edge_shows():
    bits, x1 = loop_bits(0.5)
    waves = dc_waves(bits, x1)
    # a glitch 7 ns after the rising edge of clock 100
    glitch = 50e-9 + 100 * PERIOD + 7e-9
    t = np.union1d(waves["time"], glitch + np.array([-0.5e-9, 0.5e-9, 2.5e-9, 3.5e-9]))
    waves = {name: np.interp(t, waves["time"], values) for name, values in waves.items()}
    inside = (t > glitch) & (t < glitch + 3e-9)
    waves["v(dout)"] = np.where(inside, VDD - waves["v(dout)"], waves["v(dout)"])
    earliest, _ = tolerance.dout_delays(waves, VDD, "dc.txt")
    assert earliest < 8


def test_cpu_seconds(tmp_path):
    write_time(tmp_path, 329.77)
    assert tolerance.cpu_seconds(str(tmp_path)) == 329.77

    (tmp_path / "time.txt").write_text("Command exited with non-zero status 1\nuser 3.1 system 0.2 elapsed 3.5\n")
    with pytest.raises(MeasureError, match="not a line of user"):
        tolerance.cpu_seconds(str(tmp_path))
    (tmp_path / "time.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        tolerance.cpu_seconds(str(tmp_path))


def test_compare_bench_shift_is_changed_minus_written(tmp_path):
    for variant, level in (("klu", 1.0), ("sparse", 1.25)):
        folder = tmp_path / "tt" / variant
        folder.mkdir(parents=True)
        write_wrdata(folder / "wakeup.txt", {"time": np.array([0.0, 1.0]), "v(x)": np.array([level, level])})
        write_time(folder, 100.0)

    def measure(columns, vdd, path):
        return {"level_mv": float(columns["v(x)"][0]) * 1e3 / vdd * VDD}

    figures = tolerance.compare_bench(str(tmp_path), "tt", VDD, ("klu", "sparse"), measure, "wakeup", timed=True)
    assert figures["level_mv_klu"] == 1000.0
    assert figures["level_mv_shift"] == pytest.approx(250.0)
    assert figures["cpu_seconds_sparse"] == 100.0
    assert "cpu_seconds_shift" not in figures

    (tmp_path / "tt" / "sparse" / "wakeup.txt").unlink()
    with pytest.raises(MeasureError, match="no such file"):
        tolerance.compare_bench(str(tmp_path), "tt", VDD, ("klu", "sparse"), measure, "wakeup")


def run_command(*arguments):
    return subprocess.run([sys.executable, "-m", "dsm_measure.tolerance", *arguments], cwd=ROOT,
                          capture_output=True, text=True)


def test_command_verdict(tmp_path):
    dc_folder(tmp_path / "small", changed_offset=2e-4)
    result = run_command("--variants", "klu", "sparse", "--timed", str(tmp_path / "small"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1].endswith(": keep klu")

    dc_folder(tmp_path / "large", changed_offset=2e-3)
    result = run_command("--variants", "klu", "sparse", str(tmp_path / "large"))
    assert result.returncode == 0, result.stderr
    assert result.stdout.splitlines()[-1].endswith(": klu moves the offset")


def test_command_fails_on_missing_runs(tmp_path):
    result = run_command(str(tmp_path / "absent"))
    assert result.returncode == 1
    assert "no such folder" in result.stderr

    dc_folder(tmp_path, variants=("klu", "sparse"))
    result = run_command(str(tmp_path))
    assert result.returncode == 1
    assert "loose/dc.txt: no such file" in result.stderr

    (tmp_path / "tt" / "0.5" / "klu" / "time.txt").unlink()
    result = run_command("--variants", "klu", "sparse", "--timed", str(tmp_path))
    assert result.returncode == 1
    assert "time.txt: no such file" in result.stderr
