v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 -360 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -100 -340 0 0 {name=p4 lab=INN}
C {devices/opin.sym} -100 -320 0 0 {name=p5 lab=OUTP}
C {devices/opin.sym} -100 -300 0 0 {name=p6 lab=OUTN}
C {devices/ipin.sym} -100 -280 0 0 {name=p7 lab=CMC}
C {devices/ipin.sym} -100 -260 0 0 {name=p8 lab=VBP}
C {devices/ipin.sym} -100 -240 0 0 {name=p9 lab=VBPC}
C {devices/ipin.sym} -100 -220 0 0 {name=p10 lab=VBNC}
T {tail 22 fingers of 10/3: 75 uA in OTA1, 2.8 V/V mirror of the top sources} 440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 -400 0 0 {name=MTAIL L=3 W=220 nf=22 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 -370 0 0 {name=l1 lab=TAIL}
C {devices/lab_pin.sym} 380 -400 0 0 {name=l2 lab=VBP}
C {devices/lab_pin.sym} 420 -430 0 0 {name=l3 lab=VDD}
C {devices/lab_pin.sym} 420 -400 0 0 {name=l4 lab=VDD}
T {input 200/0.5 lvt: 100 um2 for flicker, gm/ID about 16, well on VDD for headroom at ff_hot} 440 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 -180 0 0 {name=M1 L=0.5 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 -150 0 0 {name=l5 lab=FOLDN}
C {devices/lab_pin.sym} 380 -180 0 0 {name=l6 lab=INP}
C {devices/lab_pin.sym} 420 -210 0 0 {name=l7 lab=TAIL}
C {devices/lab_pin.sym} 420 -180 0 0 {name=l8 lab=VDD}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 40 0 0 {name=M2 L=0.5 W=200 nf=20 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 70 0 0 {name=l9 lab=FOLDP}
C {devices/lab_pin.sym} 380 40 0 0 {name=l10 lab=INN}
C {devices/lab_pin.sym} 420 10 0 0 {name=l11 lab=TAIL}
C {devices/lab_pin.sym} 420 40 0 0 {name=l12 lab=VDD}
T {sink 40/9 in fingers of 2.5: 360 um2, about 0.3 V overdrive at 55 uA} 440 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 260 0 0 {name=MS1 L=9 W=40 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 230 0 0 {name=l13 lab=FOLDN}
C {devices/lab_pin.sym} 380 260 0 0 {name=l14 lab=CMC}
C {devices/lab_pin.sym} 420 290 0 0 {name=l15 lab=VSS}
C {devices/lab_pin.sym} 420 260 0 0 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 480 0 0 {name=MS2 L=9 W=40 nf=16 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l17 lab=FOLDP}
C {devices/lab_pin.sym} 380 480 0 0 {name=l18 lab=CMC}
C {devices/lab_pin.sym} 420 510 0 0 {name=l19 lab=VSS}
C {devices/lab_pin.sym} 420 480 0 0 {name=l20 lab=VSS}
T {NMOS cascode 30/1.5: vdsat about 0.1 V, long for flicker, which the folding node degenerates only 5x} 440 630 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 700 0 0 {name=MNC1 L=1.5 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 670 0 0 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 380 700 0 0 {name=l22 lab=VBNC}
C {devices/lab_pin.sym} 420 730 0 0 {name=l23 lab=FOLDN}
C {devices/lab_pin.sym} 420 700 0 0 {name=l24 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 720 -400 0 0 {name=MNC2 L=1.5 W=30 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 0 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l26 lab=VBNC}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l27 lab=FOLDP}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l28 lab=VSS}
T {PMOS cascode: vdsat about 0.12 V for the high swing} 760 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 -180 0 0 {name=MPC1 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l29 lab=OUTN}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l30 lab=VBPC}
C {devices/lab_pin.sym} 740 -210 0 0 {name=l31 lab=TOPN}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 40 0 0 {name=MPC2 L=0.5 W=20 nf=2 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 70 0 0 {name=l33 lab=OUTP}
C {devices/lab_pin.sym} 700 40 0 0 {name=l34 lab=VBPC}
C {devices/lab_pin.sym} 740 10 0 0 {name=l35 lab=TOPP}
C {devices/lab_pin.sym} 740 40 0 0 {name=l36 lab=VDD}
T {top source 5 fingers of 10/3: 150 um2, 17 uA in OTA1} 760 190 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 720 260 0 0 {name=MP1 L=3 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 0 {name=l37 lab=TOPN}
C {devices/lab_pin.sym} 700 260 0 0 {name=l38 lab=VBP}
C {devices/lab_pin.sym} 740 230 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 740 260 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 720 480 0 0 {name=MP2 L=3 W=50 nf=5 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 740 510 0 0 {name=l41 lab=TOPP}
C {devices/lab_pin.sym} 700 480 0 0 {name=l42 lab=VBP}
C {devices/lab_pin.sym} 740 450 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 740 480 0 0 {name=l44 lab=VDD}
