"""Common-mode voltage from a resistor string across the reference."""

from .sheet import Sheet


def draw():
    sheet = Sheet("vcm", "iopin VSS", "ipin VREFP VREFN", "opin VCM")

    sheet.note("string of 8 equal units, 1/38 um res_high_po (about 12.5 kOhm each): 5 uA from the reference")
    nets = ["VREFP", "rs1", "rs2", "rs3", "VCM", "rs5", "rs6", "rs7", "VREFN"]
    for index in range(8):
        sheet.res(f"R{index + 1}", nets[index], nets[index + 1], "VSS", 1, 38)

    sheet.row()
    sheet.note("decoupling, 4 x 2.5 pF: 250 ns against the 25 kOhm of the string, settled in 3 us")
    for index in range(4):
        sheet.cap(f"C{index + 1}", "VCM", "VSS", 35.2, 35.2)
    return sheet
