"""Feedforward summer in front of the quantiser."""

from .sheet import Sheet

UNIT = 4.85
MINIMUM = (0.5, 1.0)
SMALL = (1.0, 2.0)


def draw():
    sheet = Sheet("summer", "iopin VDD VSS", "ipin UP UN X1P X1N X2P X2N VCM PH1 PH1B PH2 PH2B", "opin OUTP OUTN")

    for side, out in (("P", "OUTP"), ("N", "OUTN")):
        bottom_u, bottom_1, bottom_2 = (f"{plate}{side.lower()}" for plate in ("bu", "bf1", "bf2"))

        sheet.note(f"{side} side: Cu 1, Cf1 4, Cf2 8 units of 50 fF, 4.85 um square (capm minimum 1 um); "
                   "whole units keep the ratios, since the edge term is 6 % of a unit this small")
        sheet.cap(f"CU{side}", out, bottom_u, UNIT, UNIT)
        for index in range(4):
            sheet.cap(f"CF1{side}{index}", out, bottom_1, UNIT, UNIT)
        for index in range(8):
            sheet.cap(f"CF2{side}{index}", out, bottom_2, UNIT, UNIT)

        sheet.row()
        sheet.note("phase 1: bottom plates to u, x1, x2 (tg_min 36 kOhm for 50 and 200 fF, "
                   "tg_small 17 kOhm for 400 fF, at ss_cold)")
        sheet.tg(f"U1{side}", bottom_u, f"U{side}", "PH1", "PH1B", *MINIMUM)
        sheet.tg(f"F11{side}", bottom_1, f"X1{side}", "PH1", "PH1B", *MINIMUM)
        sheet.tg(f"F21{side}", bottom_2, f"X2{side}", "PH1", "PH1B", *SMALL)

        sheet.row()
        sheet.note("phase 2: every plate to VCM, top plates through tg_small for 0.65 pF")
        sheet.tg(f"U2{side}", bottom_u, "VCM", "PH2", "PH2B", *MINIMUM)
        sheet.tg(f"F12{side}", bottom_1, "VCM", "PH2", "PH2B", *MINIMUM)
        sheet.tg(f"F22{side}", bottom_2, "VCM", "PH2", "PH2B", *SMALL)
        sheet.tg(f"T2{side}", out, "VCM", "PH2", "PH2B", *SMALL)

        sheet.row()
        sheet.note("wiring estimate")
        sheet.wire(f"cw_out{side.lower()}", out, "10f")
        for plate in (bottom_u, bottom_1, bottom_2):
            sheet.wire(f"cw_{plate}", plate, "5f")
        sheet.row()
    return sheet
