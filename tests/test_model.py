from pathlib import Path

import numpy as np
import pytest

from dsm_measure import model_run, spectrum
from dsm_measure.sinc2 import sinc2_mean
from dsm_measure.waves import MeasureError

IDEAL = Path(__file__).parent / "cases" / "model_ideal.txt"
POINTS = 65536
BIN = 67
BOLTZMANN = 1.380649e-23


def ideal(**changes):
    values = {}
    for line in IDEAL.read_text().split("\n"):
        if "=" in line and not line.startswith("#"):
            name, value = (part.strip() for part in line.split("="))
            values[name] = value
    values.update({name: str(value) for name, value in changes.items()})
    return values


@pytest.fixture(scope="module")
def program(tmp_path_factory):
    return model_run.build(tmp_path_factory.mktemp("model"))


def write(folder, values, name="params.txt"):
    path = folder / name
    path.write_text("".join(f"{key} = {value}\n" for key, value in values.items()))
    return path


def sndr(program, folder, values, level_dbfs=-6.0):
    bits, _ = model_run.simulate(program, write(folder, values), folder, "tone", POINTS,
                                 amplitude=10 ** (level_dbfs / 20), tone_bin=BIN, points=POINTS)
    return spectrum.sndr_db(2.0 * bits - 1.0, BIN, 256)


def test_ideal_loop_reads_85_db(program, tmp_path):
    assert sndr(program, tmp_path, ideal()) == pytest.approx(85.1, abs=1.0)


def test_ideal_peaks_at_minus_6_dbfs(program, tmp_path):
    _, summary = model_run.simulate(program, write(tmp_path, ideal()), tmp_path, "tone", POINTS,
                                    amplitude=10 ** (-6 / 20), tone_bin=BIN, points=POINTS)
    assert summary["x1_peak"] == pytest.approx(0.89, abs=0.03)
    assert summary["x2_peak"] == pytest.approx(0.40, abs=0.02)


def test_scaled_loop_loses_only_when_it_clips(program, tmp_path):
    # A single-bit loop absorbs b1 = 1, unless x1 (then about 1.8 FS) clips at the OTA's swing.
    assert sndr(program, tmp_path, ideal(b1=1.0)) == pytest.approx(85.1, abs=1.0)
    assert sndr(program, tmp_path, ideal(ota1_swing_v=0.5)) == pytest.approx(85.1, abs=1.0)
    assert sndr(program, tmp_path, ideal(b1=1.0, ota1_swing_v=0.5)) < 70


def test_half_cf1_loses_the_resolution(program, tmp_path):
    assert sndr(program, tmp_path, ideal(k1=2.0)) < 60


def test_leak_and_slewing_cost_resolution(program, tmp_path):
    assert sndr(program, tmp_path, ideal(ota1_gain=20)) < 83
    assert sndr(program, tmp_path, ideal(ota1_slew_v_us=1.0)) < 40


# In-band noise ten times the quantisation noise of the ideal loop (85.1 dB at -6 dBFS) leaves
# 85.1 - 10 log10(11) = 74.7 dB.
NOISE_FS2 = 10 * 10 ** (-6 / 10) / 2 / 10 ** 8.51
PER_SAMPLE_V2 = NOISE_FS2 * 128 * 0.5 ** 2
WITH_NOISE_DB = 85.1 - 10 * np.log10(11)


def test_kt_over_c_of_cs1(program, tmp_path):
    cs1_pf = 4 * BOLTZMANN * 300.15 / PER_SAMPLE_V2 * 1e12
    assert sndr(program, tmp_path, ideal(cs1_pf=cs1_pf)) == pytest.approx(WITH_NOISE_DB, abs=0.6)


def test_ota_white_noise(program, tmp_path):
    density = PER_SAMPLE_V2 / (np.pi / 2 * 10e6)
    values = ideal(ota1_white_v2_hz=density, ota1_loop_mhz=10)
    assert sndr(program, tmp_path, values) == pytest.approx(WITH_NOISE_DB, abs=0.6)


def test_flicker_noise(program, tmp_path):
    values = ideal(ota1_flicker_v2=NOISE_FS2 * 0.5 ** 2)
    assert sndr(program, tmp_path, values) == pytest.approx(WITH_NOISE_DB, abs=0.6)


@pytest.mark.parametrize("level", [-0.5, 0.0, 0.5])
def test_ideal_dc_mean_is_exact(program, tmp_path, level):
    bits, _ = model_run.simulate(program, write(tmp_path, ideal()), tmp_path, "dc", 256, dc=level, skip=4)
    assert sinc2_mean(bits) == pytest.approx(level, abs=1e-9)


def test_input_offset_moves_the_mean(program, tmp_path):
    bits, _ = model_run.simulate(program, write(tmp_path, ideal(ota1_offset_mv=5.0)), tmp_path, "dc", 256,
                                 dc=0.25, skip=4)
    assert sinc2_mean(bits) == pytest.approx(0.25 + 0.01, abs=2e-3)


def expect_failure(program, folder, text, message):
    path = folder / "params.txt"
    path.write_text(text)
    with pytest.raises(MeasureError, match=message):
        model_run.simulate(program, path, folder, "bad", 16)


def lines(values):
    return "".join(f"{key} = {value}\n" for key, value in values.items())


def test_missing_file_fails(program, tmp_path):
    with pytest.raises(MeasureError, match="can't be opened"):
        model_run.simulate(program, tmp_path / "absent.txt", tmp_path, "bad", 16)


def test_missing_key_fails(program, tmp_path):
    values = ideal()
    del values["k2"]
    expect_failure(program, tmp_path, lines(values), "parameter k2 is missing")


def test_garbled_number_fails(program, tmp_path):
    expect_failure(program, tmp_path, lines(ideal(b1="0.5x")), "b1 = 0.5x is not a number")
    expect_failure(program, tmp_path, lines(ideal(c2="1e")), "c2 = 1e is not a number")


def test_out_of_range_fails(program, tmp_path):
    expect_failure(program, tmp_path, lines(ideal(ota1_beta=1.5)), "ota1_beta = 1.5 is outside")


def test_line_without_equals_fails(program, tmp_path):
    expect_failure(program, tmp_path, lines(ideal()) + "k1 4\n", "is not 'name = number'")


def test_repeated_key_fails(program, tmp_path):
    expect_failure(program, tmp_path, lines(ideal()) + "k1 = 4\n", "k1 given twice")


def test_dout_at_an_edge_is_the_decision_of_the_transfer_before_it(program, tmp_path):
    # As in the transistor runs: x1 just before rising edge k+1 is x1 before edge k plus
    # b1 (u - v), with v the DOUT sampled at edge k+1.
    model_run.simulate(program, write(tmp_path, ideal()), tmp_path, "dc", 64, dc=0.3, trace=True)
    trace = np.loadtxt(tmp_path / "dc.trace", skiprows=1)
    v = 2.0 * trace[:, 1] - 1.0
    x1 = trace[:, 2]
    assert np.allclose(np.diff(x1), 0.5 * (0.3 - v[1:]), atol=1e-4)
