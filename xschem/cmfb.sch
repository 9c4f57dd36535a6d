v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -100 -400 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -100 -380 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -100 -360 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -100 -340 0 0 {name=p4 lab=OUTN}
C {devices/opin.sym} -100 -320 0 0 {name=p5 lab=CMC}
C {devices/ipin.sym} -100 -300 0 0 {name=p6 lab=VCM}
C {devices/ipin.sym} -100 -280 0 0 {name=p7 lab=VREF}
C {devices/ipin.sym} -100 -260 0 0 {name=p8 lab=PH1}
C {devices/ipin.sym} -100 -240 0 0 {name=p9 lab=PH1B}
C {devices/ipin.sym} -100 -220 0 0 {name=p10 lab=PH2}
C {devices/ipin.sym} -100 -200 0 0 {name=p11 lab=PH2B}
C {devices/ipin.sym} -100 -180 0 0 {name=p12 lab=PRE}
C {devices/ipin.sym} -100 -160 0 0 {name=p13 lab=PREB}
T {C2 0.5 pF, top plate on CMC} 440 -470 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -400 0 0 {name=C2P model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -430 0 0 {name=l1 lab=CMC}
C {devices/lab_pin.sym} 400 -370 0 0 {name=l2 lab=C2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 -180 0 0 {name=C2N model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 -210 0 0 {name=l3 lab=CMC}
C {devices/lab_pin.sym} 400 -150 0 0 {name=l4 lab=C2N}
T {C1 = C2/4} 440 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 40 0 0 {name=C1P model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 10 0 0 {name=l5 lab=C1PB}
C {devices/lab_pin.sym} 400 70 0 0 {name=l6 lab=C1PA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 400 260 0 0 {name=C1N model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 400 230 0 0 {name=l7 lab=C1NB}
C {devices/lab_pin.sym} 400 290 0 0 {name=l8 lab=C1NA}
T {series switch inside the CM loop: about 1 kOhm, well below C2 at the CM crossover} 440 410 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 400 480 0 0 {name=MNOP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 450 0 0 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 380 480 0 0 {name=l10 lab=PREB}
C {devices/lab_pin.sym} 420 510 0 0 {name=l11 lab=C2P}
C {devices/lab_pin.sym} 420 480 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 400 700 0 0 {name=MPOP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 420 730 0 0 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 380 700 0 0 {name=l14 lab=PRE}
C {devices/lab_pin.sym} 420 670 0 0 {name=l15 lab=C2P}
C {devices/lab_pin.sym} 420 700 0 0 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 -400 0 0 {name=MNON L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -430 0 0 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 700 -400 0 0 {name=l18 lab=PREB}
C {devices/lab_pin.sym} 740 -370 0 0 {name=l19 lab=C2N}
C {devices/lab_pin.sym} 740 -400 0 0 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 -180 0 0 {name=MPON L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 -150 0 0 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 700 -180 0 0 {name=l22 lab=PRE}
C {devices/lab_pin.sym} 740 -210 0 0 {name=l23 lab=C2N}
C {devices/lab_pin.sym} 740 -180 0 0 {name=l24 lab=VDD}
T {precharge: minimum size, settles within the hold} 760 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 40 0 0 {name=MNPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 10 0 0 {name=l25 lab=C2P}
C {devices/lab_pin.sym} 700 40 0 0 {name=l26 lab=PRE}
C {devices/lab_pin.sym} 740 70 0 0 {name=l27 lab=VCM}
C {devices/lab_pin.sym} 740 40 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 260 0 0 {name=MPPP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 290 0 0 {name=l29 lab=C2P}
C {devices/lab_pin.sym} 700 260 0 0 {name=l30 lab=PREB}
C {devices/lab_pin.sym} 740 230 0 0 {name=l31 lab=VCM}
C {devices/lab_pin.sym} 740 260 0 0 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 480 0 0 {name=MNPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 450 0 0 {name=l33 lab=C2N}
C {devices/lab_pin.sym} 700 480 0 0 {name=l34 lab=PRE}
C {devices/lab_pin.sym} 740 510 0 0 {name=l35 lab=VCM}
C {devices/lab_pin.sym} 740 480 0 0 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 700 0 0 {name=MPPN L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 730 0 0 {name=l37 lab=C2N}
C {devices/lab_pin.sym} 700 700 0 0 {name=l38 lab=PREB}
C {devices/lab_pin.sym} 740 670 0 0 {name=l39 lab=VCM}
C {devices/lab_pin.sym} 740 700 0 0 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 -400 0 0 {name=MNPR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -430 0 0 {name=l41 lab=CMC}
C {devices/lab_pin.sym} 1020 -400 0 0 {name=l42 lab=PRE}
C {devices/lab_pin.sym} 1060 -370 0 0 {name=l43 lab=VREF}
C {devices/lab_pin.sym} 1060 -400 0 0 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 -180 0 0 {name=MPPR L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 -150 0 0 {name=l45 lab=CMC}
C {devices/lab_pin.sym} 1020 -180 0 0 {name=l46 lab=PREB}
C {devices/lab_pin.sym} 1060 -210 0 0 {name=l47 lab=VREF}
C {devices/lab_pin.sym} 1060 -180 0 0 {name=l48 lab=VDD}
T {C1 switches: minimum size, RC about 1 ns} 1080 -30 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 40 0 0 {name=MNAP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 10 0 0 {name=l49 lab=OUTP}
C {devices/lab_pin.sym} 1020 40 0 0 {name=l50 lab=PH1}
C {devices/lab_pin.sym} 1060 70 0 0 {name=l51 lab=C1PA}
C {devices/lab_pin.sym} 1060 40 0 0 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 260 0 0 {name=MPAP1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 290 0 0 {name=l53 lab=OUTP}
C {devices/lab_pin.sym} 1020 260 0 0 {name=l54 lab=PH1B}
C {devices/lab_pin.sym} 1060 230 0 0 {name=l55 lab=C1PA}
C {devices/lab_pin.sym} 1060 260 0 0 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1040 480 0 0 {name=MNBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 450 0 0 {name=l57 lab=CMC}
C {devices/lab_pin.sym} 1020 480 0 0 {name=l58 lab=PH1}
C {devices/lab_pin.sym} 1060 510 0 0 {name=l59 lab=C1PB}
C {devices/lab_pin.sym} 1060 480 0 0 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1040 700 0 0 {name=MPBP1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1060 730 0 0 {name=l61 lab=CMC}
C {devices/lab_pin.sym} 1020 700 0 0 {name=l62 lab=PH1B}
C {devices/lab_pin.sym} 1060 670 0 0 {name=l63 lab=C1PB}
C {devices/lab_pin.sym} 1060 700 0 0 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -400 0 0 {name=MNAN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -430 0 0 {name=l65 lab=OUTN}
C {devices/lab_pin.sym} 1340 -400 0 0 {name=l66 lab=PH1}
C {devices/lab_pin.sym} 1380 -370 0 0 {name=l67 lab=C1NA}
C {devices/lab_pin.sym} 1380 -400 0 0 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 -180 0 0 {name=MPAN1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 -150 0 0 {name=l69 lab=OUTN}
C {devices/lab_pin.sym} 1340 -180 0 0 {name=l70 lab=PH1B}
C {devices/lab_pin.sym} 1380 -210 0 0 {name=l71 lab=C1NA}
C {devices/lab_pin.sym} 1380 -180 0 0 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 40 0 0 {name=MNBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 10 0 0 {name=l73 lab=CMC}
C {devices/lab_pin.sym} 1340 40 0 0 {name=l74 lab=PH1}
C {devices/lab_pin.sym} 1380 70 0 0 {name=l75 lab=C1NB}
C {devices/lab_pin.sym} 1380 40 0 0 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 260 0 0 {name=MPBN1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 290 0 0 {name=l77 lab=CMC}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l78 lab=PH1B}
C {devices/lab_pin.sym} 1380 230 0 0 {name=l79 lab=C1NB}
C {devices/lab_pin.sym} 1380 260 0 0 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 480 0 0 {name=MNAP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 450 0 0 {name=l81 lab=VCM}
C {devices/lab_pin.sym} 1340 480 0 0 {name=l82 lab=PH2}
C {devices/lab_pin.sym} 1380 510 0 0 {name=l83 lab=C1PA}
C {devices/lab_pin.sym} 1380 480 0 0 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1360 700 0 0 {name=MPAP2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 730 0 0 {name=l85 lab=VCM}
C {devices/lab_pin.sym} 1340 700 0 0 {name=l86 lab=PH2B}
C {devices/lab_pin.sym} 1380 670 0 0 {name=l87 lab=C1PA}
C {devices/lab_pin.sym} 1380 700 0 0 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 -400 0 0 {name=MNBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -430 0 0 {name=l89 lab=VREF}
C {devices/lab_pin.sym} 1660 -400 0 0 {name=l90 lab=PH2}
C {devices/lab_pin.sym} 1700 -370 0 0 {name=l91 lab=C1PB}
C {devices/lab_pin.sym} 1700 -400 0 0 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 -180 0 0 {name=MPBP2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 -150 0 0 {name=l93 lab=VREF}
C {devices/lab_pin.sym} 1660 -180 0 0 {name=l94 lab=PH2B}
C {devices/lab_pin.sym} 1700 -210 0 0 {name=l95 lab=C1PB}
C {devices/lab_pin.sym} 1700 -180 0 0 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 40 0 0 {name=MNAN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 10 0 0 {name=l97 lab=VCM}
C {devices/lab_pin.sym} 1660 40 0 0 {name=l98 lab=PH2}
C {devices/lab_pin.sym} 1700 70 0 0 {name=l99 lab=C1NA}
C {devices/lab_pin.sym} 1700 40 0 0 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 260 0 0 {name=MPAN2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 290 0 0 {name=l101 lab=VCM}
C {devices/lab_pin.sym} 1660 260 0 0 {name=l102 lab=PH2B}
C {devices/lab_pin.sym} 1700 230 0 0 {name=l103 lab=C1NA}
C {devices/lab_pin.sym} 1700 260 0 0 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 480 0 0 {name=MNBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 450 0 0 {name=l105 lab=VREF}
C {devices/lab_pin.sym} 1660 480 0 0 {name=l106 lab=PH2}
C {devices/lab_pin.sym} 1700 510 0 0 {name=l107 lab=C1NB}
C {devices/lab_pin.sym} 1700 480 0 0 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1680 700 0 0 {name=MPBN2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1700 730 0 0 {name=l109 lab=VREF}
C {devices/lab_pin.sym} 1660 700 0 0 {name=l110 lab=PH2B}
C {devices/lab_pin.sym} 1700 670 0 0 {name=l111 lab=C1NB}
C {devices/lab_pin.sym} 1700 700 0 0 {name=l112 lab=VDD}
