v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -300 40 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=PD}
C {devices/opin.sym} -300 80 0 0 {name=p5 lab=VBP1}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=VBPC1}
C {devices/opin.sym} -300 120 0 0 {name=p7 lab=VBNC1}
C {devices/opin.sym} -300 140 0 0 {name=p8 lab=VREF1}
C {devices/opin.sym} -300 160 0 0 {name=p9 lab=VBP2}
C {devices/opin.sym} -300 180 0 0 {name=p10 lab=VBPC2}
C {devices/opin.sym} -300 200 0 0 {name=p11 lab=VBNC2}
C {devices/opin.sym} -300 220 0 0 {name=p12 lab=VREF2}
C {devices/opin.sym} -300 240 0 0 {name=p13 lab=VCMI}
T {PD inverter, minimum size} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 30 0 1 {name=l1 lab=PDB}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 -30 0 1 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 220 0 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 260 30 0 1 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 260 0 0 1 {name=l8 lab=VSS}
T {opens the IBIAS diode in power-down} 400 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 0 0 0 {name=MSW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 -30 0 1 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 420 0 0 0 {name=l10 lab=PDB}
C {devices/lab_pin.sym} 460 30 0 1 {name=l11 lab=NBIAS}
C {devices/lab_pin.sym} 460 0 0 1 {name=l12 lab=VSS}
T {pulls the pin to VDD in power-down} 615 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 655 0 0 0 {name=MPIN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 675 30 0 1 {name=l13 lab=IBIAS}
C {devices/lab_pin.sym} 635 0 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 675 -30 0 1 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 675 0 0 1 {name=l16 lab=VDD}
T {IBIAS diode, 32 fingers 1/4} 825 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 865 0 0 0 {name=MN0 L=4 W=32 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 885 -30 0 1 {name=l17 lab=NBIAS}
C {devices/lab_pin.sym} 845 0 0 0 {name=l18 lab=NBIAS}
C {devices/lab_pin.sym} 885 30 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 885 0 0 1 {name=l20 lab=VSS}
T {mirror gate to VSS in power-down} 1025 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1065 0 0 0 {name=MN0PD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1085 -30 0 1 {name=l21 lab=NBIAS}
C {devices/lab_pin.sym} 1045 0 0 0 {name=l22 lab=PD}
C {devices/lab_pin.sym} 1085 30 0 1 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 1085 0 0 1 {name=l24 lab=VSS}
T {11 mirror fingers of IBIAS/32} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 260 0 0 {name=MNA1 L=4 W=11 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 230 0 1 {name=l25 lab=VBP1}
C {devices/lab_pin.sym} 20 260 0 0 {name=l26 lab=NBIAS}
C {devices/lab_pin.sym} 60 290 0 1 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 60 260 0 1 {name=l28 lab=VSS}
T {1 top-source finger(s) 10/3} 200 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 260 0 0 {name=MPA1 L=3 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 290 0 1 {name=l29 lab=PA1}
C {devices/lab_pin.sym} 220 260 0 0 {name=l30 lab=VBP1}
C {devices/lab_pin.sym} 260 230 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 260 260 0 1 {name=l32 lab=VDD}
T {PMOS cascode at the OTA's density} 400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 260 0 0 {name=MPB1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 290 0 1 {name=l33 lab=VBP1}
C {devices/lab_pin.sym} 420 260 0 0 {name=l34 lab=VBPC1}
C {devices/lab_pin.sym} 460 230 0 1 {name=l35 lab=PA1}
C {devices/lab_pin.sym} 460 260 0 1 {name=l36 lab=VDD}
T {4 mirror fingers of IBIAS/32} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 520 0 0 {name=MNB1 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 490 0 1 {name=l37 lab=VBPC1}
C {devices/lab_pin.sym} 20 520 0 0 {name=l38 lab=NBIAS}
C {devices/lab_pin.sym} 60 550 0 1 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 60 520 0 1 {name=l40 lab=VSS}
T {diode 1/4: top sources keep about vdsat + 0.05 to 0.1 V} 200 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 520 0 0 {name=MPD1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 550 0 1 {name=l41 lab=VBPC1}
C {devices/lab_pin.sym} 220 520 0 0 {name=l42 lab=VBPC1}
C {devices/lab_pin.sym} 260 490 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 260 520 0 1 {name=l44 lab=VDD}
T {half a top-source finger} 515 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 555 520 0 0 {name=MPN1 L=3 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 575 550 0 1 {name=l45 lab=VBNC1}
C {devices/lab_pin.sym} 535 520 0 0 {name=l46 lab=VBP1}
C {devices/lab_pin.sym} 575 490 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 575 520 0 1 {name=l48 lab=VDD}
T {diode 0.5/7: sinks keep about vdsat + 0.1 V} 715 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 755 520 0 0 {name=MND1 L=7 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 775 490 0 1 {name=l49 lab=VBNC1}
C {devices/lab_pin.sym} 735 520 0 0 {name=l50 lab=VBNC1}
C {devices/lab_pin.sym} 775 550 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 775 520 0 1 {name=l52 lab=VSS}
T {one top-source finger: sink current / 16} 0 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 780 0 0 {name=MPR1 L=3 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 810 0 1 {name=l53 lab=PR1}
C {devices/lab_pin.sym} 20 780 0 0 {name=l54 lab=VBP1}
C {devices/lab_pin.sym} 60 750 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 60 780 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 780 0 0 {name=MPRC1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 810 0 1 {name=l57 lab=VREF1}
C {devices/lab_pin.sym} 220 780 0 0 {name=l58 lab=VBPC1}
C {devices/lab_pin.sym} 260 750 0 1 {name=l59 lab=PR1}
C {devices/lab_pin.sym} 260 780 0 1 {name=l60 lab=VDD}
T {NMOS cascode at the OTA's density} 400 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 780 0 0 {name=MNRC1 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 750 0 1 {name=l61 lab=VREF1}
C {devices/lab_pin.sym} 420 780 0 0 {name=l62 lab=VBNC1}
C {devices/lab_pin.sym} 460 810 0 1 {name=l63 lab=NR1}
C {devices/lab_pin.sym} 460 780 0 1 {name=l64 lab=VSS}
T {sink fingers 2.5/9, gate on the cascode drain} 605 700 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 645 780 0 0 {name=MNR1 L=9 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 665 750 0 1 {name=l65 lab=NR1}
C {devices/lab_pin.sym} 625 780 0 0 {name=l66 lab=VREF1}
C {devices/lab_pin.sym} 665 810 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 665 780 0 1 {name=l68 lab=VSS}
T {power-down clamps} 0 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1040 0 0 {name=MUP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1070 0 1 {name=l69 lab=VBP1}
C {devices/lab_pin.sym} 20 1040 0 0 {name=l70 lab=PDB}
C {devices/lab_pin.sym} 60 1010 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 60 1040 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 1040 0 0 {name=MUPC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1070 0 1 {name=l73 lab=VBPC1}
C {devices/lab_pin.sym} 220 1040 0 0 {name=l74 lab=PDB}
C {devices/lab_pin.sym} 260 1010 0 1 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 260 1040 0 1 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 1040 0 0 {name=MDNC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1010 0 1 {name=l77 lab=VBNC1}
C {devices/lab_pin.sym} 420 1040 0 0 {name=l78 lab=PD}
C {devices/lab_pin.sym} 460 1070 0 1 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 460 1040 0 1 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1040 0 0 {name=MDNR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1010 0 1 {name=l81 lab=VREF1}
C {devices/lab_pin.sym} 620 1040 0 0 {name=l82 lab=PD}
C {devices/lab_pin.sym} 660 1070 0 1 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 660 1040 0 1 {name=l84 lab=VSS}
T {9 mirror fingers of IBIAS/32} 0 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1300 0 0 {name=MNA2 L=4 W=9 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1270 0 1 {name=l85 lab=VBP2}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l86 lab=NBIAS}
C {devices/lab_pin.sym} 60 1330 0 1 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 60 1300 0 1 {name=l88 lab=VSS}
T {3 top-source finger(s) 10/3} 200 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1300 0 0 {name=MPA2 L=3 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1330 0 1 {name=l89 lab=PA2}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l90 lab=VBP2}
C {devices/lab_pin.sym} 260 1270 0 1 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 260 1300 0 1 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 440 1300 0 0 {name=MPB2 L=0.5 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1330 0 1 {name=l93 lab=VBP2}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l94 lab=VBPC2}
C {devices/lab_pin.sym} 460 1270 0 1 {name=l95 lab=PA2}
C {devices/lab_pin.sym} 460 1300 0 1 {name=l96 lab=VDD}
T {3 mirror fingers of IBIAS/32} 0 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 1560 0 0 {name=MNB2 L=4 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1530 0 1 {name=l97 lab=VBPC2}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l98 lab=NBIAS}
C {devices/lab_pin.sym} 60 1590 0 1 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 60 1560 0 1 {name=l100 lab=VSS}
T {diode 1/2.5: top sources keep about vdsat + 0.05 to 0.1 V} 200 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 240 1560 0 0 {name=MPD2 L=2.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1590 0 1 {name=l101 lab=VBPC2}
C {devices/lab_pin.sym} 220 1560 0 0 {name=l102 lab=VBPC2}
C {devices/lab_pin.sym} 260 1530 0 1 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 260 1560 0 1 {name=l104 lab=VDD}
T {two top-source fingers for a fast start} 525 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 565 1560 0 0 {name=MPN2 L=3 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 585 1590 0 1 {name=l105 lab=VBNC2}
C {devices/lab_pin.sym} 545 1560 0 0 {name=l106 lab=VBP2}
C {devices/lab_pin.sym} 585 1530 0 1 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 585 1560 0 1 {name=l108 lab=VDD}
T {diode 0.5/3.5: sinks keep about vdsat + 0.1 V} 760 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 800 1560 0 0 {name=MND2 L=3.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 820 1530 0 1 {name=l109 lab=VBNC2}
C {devices/lab_pin.sym} 780 1560 0 0 {name=l110 lab=VBNC2}
C {devices/lab_pin.sym} 820 1590 0 1 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 820 1560 0 1 {name=l112 lab=VSS}
T {two fingers: VREF2 charges the sink gates in time} 0 1740 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 1820 0 0 {name=MPR2 L=3 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 1850 0 1 {name=l113 lab=PR2}
C {devices/lab_pin.sym} 20 1820 0 0 {name=l114 lab=VBP2}
C {devices/lab_pin.sym} 60 1790 0 1 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 60 1820 0 1 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 1820 0 0 {name=MPRC2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 1850 0 1 {name=l117 lab=VREF2}
C {devices/lab_pin.sym} 220 1820 0 0 {name=l118 lab=VBPC2}
C {devices/lab_pin.sym} 260 1790 0 1 {name=l119 lab=PR2}
C {devices/lab_pin.sym} 260 1820 0 1 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 1820 0 0 {name=MNRC2 L=1.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 1790 0 1 {name=l121 lab=VREF2}
C {devices/lab_pin.sym} 420 1820 0 0 {name=l122 lab=VBNC2}
C {devices/lab_pin.sym} 460 1850 0 1 {name=l123 lab=NR2}
C {devices/lab_pin.sym} 460 1820 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 1820 0 0 {name=MNR2 L=9 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 1790 0 1 {name=l125 lab=NR2}
C {devices/lab_pin.sym} 620 1820 0 0 {name=l126 lab=VREF2}
C {devices/lab_pin.sym} 660 1850 0 1 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 660 1820 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 2080 0 0 {name=MUP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 2110 0 1 {name=l129 lab=VBP2}
C {devices/lab_pin.sym} 20 2080 0 0 {name=l130 lab=PDB}
C {devices/lab_pin.sym} 60 2050 0 1 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 60 2080 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 2080 0 0 {name=MUPC2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 2110 0 1 {name=l133 lab=VBPC2}
C {devices/lab_pin.sym} 220 2080 0 0 {name=l134 lab=PDB}
C {devices/lab_pin.sym} 260 2050 0 1 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 260 2080 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 2080 0 0 {name=MDNC2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 2050 0 1 {name=l137 lab=VBNC2}
C {devices/lab_pin.sym} 420 2080 0 0 {name=l138 lab=PD}
C {devices/lab_pin.sym} 460 2110 0 1 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 460 2080 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 2080 0 0 {name=MDNR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 2050 0 1 {name=l141 lab=VREF2}
C {devices/lab_pin.sym} 620 2080 0 0 {name=l142 lab=PD}
C {devices/lab_pin.sym} 660 2110 0 1 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 660 2080 0 1 {name=l144 lab=VSS}
T {six top-source fingers, 20 uA: VCMI must take back the charge that Ci couples in when PRE releases} 0 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 2340 0 0 {name=MPM L=3 W=60 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 2370 0 1 {name=l145 lab=PM}
C {devices/lab_pin.sym} 20 2340 0 0 {name=l146 lab=VBP1}
C {devices/lab_pin.sym} 60 2310 0 1 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 60 2340 0 1 {name=l148 lab=VDD}
T {cascode at the OTA's density} 530 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 570 2340 0 0 {name=MPMC L=0.5 W=24 nf=6 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 590 2370 0 1 {name=l149 lab=VCMI}
C {devices/lab_pin.sym} 550 2340 0 0 {name=l150 lab=VBPC1}
C {devices/lab_pin.sym} 590 2310 0 1 {name=l151 lab=PM}
C {devices/lab_pin.sym} 590 2340 0 1 {name=l152 lab=VDD}
T {about 15 kOhm of high-po: VCMI 0.30 V at tt, 0.25 us with its load} 730 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 770 2340 0 0 {name=RM W=2.85 L=132 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 770 2310 0 0 {name=l153 lab=VCMI}
C {devices/lab_pin.sym} 770 2370 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 750 2340 0 0 {name=l155 lab=VSS}
T {decoupling for the sampling top plates} 1100 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 2340 0 0 {name=CM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 2310 0 0 {name=l156 lab=VCMI}
C {devices/lab_pin.sym} 1140 2370 0 0 {name=l157 lab=VSS}
T {VCMI to VSS in power-down} 1330 2260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1370 2340 0 0 {name=MDNM L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1390 2310 0 1 {name=l158 lab=VCMI}
C {devices/lab_pin.sym} 1350 2340 0 0 {name=l159 lab=PD}
C {devices/lab_pin.sym} 1390 2370 0 1 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 1390 2340 0 1 {name=l161 lab=VSS}
