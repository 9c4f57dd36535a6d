v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -300 80 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -300 120 0 0 {name=p7 lab=CMC}
C {devices/ipin.sym} -300 140 0 0 {name=p8 lab=VBP}
C {devices/ipin.sym} -300 160 0 0 {name=p9 lab=VBPC}
C {devices/ipin.sym} -300 180 0 0 {name=p10 lab=VBNC}
T {tail 22 fingers of 10/3: 75 uA in OTA1, 2.8 V/V mirror of the top sources} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 0 0 0 {name=MTAIL L=3 W=220 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 30 0 1 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 lab=VDD}
T {input 200/0.5 lvt: 100 um2 for flicker, gm/ID about 16, well on VDD for headroom at ff_hot} 405 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 445 0 0 0 {name=M1 L=0.5 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 465 30 0 1 {name=l5 lab=FOLDN}
C {devices/lab_pin.sym} 425 0 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 465 -30 0 1 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 465 0 0 1 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 645 0 0 0 {name=M2 L=0.5 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 665 30 0 1 {name=l9 lab=FOLDP}
C {devices/lab_pin.sym} 625 0 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 665 -30 0 1 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 665 0 0 1 {name=l12 lab=VDD}
T {sink 40/9 in fingers of 2.5: 360 um2, about 0.3 V overdrive at 55 uA} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 40 260 0 0 {name=MS1 L=9 W=40 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 230 0 1 {name=l13 lab=FOLDN}
C {devices/lab_pin.sym} 20 260 0 0 {name=l14 lab=CMC}
C {devices/lab_pin.sym} 60 290 0 1 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 60 260 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 240 260 0 0 {name=MS2 L=9 W=40 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 230 0 1 {name=l17 lab=FOLDP}
C {devices/lab_pin.sym} 220 260 0 0 {name=l18 lab=CMC}
C {devices/lab_pin.sym} 260 290 0 1 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 260 260 0 1 {name=l20 lab=VSS}
T {NMOS cascode 30/1.5: vdsat about 0.1 V, long for flicker, which the folding node degenerates only 5x} 400 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 440 260 0 0 {name=MNC1 L=1.5 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 230 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 420 260 0 0 {name=l22 lab=VBNC}
C {devices/lab_pin.sym} 460 290 0 1 {name=l23 lab=FOLDN}
C {devices/lab_pin.sym} 460 260 0 1 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 260 0 0 {name=MNC2 L=1.5 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 230 0 1 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 620 260 0 0 {name=l26 lab=VBNC}
C {devices/lab_pin.sym} 660 290 0 1 {name=l27 lab=FOLDP}
C {devices/lab_pin.sym} 660 260 0 1 {name=l28 lab=VSS}
T {PMOS cascode: vdsat about 0.12 V for the high swing} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 40 520 0 0 {name=MPC1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 550 0 1 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 20 520 0 0 {name=l30 lab=VBPC}
C {devices/lab_pin.sym} 60 490 0 1 {name=l31 lab=TOPN}
C {devices/lab_pin.sym} 60 520 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 520 0 0 {name=MPC2 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 550 0 1 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 220 520 0 0 {name=l34 lab=VBPC}
C {devices/lab_pin.sym} 260 490 0 1 {name=l35 lab=TOPP}
C {devices/lab_pin.sym} 260 520 0 1 {name=l36 lab=VDD}
T {top source 5 fingers of 10/3: 150 um2, 17 uA in OTA1} 400 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 440 520 0 0 {name=MP1 L=3 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 550 0 1 {name=l37 lab=TOPN}
C {devices/lab_pin.sym} 420 520 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 460 490 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 460 520 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 640 520 0 0 {name=MP2 L=3 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 550 0 1 {name=l41 lab=TOPP}
C {devices/lab_pin.sym} 620 520 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 660 490 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 660 520 0 1 {name=l44 lab=VDD}
