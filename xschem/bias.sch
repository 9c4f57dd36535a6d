v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -380 0 0 {name=p2 lab=VSS}
C {devices/iopin.sym} -100 -360 0 0 {name=p3 lab=IBIAS}
C {devices/ipin.sym} -100 -340 0 0 {name=p4 lab=PD}
C {devices/opin.sym} -100 -320 0 0 {name=p5 lab=VBP1}
C {devices/opin.sym} -100 -300 0 0 {name=p6 lab=VBPC1}
C {devices/opin.sym} -100 -280 0 0 {name=p7 lab=VBNC1}
C {devices/opin.sym} -100 -260 0 0 {name=p8 lab=VREF1}
C {devices/opin.sym} -100 -240 0 0 {name=p9 lab=VBP2}
C {devices/opin.sym} -100 -220 0 0 {name=p10 lab=VBPC2}
C {devices/opin.sym} -100 -200 0 0 {name=p11 lab=VBNC2}
C {devices/opin.sym} -100 -180 0 0 {name=p12 lab=VREF2}
C {devices/opin.sym} -100 -160 0 0 {name=p13 lab=VCMI}
T {PD inverter, minimum size} 440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MINVP L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l1 lab=PDB}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l2 lab=PD}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l4 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 400 -180 0 0 {name=MINVN L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l5 lab=PDB}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l6 lab=PD}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l7 lab=VSS}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l8 lab=VSS}
T {opens the IBIAS diode in power-down} 440 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 40 0 0 {name=MSW L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 10 0 0 {name=l9 lab=IBIAS}
C {devices/lab_pin.sym} 380 40 0 0 {name=l10 lab=PDB}
C {devices/lab_pin.sym} 420 70 0 0 {name=l11 lab=NBIAS}
C {devices/lab_pin.sym} 420 40 0 0 {name=l12 lab=VSS}
T {pulls the pin to VDD in power-down} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 260 0 0 {name=MPIN L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 290 0 0 {name=l13 lab=IBIAS}
C {devices/lab_pin.sym} 380 260 0 0 {name=l14 lab=PDB}
C {devices/lab_pin.sym} 420 230 0 0 {name=l15 lab=VDD}
C {devices/lab_pin.sym} 420 260 0 0 {name=l16 lab=VDD}
T {IBIAS diode, 32 fingers 1/4} 440 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MN0 L=4 W=32 nf=32 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l17 lab=NBIAS}
C {devices/lab_pin.sym} 380 480 0 0 {name=l18 lab=NBIAS}
C {devices/lab_pin.sym} 420 510 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 480 0 0 {name=l20 lab=VSS}
T {mirror gate to VSS in power-down} 440 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MN0PD L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l21 lab=NBIAS}
C {devices/lab_pin.sym} 380 700 0 0 {name=l22 lab=PD}
C {devices/lab_pin.sym} 420 730 0 0 {name=l23 lab=VSS}
C {devices/lab_pin.sym} 420 700 0 0 {name=l24 lab=VSS}
T {11 mirror fingers of IBIAS/32} 760 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MNA1 L=4 W=11 nf=11 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 0 {name=l25 lab=VBP1}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l26 lab=NBIAS}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l27 lab=VSS}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l28 lab=VSS}
T {1 top-source finger(s) 10/3} 760 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -180 0 0 {name=MPA1 L=3 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l29 lab=PA1}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l30 lab=VBP1}
C {devices/lab_pin.sym} 740 -210 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l32 lab=VDD}
T {PMOS cascode at the OTA's density} 760 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 40 0 0 {name=MPB1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l33 lab=VBP1}
C {devices/lab_pin.sym} 700 40 0 0 {name=l34 lab=VBPC1}
C {devices/lab_pin.sym} 740 10 0 0 {name=l35 lab=PA1}
C {devices/lab_pin.sym} 740 40 0 0 {name=l36 lab=VDD}
T {4 mirror fingers of IBIAS/32} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 720 260 0 0 {name=MNB1 L=4 W=4 nf=4 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l37 lab=VBPC1}
C {devices/lab_pin.sym} 700 260 0 0 {name=l38 lab=NBIAS}
C {devices/lab_pin.sym} 740 290 0 0 {name=l39 lab=VSS}
C {devices/lab_pin.sym} 740 260 0 0 {name=l40 lab=VSS}
T {diode 1/4: top sources keep about vdsat + 0.05 to 0.1 V} 760 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 480 0 0 {name=MPD1 L=4 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 510 0 0 {name=l41 lab=VBPC1}
C {devices/lab_pin.sym} 700 480 0 0 {name=l42 lab=VBPC1}
C {devices/lab_pin.sym} 740 450 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 740 480 0 0 {name=l44 lab=VDD}
T {half a top-source finger} 760 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 700 0 0 {name=MPN1 L=3 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 730 0 0 {name=l45 lab=VBNC1}
C {devices/lab_pin.sym} 700 700 0 0 {name=l46 lab=VBP1}
C {devices/lab_pin.sym} 740 670 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 740 700 0 0 {name=l48 lab=VDD}
T {diode 0.5/7: sinks keep about vdsat + 0.1 V} 1080 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 -400 0 0 {name=MND1 L=7 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -430 0 0 {name=l49 lab=VBNC1}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l50 lab=VBNC1}
C {devices/lab_pin.sym} 1060 -370 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l52 lab=VSS}
T {one top-source finger: sink current / 16} 1080 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 -180 0 0 {name=MPR1 L=3 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 -150 0 0 {name=l53 lab=PR1}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l54 lab=VBP1}
C {devices/lab_pin.sym} 1060 -210 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1060 -180 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 40 0 0 {name=MPRC1 L=0.5 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l57 lab=VREF1}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l58 lab=VBPC1}
C {devices/lab_pin.sym} 1060 10 0 0 {name=l59 lab=PR1}
C {devices/lab_pin.sym} 1060 40 0 0 {name=l60 lab=VDD}
T {NMOS cascode at the OTA's density} 1080 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 260 0 0 {name=MNRC1 L=1.5 W=6 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l61 lab=VREF1}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l62 lab=VBNC1}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l63 lab=NR1}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l64 lab=VSS}
T {sink fingers 2.5/9, gate on the cascode drain} 1080 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1040 480 0 0 {name=MNR1 L=9 W=2.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l65 lab=NR1}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l66 lab=VREF1}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l68 lab=VSS}
T {power-down clamps} 1080 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1040 700 0 0 {name=MUP1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l69 lab=VBP1}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l70 lab=PDB}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -400 0 0 {name=MUPC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -370 0 0 {name=l73 lab=VBPC1}
C {devices/lab_pin.sym} 1340 -400 0 0 {name=l74 lab=PDB}
C {devices/lab_pin.sym} 1380 -430 0 0 {name=l75 lab=VDD}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l76 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1360 -180 0 0 {name=MDNC1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 -210 0 0 {name=l77 lab=VBNC1}
C {devices/lab_pin.sym} 1340 -180 0 0 {name=l78 lab=PD}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l79 lab=VSS}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l80 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1360 40 0 0 {name=MDNR1 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 10 0 0 {name=l81 lab=VREF1}
C {devices/lab_pin.sym} 1340 40 0 0 {name=l82 lab=PD}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l83 lab=VSS}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l84 lab=VSS}
T {9 mirror fingers of IBIAS/32} 1400 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1360 260 0 0 {name=MNA2 L=4 W=9 nf=9 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l85 lab=VBP2}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l86 lab=NBIAS}
C {devices/lab_pin.sym} 1380 290 0 0 {name=l87 lab=VSS}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l88 lab=VSS}
T {3 top-source finger(s) 10/3} 1400 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 480 0 0 {name=MPA2 L=3 W=30 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 510 0 0 {name=l89 lab=PA2}
C {devices/lab_pin.sym} 1340 480 0 0 {name=l90 lab=VBP2}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l91 lab=VDD}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l92 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1360 700 0 0 {name=MPB2 L=0.5 W=12 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1380 730 0 0 {name=l93 lab=VBP2}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l94 lab=VBPC2}
C {devices/lab_pin.sym} 1380 670 0 0 {name=l95 lab=PA2}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l96 lab=VDD}
T {3 mirror fingers of IBIAS/32} 1720 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 -400 0 0 {name=MNB2 L=4 W=3 nf=3 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -430 0 0 {name=l97 lab=VBPC2}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=l98 lab=NBIAS}
C {devices/lab_pin.sym} 1700 -370 0 0 {name=l99 lab=VSS}
C {devices/lab_pin.sym} 1700 -400 0 0 {name=l100 lab=VSS}
T {diode 1/2.5: top sources keep about vdsat + 0.05 to 0.1 V} 1720 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 -180 0 0 {name=MPD2 L=2.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l101 lab=VBPC2}
C {devices/lab_pin.sym} 1660 -180 0 0 {name=l102 lab=VBPC2}
C {devices/lab_pin.sym} 1700 -210 0 0 {name=l103 lab=VDD}
C {devices/lab_pin.sym} 1700 -180 0 0 {name=l104 lab=VDD}
T {two top-source fingers for a fast start} 1720 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 40 0 0 {name=MPN2 L=3 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l105 lab=VBNC2}
C {devices/lab_pin.sym} 1660 40 0 0 {name=l106 lab=VBP2}
C {devices/lab_pin.sym} 1700 10 0 0 {name=l107 lab=VDD}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l108 lab=VDD}
T {diode 0.5/3.5: sinks keep about vdsat + 0.1 V} 1720 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 1680 260 0 0 {name=MND2 L=3.5 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l109 lab=VBNC2}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l110 lab=VBNC2}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l111 lab=VSS}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l112 lab=VSS}
T {two fingers: VREF2 charges the sink gates in time} 1720 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1680 480 0 0 {name=MPR2 L=3 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l113 lab=PR2}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l114 lab=VBP2}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l115 lab=VDD}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l116 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1680 700 0 0 {name=MPRC2 L=0.5 W=8 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l117 lab=VREF2}
C {devices/lab_pin.sym} 1660 700 0 0 {name=l118 lab=VBPC2}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l119 lab=PR2}
C {devices/lab_pin.sym} 1700 700 0 0 {name=l120 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -400 0 0 {name=MNRC2 L=1.5 W=12 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -430 0 0 {name=l121 lab=VREF2}
C {devices/lab_pin.sym} 1980 -400 0 0 {name=l122 lab=VBNC2}
C {devices/lab_pin.sym} 2020 -370 0 0 {name=l123 lab=NR2}
C {devices/lab_pin.sym} 2020 -400 0 0 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 -180 0 0 {name=MNR2 L=9 W=5 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 -210 0 0 {name=l125 lab=NR2}
C {devices/lab_pin.sym} 1980 -180 0 0 {name=l126 lab=VREF2}
C {devices/lab_pin.sym} 2020 -150 0 0 {name=l127 lab=VSS}
C {devices/lab_pin.sym} 2020 -180 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 2000 40 0 0 {name=MUP2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 70 0 0 {name=l129 lab=VBP2}
C {devices/lab_pin.sym} 1980 40 0 0 {name=l130 lab=PDB}
C {devices/lab_pin.sym} 2020 10 0 0 {name=l131 lab=VDD}
C {devices/lab_pin.sym} 2020 40 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 2000 260 0 0 {name=MUPC2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 290 0 0 {name=l133 lab=VBPC2}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l134 lab=PDB}
C {devices/lab_pin.sym} 2020 230 0 0 {name=l135 lab=VDD}
C {devices/lab_pin.sym} 2020 260 0 0 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 2000 480 0 0 {name=MDNC2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 450 0 0 {name=l137 lab=VBNC2}
C {devices/lab_pin.sym} 1980 480 0 0 {name=l138 lab=PD}
C {devices/lab_pin.sym} 2020 510 0 0 {name=l139 lab=VSS}
C {devices/lab_pin.sym} 2020 480 0 0 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 2000 700 0 0 {name=MDNR2 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2020 670 0 0 {name=l141 lab=VREF2}
C {devices/lab_pin.sym} 1980 700 0 0 {name=l142 lab=PD}
C {devices/lab_pin.sym} 2020 730 0 0 {name=l143 lab=VSS}
C {devices/lab_pin.sym} 2020 700 0 0 {name=l144 lab=VSS}
T {half a top-source finger, 1.7 uA} 2360 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -400 0 0 {name=MPM L=3 W=5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -370 0 0 {name=l145 lab=PM}
C {devices/lab_pin.sym} 2300 -400 0 0 {name=l146 lab=VBP1}
C {devices/lab_pin.sym} 2340 -430 0 0 {name=l147 lab=VDD}
C {devices/lab_pin.sym} 2340 -400 0 0 {name=l148 lab=VDD}
T {cascode at the OTA's density} 2360 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 2320 -180 0 0 {name=MPMC L=0.5 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 -150 0 0 {name=l149 lab=VCMI}
C {devices/lab_pin.sym} 2300 -180 0 0 {name=l150 lab=VBPC1}
C {devices/lab_pin.sym} 2340 -210 0 0 {name=l151 lab=PM}
C {devices/lab_pin.sym} 2340 -180 0 0 {name=l152 lab=VDD}
T {about 150 kOhm of high-po: VCMI 0.30 V at tt} 2360 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 2320 40 0 0 {name=RM W=0.35 L=160 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 2320 10 0 0 {name=l153 lab=VCMI}
C {devices/lab_pin.sym} 2320 70 0 0 {name=l154 lab=VSS}
C {devices/lab_pin.sym} 2300 40 0 0 {name=l155 lab=VSS}
T {decoupling for the sampling top plates} 2360 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 2320 260 0 0 {name=CM model=cap_mim_m3_1 W=30 L=30 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 2320 230 0 0 {name=l156 lab=VCMI}
C {devices/lab_pin.sym} 2320 290 0 0 {name=l157 lab=VSS}
T {VCMI to VSS in power-down} 2360 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 2320 480 0 0 {name=MDNM L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2340 450 0 0 {name=l158 lab=VCMI}
C {devices/lab_pin.sym} 2300 480 0 0 {name=l159 lab=PD}
C {devices/lab_pin.sym} 2340 510 0 0 {name=l160 lab=VSS}
C {devices/lab_pin.sym} 2340 480 0 0 {name=l161 lab=VSS}
