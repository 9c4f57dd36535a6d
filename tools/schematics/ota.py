"""Folded-cascode OTA with a PMOS input pair."""

from .sheet import Sheet


def draw():
    sheet = Sheet("ota", "iopin VDD VSS", "ipin INP INN", "opin OUTP OUTN", "ipin CMC VBP VBPC VBNC")

    # tail and input pair
    sheet.fet("MTAIL", "pfet_01v8", "TAIL", "VBP", "VDD", "VDD", 220, 3, nf=22,
              note="tail 22 fingers of 10/3: 75 uA in OTA1, 2.8 V/V mirror of the top sources")
    sheet.fet("M1", "pfet_01v8_lvt", "FOLDN", "INP", "TAIL", "VDD", 200, 0.5, nf=20,
              note="input 200/0.5 lvt: 100 um2 for flicker, gm/ID about 16, well on VDD for headroom at ff_hot")
    sheet.fet("M2", "pfet_01v8_lvt", "FOLDP", "INN", "TAIL", "VDD", 200, 0.5, nf=20)

    # sinks and NMOS cascodes
    sheet.row()
    sheet.fet("MS1", "nfet_01v8", "FOLDN", "CMC", "VSS", "VSS", 40, 9, nf=16,
              note="sink 40/9 in fingers of 2.5: 360 um2, about 0.3 V overdrive at 55 uA")
    sheet.fet("MS2", "nfet_01v8", "FOLDP", "CMC", "VSS", "VSS", 40, 9, nf=16)
    sheet.fet("MNC1", "nfet_01v8", "OUTN", "VBNC", "FOLDN", "VSS", 30, 1.5, nf=2,
              note="NMOS cascode 30/1.5: vdsat about 0.1 V, long for flicker, "
                   "which the folding node degenerates only 5x")
    sheet.fet("MNC2", "nfet_01v8", "OUTP", "VBNC", "FOLDP", "VSS", 30, 1.5, nf=2)

    # PMOS cascodes and top sources
    sheet.row()
    sheet.fet("MPC1", "pfet_01v8", "OUTN", "VBPC", "TOPN", "VDD", 20, 0.5, nf=2,
              note="PMOS cascode: vdsat about 0.12 V for the high swing")
    sheet.fet("MPC2", "pfet_01v8", "OUTP", "VBPC", "TOPP", "VDD", 20, 0.5, nf=2)
    sheet.fet("MP1", "pfet_01v8", "TOPN", "VBP", "VDD", "VDD", 50, 3, nf=5,
              note="top source 5 fingers of 10/3: 150 um2, 17 uA in OTA1")
    sheet.fet("MP2", "pfet_01v8", "TOPP", "VBP", "VDD", "VDD", 50, 3, nf=5)
    return sheet
