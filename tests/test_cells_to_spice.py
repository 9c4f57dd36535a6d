import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import cells_to_spice  # noqa: E402

CASES = ROOT / "tests" / "cases" / "cells"
KIT = (CASES / "kit.spice").read_text()
NETLIST = (CASES / "netlist.v").read_text()
LAYOUT = (CASES / "layout.def").read_text()


def cells(spice):
    return {line.split()[0]: line.split()[1:] for line in spice.splitlines() if line.startswith("x")}


def test_pins_in_kit_order_on_the_supplies():
    spice = cells_to_spice.convert(NETLIST, LAYOUT, KIT)
    assert ".subckt seq VDD VSS in_1 in_0 out_1 out_0" in spice
    found = cells(spice)
    assert found["xcount_0__DFF_PP0_"] == ["in_0", "hi", "in_1", "VSS", "VSS", "VDD", "VDD", "count_0",
                                          "sky130_fd_sc_hd__dfrtp_1"]
    assert found["xoutput1"] == ["count_0", "VSS", "VSS", "VDD", "VDD", "out_1", "sky130_fd_sc_hd__buf_2"]
    assert found["xinput1"] == ["in_1", "VSS", "VSS", "VDD", "VDD", "net1", "sky130_fd_sc_hd__buf_2"]
    # the tie cell's unused output is left open on a node of its own
    assert found["xtie"] == ["VSS", "VSS", "VDD", "VDD", "hi", "open_tie_LO", "sky130_fd_sc_hd__conb_1"]
    assert len(found) == 5
    assert "3 taps and fill cells" in spice


def layout_with(line):
    return LAYOUT.replace("END COMPONENTS", line + "\nEND COMPONENTS")


@pytest.mark.parametrize("netlist, layout, message", [
    (NETLIST, layout_with("    - DECAP_1 sky130_fd_sc_hd__decap_3 + PLACED ( 0 0 ) N ;"), "has devices"),
    (NETLIST, layout_with("    - X_1 sky130_fd_sc_hd__nokit_1 + PLACED ( 0 0 ) N ;"), "not a kit cell"),
    (NETLIST.replace("buf_2 output2", "nand9_1 output2"), LAYOUT, "not a kit cell"),
    (NETLIST.replace(".D(hi)", ".D(1'b1)"), LAYOUT, "constant"),
    (NETLIST.replace("endmodule", " assign out[0] = net1;\nendmodule"), LAYOUT, "unparsed statement"),
    (NETLIST.replace(".D(hi),", ""), LAYOUT, "input D"),
    (NETLIST.replace(".A(net1)", ".A(NET1)"), LAYOUT, "both net1"),
    (NETLIST.replace(".A(net1)", ".B(net1)"), LAYOUT, "no pin B"),
    (NETLIST.replace(" output [1:0] out;\n", ""), LAYOUT, "ports"),
    (NETLIST, LAYOUT.replace("COMPONENTS 8 ;", ""), "no COMPONENTS"),
])
def test_bad_input_fails(netlist, layout, message):
    with pytest.raises(cells_to_spice.ConversionError, match=message):
        cells_to_spice.convert(netlist, layout, KIT)


def test_command_fails_on_a_missing_file(tmp_path):
    out = tmp_path / "cells.spice"
    env = dict(os.environ, PDK_ROOT=os.environ.get("PDK_ROOT", "/nokit"))
    result = subprocess.run([sys.executable, str(ROOT / "tools" / "cells_to_spice.py"), str(tmp_path / "none.v"),
                             str(CASES / "layout.def"), str(out)], capture_output=True, text=True, env=env)
    assert result.returncode == 1
    assert "No such file" in result.stderr
    assert not out.exists()
