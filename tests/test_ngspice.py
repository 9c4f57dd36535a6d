import pytest

from dsm_measure import ngspice
from dsm_measure.waves import MeasureError


def deck_files(folder):
    (folder / "parts.spice").write_text(
        "* parts\n.subckt ota a b\nr1 a b 1k\n.ends ota\n.subckt buffer a\n+ b\nr1 a b 1\n.ends\n")
    (folder / "deck.sp").write_text(
        "* bench title\n.include parts.spice\n.param vin_fs=0.25\nx1 in out ota\nx2 in out buffer\n"
        "vdd in 0 {vdd}\n.include $ROOT/tests/cases/capacitors.spice\n.end\n")
    (folder / "cells.spice").write_text(".subckt OTA a b\nr1 a b 2k\n.ends\n")
    (folder / "header.spice").write_text(".param vdd=1.8\n")


def test_supplied_cells_dropped_and_files_read_in(tmp_path):
    deck_files(tmp_path)
    text = ngspice.assemble(tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "cells.spice",
                            tmp_path, {"vin_fs": 0.5})
    lines = text.split("\n")
    assert lines[0] == "* bench title"
    assert lines[1:3] == [f'.include "{tmp_path / "header.spice"}"', f'.include "{tmp_path / "cells.spice"}"']
    assert ".subckt ota a b" not in text and "r1 a b 1k" not in text
    assert ".subckt buffer a" in text and "+ b" in text
    assert ".subckt pair a b c vss" in text
    assert text.index(".param vin_fs=0.25") < text.index(".param vin_fs=0.5")
    assert lines[-2] == ".end" and text.count(".end\n") == 1


def test_missing_include_fails(tmp_path):
    deck_files(tmp_path)
    (tmp_path / "parts.spice").unlink()
    with pytest.raises(MeasureError, match="parts.spice not found"):
        ngspice.assemble(tmp_path / "deck.sp", tmp_path / "header.spice", tmp_path / "cells.spice", tmp_path)


def test_deck_that_fails_in_ngspice_fails(tmp_path):
    text = "* broken\nv1 a 0 1\nr1 a 0 {missing_parameter}\n.control\nop\nprint v(a)\n.endc\n.end\n"
    with pytest.raises(MeasureError, match="ngspice run broken failed"):
        ngspice.run(text, tmp_path, "broken")


def test_printed_values(tmp_path):
    text = "* values\nv1 a 0 1\nr1 a 0 1k\n.control\nop\nlet current_ma = 1000*i(v1)\nprint current_ma\n.endc\n.end\n"
    output = ngspice.run(text, tmp_path, "values")
    assert ngspice.values(output, ["current_ma"], "values")["current_ma"] == pytest.approx(-1.0)
    with pytest.raises(MeasureError, match="printed no absent"):
        ngspice.values(output, ["absent"], "values")
