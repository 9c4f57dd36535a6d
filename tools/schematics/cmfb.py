"""Switched-capacitor common-mode feedback of an OTA."""

from .sheet import Sheet


def draw():
    sheet = Sheet("cmfb", "iopin VDD VSS", "ipin OUTP OUTN", "opin CMC",
                  "ipin VCM VREF PH1 PH1B PH2 PH2B PRE PREB")

    # sensing capacitors
    sheet.cap("C2P", "CMC", "C2P", 15.66, 15.66, note="C2 0.5 pF, top plate on CMC")
    sheet.cap("C2N", "CMC", "C2N", 15.66, 15.66)
    sheet.cap("C1P", "C1PB", "C1PA", 7.76, 7.76, note="C1 = C2/4")
    sheet.cap("C1N", "C1NB", "C1NA", 7.76, 7.76)

    # series and precharge switches
    sheet.row()
    sheet.tg("OP", "OUTP", "C2P", "PREB", "PRE", 2, 4,
             note="series switch inside the CM loop: about 1 kOhm, well below C2 at the CM crossover")
    sheet.tg("ON", "OUTN", "C2N", "PREB", "PRE", 2, 4)
    sheet.tg("PP", "C2P", "VCM", "PRE", "PREB", 0.42, 0.42, note="precharge: minimum size, settles within the hold")
    sheet.tg("PN", "C2N", "VCM", "PRE", "PREB", 0.42, 0.42)
    sheet.tg("PR", "CMC", "VREF", "PRE", "PREB", 1, 1)

    # C1 on phase 1
    sheet.row()
    sheet.tg("AP1", "OUTP", "C1PA", "PH1", "PH1B", 0.42, 0.42, note="C1 switches: minimum size, RC about 1 ns")
    sheet.tg("BP1", "CMC", "C1PB", "PH1", "PH1B", 0.42, 0.42)
    sheet.tg("AN1", "OUTN", "C1NA", "PH1", "PH1B", 0.42, 0.42)
    sheet.tg("BN1", "CMC", "C1NB", "PH1", "PH1B", 0.42, 0.42)

    # C1 on phase 2
    sheet.row()
    sheet.tg("AP2", "VCM", "C1PA", "PH2", "PH2B", 0.42, 0.42)
    sheet.tg("BP2", "VREF", "C1PB", "PH2", "PH2B", 0.42, 0.42)
    sheet.tg("AN2", "VCM", "C1NA", "PH2", "PH2B", 0.42, 0.42)
    sheet.tg("BN2", "VREF", "C1NB", "PH2", "PH2B", 0.42, 0.42)
    return sheet
