"""Bias voltages of both OTAs and VCMI, mirrored from IBIAS."""

from .sheet import Sheet


def branch(sheet, k, na, pa, nb, pd, pn, nd, nr, pn_note, pr_note):
    """One OTA's bias: na, nb and pa count mirror and top-source fingers, pd and nd are diode W and L."""
    first = k == 1
    vbp, vbpc, vbnc, vref = f"VBP{k}", f"VBPC{k}", f"VBNC{k}", f"VREF{k}"

    # wide-swing PMOS reference
    sheet.fet(f"MNA{k}", "nfet_01v8", vbp, "NBIAS", "VSS", "VSS", na, 4, nf=na,
              note=f"{na} mirror fingers of IBIAS/32")
    sheet.fet(f"MPA{k}", "pfet_01v8", f"PA{k}", vbp, "VDD", "VDD", 10 * pa, 3, nf=pa,
              note=f"{pa} top-source finger(s) 10/3")
    sheet.fet(f"MPB{k}", "pfet_01v8", vbp, vbpc, f"PA{k}", "VDD", 4 * pa, 0.5, nf=pa,
              note="PMOS cascode at the OTA's density" if first else None)
    sheet.row()

    # PMOS and NMOS cascode gates
    sheet.fet(f"MNB{k}", "nfet_01v8", vbpc, "NBIAS", "VSS", "VSS", nb, 4, nf=nb,
              note=f"{nb} mirror fingers of IBIAS/32")
    sheet.fet(f"MPD{k}", "pfet_01v8", vbpc, vbpc, "VDD", "VDD", *pd,
              note=f"diode {pd[0]:g}/{pd[1]:g}: top sources keep about vdsat + 0.05 to 0.1 V")
    sheet.fet(f"MPN{k}", "pfet_01v8", vbnc, vbp, "VDD", "VDD", pn, 3, nf=max(1, round(pn / 10)), note=pn_note)
    sheet.fet(f"MND{k}", "nfet_01v8", vbnc, vbnc, "VSS", "VSS", *nd,
              note=f"diode {nd[0]:g}/{nd[1]:g}: sinks keep about vdsat + 0.1 V")
    sheet.row()

    # CMFB reference, one sixteenth of a sink branch
    sheet.fet(f"MPR{k}", "pfet_01v8", f"PR{k}", vbp, "VDD", "VDD", 10 * nr, 3, nf=nr, note=pr_note)
    sheet.fet(f"MPRC{k}", "pfet_01v8", vref, vbpc, f"PR{k}", "VDD", 4 * nr, 0.5, nf=nr)
    sheet.fet(f"MNRC{k}", "nfet_01v8", vref, vbnc, f"NR{k}", "VSS", 6 * nr, 1.5, nf=nr,
              note="NMOS cascode at the OTA's density" if first else None)
    sheet.fet(f"MNR{k}", "nfet_01v8", f"NR{k}", vref, "VSS", "VSS", 2.5 * nr, 9, nf=nr,
              note="sink fingers 2.5/9, gate on the cascode drain" if first else None)
    sheet.row()

    # power-down clamps
    sheet.fet(f"MUP{k}", "pfet_01v8", vbp, "PDB", "VDD", "VDD", 1, 0.15, note="power-down clamps" if first else None)
    sheet.fet(f"MUPC{k}", "pfet_01v8", vbpc, "PDB", "VDD", "VDD", 1, 0.15)
    sheet.fet(f"MDNC{k}", "nfet_01v8", vbnc, "PD", "VSS", "VSS", 1, 0.15)
    sheet.fet(f"MDNR{k}", "nfet_01v8", vref, "PD", "VSS", "VSS", 1, 0.15)
    sheet.row()


def draw():
    sheet = Sheet("bias", "iopin VDD VSS IBIAS", "ipin PD",
                  "opin VBP1 VBPC1 VBNC1 VREF1 VBP2 VBPC2 VBNC2 VREF2 VCMI")

    # power-down and the IBIAS diode
    sheet.fet("MINVP", "pfet_01v8", "PDB", "PD", "VDD", "VDD", 1, 0.15, note="PD inverter, minimum size")
    sheet.fet("MINVN", "nfet_01v8", "PDB", "PD", "VSS", "VSS", 0.5, 0.15)
    sheet.fet("MSW", "nfet_01v8", "IBIAS", "PDB", "NBIAS", "VSS", 4, 0.15, note="opens the IBIAS diode in power-down")
    sheet.fet("MPIN", "pfet_01v8", "IBIAS", "PDB", "VDD", "VDD", 2, 0.15, note="pulls the pin to VDD in power-down")
    sheet.fet("MN0", "nfet_01v8", "NBIAS", "NBIAS", "VSS", "VSS", 32, 4, nf=32, note="IBIAS diode, 32 fingers 1/4")
    sheet.fet("MN0PD", "nfet_01v8", "NBIAS", "PD", "VSS", "VSS", 1, 0.15, note="mirror gate to VSS in power-down")
    sheet.row()

    branch(sheet, 1, na=11, pa=1, nb=4, pd=(1, 4), pn=5, nd=(0.5, 7), nr=1,
           pn_note="half a top-source finger", pr_note="one top-source finger: sink current / 16")
    branch(sheet, 2, na=9, pa=3, nb=3, pd=(1, 2.5), pn=20, nd=(0.5, 3.5), nr=2,
           pn_note="two top-source fingers for a fast start",
           pr_note="two fingers: VREF2 charges the sink gates in time")

    # VCMI from a top-source copy into poly
    sheet.fet("MPM", "pfet_01v8", "PM", "VBP1", "VDD", "VDD", 60, 3, nf=6,
              note="six top-source fingers, 20 uA: VCMI must take back the charge that Ci couples in when PRE releases")
    sheet.fet("MPMC", "pfet_01v8", "VCMI", "VBPC1", "PM", "VDD", 24, 0.5, nf=6, note="cascode at the OTA's density")
    sheet.res("RM", "VCMI", "VSS", "VSS", 2.85, 132, note="about 15 kOhm of high-po: VCMI 0.30 V at tt, 0.25 us with its load")
    sheet.cap("CM", "VCMI", "VSS", 30, 30, note="decoupling for the sampling top plates")
    sheet.fet("MDNM", "nfet_01v8", "VCMI", "PD", "VSS", "VSS", 1, 0.15, note="VCMI to VSS in power-down")
    return sheet
