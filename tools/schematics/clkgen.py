"""Non-overlapping phases, their delayed copies, the comparator clock and the DAC drive."""

from .sheet import Sheet

DELAY_STAGES = 4
DELAY_L = 1.6
MARGIN_STAGES = 4
MARGIN_L = 1.5


def chain(sheet, prefix, start, end, stages, l, note):
    net = start
    for index in range(stages):
        out = end if index == stages - 1 else f"{prefix.lower()}_{index}"
        sheet.inverter(f"{prefix}{index}", net, out, 0.42, 0.84, l=l, note=note if index == 0 else None)
        net = out


def draw():
    sheet = Sheet("clkgen", "iopin VDD VSS", "ipin CLK PD D",
                  "opin PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB CMPCLK DP DPB DN DNB")

    # inputs
    sheet.inverter("PDB", "PD", "pdb", 0.42, 0.84, note="input inverters, minimum size")
    sheet.inverter("CKB", "CLK", "clkb", 0.42, 0.84)
    sheet.inverter("DB", "D", "db", 0.42, 0.84)
    sheet.row()

    for k, clock, other in ((1, "CLK", 2), (2, "clkb", 1)):
        # clock, power-down and the other phase's off state gate the phase
        sheet.nand(f"G{k}", [clock, "pdb", f"f{other}"], f"x{k}", 1.0, 1.0,
                   note="first gate: PD and the other phase both hold the phase low")
        sheet.inverter(f"P{k}", f"x{k}", f"p{k}", 0.5, 1.0)
        sheet.inverter(f"Q{k}", f"p{k}", f"x{k}b", 0.5, 1.0)
        sheet.inverter(f"DR{k}", f"x{k}b", f"PH{k}", 1.5, 3.0,
                       note="phase drivers: 120 to 240 fF of switch gates and wiring in 1 ns")
        sheet.inverter(f"DRB{k}", f"p{k}", f"PH{k}B", 1.5, 3.0)
        sheet.row()

        # delayed phase rises with the phase and falls after the chain
        chain(sheet, f"A{k}", f"p{k}", f"q{k}", DELAY_STAGES, DELAY_L,
              f"delay chain, L={DELAY_L:g}: PH{k}D falls about 5 ns after PH{k} at tt")
        sheet.nor(f"OR{k}", [f"p{k}", f"q{k}"], f"d{k}n", 0.5, 2.0)
        sheet.inverter(f"E{k}", f"d{k}n", f"e{k}", 0.5, 1.0)
        sheet.inverter(f"DRD{k}", f"d{k}n", f"PH{k}D", 1.5, 3.0)
        sheet.inverter(f"DRDB{k}", f"e{k}", f"PH{k}DB", 1.5, 3.0)
        sheet.row()

        # the other phase waits for this delayed phase to open, plus a margin for the DAC gates
        chain(sheet, f"B{k}", f"PH{k}DB", f"f{k}", MARGIN_STAGES, MARGIN_L,
              "non-overlap margin after the delayed phase opens")
        sheet.row()

    # comparator clock, high from PH1 falling to PH1 rising
    sheet.nor("CKG", ["PH1", "PD"], "c0", 0.42, 1.68, note="comparator clock, low in power-down")
    sheet.inverter("CK1", "c0", "c1", 0.5, 1.0)
    sheet.inverter("CK2", "c1", "CMPCLK", 1.0, 2.0)
    sheet.row()

    # DAC drive on the delayed phase 2
    sheet.nand("GDP", ["D", "e2"], "dpn", 0.84, 0.84, note="DAC drive: DP = D and PH2D, DN = not D and PH2D")
    sheet.inverter("DP1", "dpn", "DP", 1.0, 2.0)
    sheet.inverter("DP2", "dpn", "dpm", 0.5, 1.0)
    sheet.inverter("DP3", "dpm", "DPB", 1.5, 3.0)
    sheet.row()
    sheet.nand("GDN", ["db", "e2"], "dnn", 0.84, 0.84)
    sheet.inverter("DN1", "dnn", "DN", 1.0, 2.0)
    sheet.inverter("DN2", "dnn", "dnm", 0.5, 1.0)
    sheet.inverter("DN3", "dnm", "DNB", 1.5, 3.0)
    return sheet
