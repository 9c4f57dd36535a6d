v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {C2 0.5 pF, top plate on CMC} 0 -80 0 0 0.2 0.2 {}
T {C1 = C2/4} 200 -80 0 0 0.2 0.2 {}
T {series switch inside the CM loop: about 1 kOhm, well below C2 at the CM crossover} 0 180 0 0 0.2 0.2 {}
T {precharge: minimum size, settles within the hold} 880 180 0 0 0.2 0.2 {}
T {C1 switches: minimum size, RC about 1 ns} 0 440 0 0 0.2 0.2 {}
T {C1 precharge to VCM and the reference: minimum size, the phases stop while PRE is high} 0 960 0 0 0.2 0.2 {}
T {CMC on the shorted outputs: the sinks settle at their own control voltage} 1780 120 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=OUTP}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=OUTN}
C {devices/opin.sym} -300 80 0 0 {name=p5 lab=CMC}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=VCM}
C {devices/ipin.sym} -300 120 0 0 {name=p7 lab=VREF}
C {devices/ipin.sym} -300 140 0 0 {name=p8 lab=PH1}
C {devices/ipin.sym} -300 160 0 0 {name=p9 lab=PH1B}
C {devices/ipin.sym} -300 180 0 0 {name=p10 lab=PH2}
C {devices/ipin.sym} -300 200 0 0 {name=p11 lab=PH2B}
C {devices/ipin.sym} -300 220 0 0 {name=p12 lab=PRE}
C {devices/ipin.sym} -300 240 0 0 {name=p13 lab=PREB}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 0 0 0 {name=C2P model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 -30 0 0 {name=l1 lab=CMC}
C {devices/lab_pin.sym} 40 30 0 0 {name=l2 lab=C2P}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 0 0 0 {name=C2N model=cap_mim_m3_1 W=15.66 L=15.66 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l3 lab=CMC}
C {devices/lab_pin.sym} 140 30 0 0 {name=l4 lab=C2N}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=C1P model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 lab=C1PB}
C {devices/lab_pin.sym} 240 30 0 0 {name=l6 lab=C1PA}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=C1N model=cap_mim_m3_1 W=7.76 L=7.76 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l7 lab=C1NB}
C {devices/lab_pin.sym} 340 30 0 0 {name=l8 lab=C1NA}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 260 0 0 {name=MNOP L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 230 0 1 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 20 260 0 0 {name=l10 lab=PREB}
C {devices/lab_pin.sym} 60 290 0 1 {name=l11 lab=C2P}
C {devices/lab_pin.sym} 60 260 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 260 0 0 {name=MPOP L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 290 0 1 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 220 260 0 0 {name=l14 lab=PRE}
C {devices/lab_pin.sym} 260 230 0 1 {name=l15 lab=C2P}
C {devices/lab_pin.sym} 260 260 0 1 {name=l16 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 260 0 0 {name=MNON L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 1 {name=l17 lab=OUTN}
C {devices/lab_pin.sym} 460 260 0 0 {name=l18 lab=PREB}
C {devices/lab_pin.sym} 500 290 0 1 {name=l19 lab=C2N}
C {devices/lab_pin.sym} 500 260 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 260 0 0 {name=MPON L=0.35 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 290 0 1 {name=l21 lab=OUTN}
C {devices/lab_pin.sym} 660 260 0 0 {name=l22 lab=PRE}
C {devices/lab_pin.sym} 700 230 0 1 {name=l23 lab=C2N}
C {devices/lab_pin.sym} 700 260 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 260 0 0 {name=MNPP L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 230 0 1 {name=l25 lab=C2P}
C {devices/lab_pin.sym} 900 260 0 0 {name=l26 lab=PRE}
C {devices/lab_pin.sym} 940 290 0 1 {name=l27 lab=VCM}
C {devices/lab_pin.sym} 940 260 0 1 {name=l28 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 260 0 0 {name=MPPP L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 290 0 1 {name=l29 lab=C2P}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l30 lab=PREB}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l31 lab=VCM}
C {devices/lab_pin.sym} 1140 260 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 260 0 0 {name=MNPN L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 230 0 1 {name=l33 lab=C2N}
C {devices/lab_pin.sym} 1340 260 0 0 {name=l34 lab=PRE}
C {devices/lab_pin.sym} 1380 290 0 1 {name=l35 lab=VCM}
C {devices/lab_pin.sym} 1380 260 0 1 {name=l36 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 260 0 0 {name=MPPN L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 290 0 1 {name=l37 lab=C2N}
C {devices/lab_pin.sym} 1540 260 0 0 {name=l38 lab=PREB}
C {devices/lab_pin.sym} 1580 230 0 1 {name=l39 lab=VCM}
C {devices/lab_pin.sym} 1580 260 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1800 260 0 0 {name=MNPR L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1820 230 0 1 {name=l41 lab=CMC}
C {devices/lab_pin.sym} 1780 260 0 0 {name=l42 lab=PRE}
C {devices/lab_pin.sym} 1820 290 0 1 {name=l43 lab=OUTP}
C {devices/lab_pin.sym} 1820 260 0 1 {name=l44 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 2000 260 0 0 {name=MPPR L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 2020 290 0 1 {name=l45 lab=CMC}
C {devices/lab_pin.sym} 1980 260 0 0 {name=l46 lab=PREB}
C {devices/lab_pin.sym} 2020 230 0 1 {name=l47 lab=OUTP}
C {devices/lab_pin.sym} 2020 260 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 520 0 0 {name=MNAP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 490 0 1 {name=l49 lab=OUTP}
C {devices/lab_pin.sym} 20 520 0 0 {name=l50 lab=PH1}
C {devices/lab_pin.sym} 60 550 0 1 {name=l51 lab=C1PA}
C {devices/lab_pin.sym} 60 520 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 520 0 0 {name=MPAP1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 550 0 1 {name=l53 lab=OUTP}
C {devices/lab_pin.sym} 220 520 0 0 {name=l54 lab=PH1B}
C {devices/lab_pin.sym} 260 490 0 1 {name=l55 lab=C1PA}
C {devices/lab_pin.sym} 260 520 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 520 0 0 {name=MNBP1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 490 0 1 {name=l57 lab=CMC}
C {devices/lab_pin.sym} 460 520 0 0 {name=l58 lab=PH1}
C {devices/lab_pin.sym} 500 550 0 1 {name=l59 lab=C1PB}
C {devices/lab_pin.sym} 500 520 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 520 0 0 {name=MPBP1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 550 0 1 {name=l61 lab=CMC}
C {devices/lab_pin.sym} 660 520 0 0 {name=l62 lab=PH1B}
C {devices/lab_pin.sym} 700 490 0 1 {name=l63 lab=C1PB}
C {devices/lab_pin.sym} 700 520 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 520 0 0 {name=MNAN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 490 0 1 {name=l65 lab=OUTN}
C {devices/lab_pin.sym} 900 520 0 0 {name=l66 lab=PH1}
C {devices/lab_pin.sym} 940 550 0 1 {name=l67 lab=C1NA}
C {devices/lab_pin.sym} 940 520 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 520 0 0 {name=MPAN1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 550 0 1 {name=l69 lab=OUTN}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l70 lab=PH1B}
C {devices/lab_pin.sym} 1140 490 0 1 {name=l71 lab=C1NA}
C {devices/lab_pin.sym} 1140 520 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 520 0 0 {name=MNBN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l73 lab=CMC}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l74 lab=PH1}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l75 lab=C1NB}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 520 0 0 {name=MPBN1 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l77 lab=CMC}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l78 lab=PH1B}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l79 lab=C1NB}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 780 0 0 {name=MNAP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 750 0 1 {name=l81 lab=VCM}
C {devices/lab_pin.sym} 20 780 0 0 {name=l82 lab=PH2}
C {devices/lab_pin.sym} 60 810 0 1 {name=l83 lab=C1PA}
C {devices/lab_pin.sym} 60 780 0 1 {name=l84 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 780 0 0 {name=MPAP2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 810 0 1 {name=l85 lab=VCM}
C {devices/lab_pin.sym} 220 780 0 0 {name=l86 lab=PH2B}
C {devices/lab_pin.sym} 260 750 0 1 {name=l87 lab=C1PA}
C {devices/lab_pin.sym} 260 780 0 1 {name=l88 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 780 0 0 {name=MNBP2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 750 0 1 {name=l89 lab=VREF}
C {devices/lab_pin.sym} 460 780 0 0 {name=l90 lab=PH2}
C {devices/lab_pin.sym} 500 810 0 1 {name=l91 lab=C1PB}
C {devices/lab_pin.sym} 500 780 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 780 0 0 {name=MPBP2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 810 0 1 {name=l93 lab=VREF}
C {devices/lab_pin.sym} 660 780 0 0 {name=l94 lab=PH2B}
C {devices/lab_pin.sym} 700 750 0 1 {name=l95 lab=C1PB}
C {devices/lab_pin.sym} 700 780 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 780 0 0 {name=MNAN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 750 0 1 {name=l97 lab=VCM}
C {devices/lab_pin.sym} 900 780 0 0 {name=l98 lab=PH2}
C {devices/lab_pin.sym} 940 810 0 1 {name=l99 lab=C1NA}
C {devices/lab_pin.sym} 940 780 0 1 {name=l100 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 780 0 0 {name=MPAN2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 810 0 1 {name=l101 lab=VCM}
C {devices/lab_pin.sym} 1100 780 0 0 {name=l102 lab=PH2B}
C {devices/lab_pin.sym} 1140 750 0 1 {name=l103 lab=C1NA}
C {devices/lab_pin.sym} 1140 780 0 1 {name=l104 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 780 0 0 {name=MNBN2 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 750 0 1 {name=l105 lab=VREF}
C {devices/lab_pin.sym} 1340 780 0 0 {name=l106 lab=PH2}
C {devices/lab_pin.sym} 1380 810 0 1 {name=l107 lab=C1NB}
C {devices/lab_pin.sym} 1380 780 0 1 {name=l108 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 780 0 0 {name=MPBN2 L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 810 0 1 {name=l109 lab=VREF}
C {devices/lab_pin.sym} 1540 780 0 0 {name=l110 lab=PH2B}
C {devices/lab_pin.sym} 1580 750 0 1 {name=l111 lab=C1NB}
C {devices/lab_pin.sym} 1580 780 0 1 {name=l112 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 1040 0 0 {name=MNQPA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 60 1010 0 1 {name=l200 lab=C1PA}
C {lab_pin.sym} 20 1040 0 0 {name=l201 lab=PRE}
C {lab_pin.sym} 60 1070 0 1 {name=l202 lab=VCM}
C {lab_pin.sym} 60 1040 0 1 {name=l203 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1040 0 0 {name=MPQPA L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 260 1010 0 1 {name=l204 lab=C1PA}
C {lab_pin.sym} 220 1040 0 0 {name=l205 lab=PREB}
C {lab_pin.sym} 260 1070 0 1 {name=l206 lab=VCM}
C {lab_pin.sym} 260 1040 0 1 {name=l207 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1040 0 0 {name=MNQPB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 500 1010 0 1 {name=l208 lab=C1PB}
C {lab_pin.sym} 460 1040 0 0 {name=l209 lab=PRE}
C {lab_pin.sym} 500 1070 0 1 {name=l210 lab=VREF}
C {lab_pin.sym} 500 1040 0 1 {name=l211 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1040 0 0 {name=MPQPB L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 700 1010 0 1 {name=l212 lab=C1PB}
C {lab_pin.sym} 660 1040 0 0 {name=l213 lab=PREB}
C {lab_pin.sym} 700 1070 0 1 {name=l214 lab=VREF}
C {lab_pin.sym} 700 1040 0 1 {name=l215 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1040 0 0 {name=MNQNA L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 940 1010 0 1 {name=l216 lab=C1NA}
C {lab_pin.sym} 900 1040 0 0 {name=l217 lab=PRE}
C {lab_pin.sym} 940 1070 0 1 {name=l218 lab=VCM}
C {lab_pin.sym} 940 1040 0 1 {name=l219 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1040 0 0 {name=MPQNA L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1140 1010 0 1 {name=l220 lab=C1NA}
C {lab_pin.sym} 1100 1040 0 0 {name=l221 lab=PREB}
C {lab_pin.sym} 1140 1070 0 1 {name=l222 lab=VCM}
C {lab_pin.sym} 1140 1040 0 1 {name=l223 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1040 0 0 {name=MNQNB L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1380 1010 0 1 {name=l224 lab=C1NB}
C {lab_pin.sym} 1340 1040 0 0 {name=l225 lab=PRE}
C {lab_pin.sym} 1380 1070 0 1 {name=l226 lab=VREF}
C {lab_pin.sym} 1380 1040 0 1 {name=l227 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1040 0 0 {name=MPQNB L=0.35 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {lab_pin.sym} 1580 1010 0 1 {name=l228 lab=C1NB}
C {lab_pin.sym} 1540 1040 0 0 {name=l229 lab=PREB}
C {lab_pin.sym} 1580 1070 0 1 {name=l230 lab=VREF}
C {lab_pin.sym} 1580 1040 0 1 {name=l231 lab=VDD}
