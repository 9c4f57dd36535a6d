"""Clocked latch comparator with buffered outputs into an SR latch."""

from .sheet import Sheet

# name, model, D, G, S, B, W, L and the reason, one row of the sheet a group
GROUPS = [
    # input pair and tail
    [("M1", "nfet_01v8", "dp", "INP", "tail", "VSS", 2, 0.15,
      "W/L 2/0.15: input pair, 2.5 fF gate keeps kickback small"),
     ("M2", "nfet_01v8", "dn", "INN", "tail", "VSS", 2, 0.15, "matches M1"),
     ("M0", "nfet_01v8", "tail", "CLK", "VSS", "VSS", 2, 0.15,
      "W/L 2/0.15: tail switch, evaluation current sets the decision time")],

    # latch and reset
    [("M3", "nfet_01v8", "xn", "xp", "dp", "VSS", 1, 0.15, "W/L 1/0.15: NMOS half of the latch"),
     ("M4", "nfet_01v8", "xp", "xn", "dn", "VSS", 1, 0.15, "matches M3"),
     ("M5", "pfet_01v8", "xn", "xp", "VDD", "VDD", 1, 0.15, "W/L 1/0.15: PMOS half of the latch"),
     ("M6", "pfet_01v8", "xp", "xn", "VDD", "VDD", 1, 0.15, "matches M5"),
     ("M7", "pfet_01v8", "xn", "CLK", "VDD", "VDD", 0.5, 0.15,
      "W/L 0.5/0.15: reset, settles in well under half a clock"),
     ("M8", "pfet_01v8", "xp", "CLK", "VDD", "VDD", 0.5, 0.15, "matches M7"),
     ("M9", "pfet_01v8", "dp", "CLK", "VDD", "VDD", 0.5, 0.15,
      "W/L 0.5/0.15: resets the pair drains, no memory of the last decision"),
     ("M10", "pfet_01v8", "dn", "CLK", "VDD", "VDD", 0.5, 0.15, "matches M9")],

    # buffers, equal loads on xp and xn whatever the latch holds
    [("M19", "pfet_01v8", "xpi", "xp", "VDD", "VDD", 0.42, 0.15,
      "W/L 0.42/0.15 against 1/0.15: low threshold, the common dip of xp and xn passes unseen"),
     ("M20", "nfet_01v8", "xpi", "xp", "VSS", "VSS", 1, 0.15, "small first stage, light load on the latch"),
     ("M21", "pfet_01v8", "xni", "xn", "VDD", "VDD", 0.42, 0.15, "matches M19"),
     ("M22", "nfet_01v8", "xni", "xn", "VSS", "VSS", 1, 0.15, "matches M20"),
     ("M23", "pfet_01v8", "sb", "xpi", "VDD", "VDD", 1, 0.15, "W/L 1/0.15: second stage drives the NAND latch"),
     ("M24", "nfet_01v8", "sb", "xpi", "VSS", "VSS", 0.5, 0.15, "matches M23 in strength"),
     ("M25", "pfet_01v8", "rb", "xni", "VDD", "VDD", 1, 0.15, "matches M23"),
     ("M26", "nfet_01v8", "rb", "xni", "VSS", "VSS", 0.5, 0.15, "matches M24")],

    # SR latch, Q = NAND(rb, QB) and QB = NAND(sb, Q)
    [("M11", "pfet_01v8", "Q", "rb", "VDD", "VDD", 1, 0.15, "W/L 1/0.15: NAND pull-up"),
     ("M12", "pfet_01v8", "Q", "QB", "VDD", "VDD", 1, 0.15, "matches M11"),
     ("M13", "nfet_01v8", "Q", "rb", "sq", "VSS", 1, 0.15, "W/L 1/0.15: NAND stack"),
     ("M14", "nfet_01v8", "sq", "QB", "VSS", "VSS", 1, 0.15, "matches M13"),
     ("M15", "pfet_01v8", "QB", "sb", "VDD", "VDD", 1, 0.15, "mirror of M11"),
     ("M16", "pfet_01v8", "QB", "Q", "VDD", "VDD", 1, 0.15, "mirror of M12"),
     ("M17", "nfet_01v8", "QB", "sb", "sqb", "VSS", 1, 0.15, "mirror of M13"),
     ("M18", "nfet_01v8", "sqb", "Q", "VSS", "VSS", 1, 0.15, "mirror of M14")],
]

WIRING = [("xp", "2f"), ("xn", "2f"), ("dp", "1f"), ("dn", "1f"), ("Q", "2f"), ("QB", "2f")]


def draw():
    sheet = Sheet("comparator", "iopin VDD VSS", "ipin INP INN CLK", "opin Q QB")

    for group in GROUPS:
        for *device, reason in group:
            sheet.fet(*device, note=reason)
        sheet.row()

    # estimated wire loads
    for net, value in WIRING:
        sheet.wire(f"cw_{net.lower()}", net, value)
    return sheet
