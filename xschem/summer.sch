v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=UP}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=UN}
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=X1P}
C {devices/ipin.sym} -300 100 0 0 {name=p6 lab=X1N}
C {devices/ipin.sym} -300 120 0 0 {name=p7 lab=X2P}
C {devices/ipin.sym} -300 140 0 0 {name=p8 lab=X2N}
C {devices/ipin.sym} -300 160 0 0 {name=p9 lab=VCM}
C {devices/ipin.sym} -300 180 0 0 {name=p10 lab=PH1D}
C {devices/ipin.sym} -300 200 0 0 {name=p11 lab=PH1DB}
C {devices/ipin.sym} -300 220 0 0 {name=p12 lab=PH2}
C {devices/ipin.sym} -300 240 0 0 {name=p13 lab=PH2B}
C {devices/opin.sym} -300 260 0 0 {name=p14 lab=OUTP}
C {devices/opin.sym} -300 280 0 0 {name=p15 lab=OUTN}
T {P side: Cu 1, Cf1 4, Cf2 8 units of 50 fF, 4.85 um square (capm minimum 1 um); whole units keep the ratios, since the edge term is 6 % of a unit this small} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 0 0 0 {name=CUP model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 -30 0 0 {name=l1 lab=OUTP}
C {devices/lab_pin.sym} 40 30 0 0 {name=l2 lab=bup}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 0 0 0 {name=CF1P0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l3 lab=OUTP}
C {devices/lab_pin.sym} 140 30 0 0 {name=l4 lab=bf1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 0 0 0 {name=CF1P1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l5 lab=OUTP}
C {devices/lab_pin.sym} 240 30 0 0 {name=l6 lab=bf1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 0 0 0 {name=CF1P2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l7 lab=OUTP}
C {devices/lab_pin.sym} 340 30 0 0 {name=l8 lab=bf1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 0 0 0 {name=CF1P3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l9 lab=OUTP}
C {devices/lab_pin.sym} 440 30 0 0 {name=l10 lab=bf1p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 0 0 0 {name=CF2P0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l11 lab=OUTP}
C {devices/lab_pin.sym} 540 30 0 0 {name=l12 lab=bf2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 0 0 0 {name=CF2P1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l13 lab=OUTP}
C {devices/lab_pin.sym} 640 30 0 0 {name=l14 lab=bf2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 0 0 0 {name=CF2P2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l15 lab=OUTP}
C {devices/lab_pin.sym} 740 30 0 0 {name=l16 lab=bf2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 0 0 0 {name=CF2P3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 -30 0 0 {name=l17 lab=OUTP}
C {devices/lab_pin.sym} 840 30 0 0 {name=l18 lab=bf2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 0 0 0 {name=CF2P4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 -30 0 0 {name=l19 lab=OUTP}
C {devices/lab_pin.sym} 940 30 0 0 {name=l20 lab=bf2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 0 0 0 {name=CF2P5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 -30 0 0 {name=l21 lab=OUTP}
C {devices/lab_pin.sym} 1040 30 0 0 {name=l22 lab=bf2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 0 0 0 {name=CF2P6 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 -30 0 0 {name=l23 lab=OUTP}
C {devices/lab_pin.sym} 1140 30 0 0 {name=l24 lab=bf2p}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 0 0 0 {name=CF2P7 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 -30 0 0 {name=l25 lab=OUTP}
C {devices/lab_pin.sym} 1240 30 0 0 {name=l26 lab=bf2p}
T {phase 1: bottom plates to u, x1, x2, held by PH1D through the decision (tg_min 36 kOhm for 50 and 200 fF, tg_small 17 kOhm for 400 fF, at ss_cold)} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 260 0 0 {name=MNU1P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 230 0 1 {name=l27 lab=bup}
C {devices/lab_pin.sym} 20 260 0 0 {name=l28 lab=PH1D}
C {devices/lab_pin.sym} 60 290 0 1 {name=l29 lab=UP}
C {devices/lab_pin.sym} 60 260 0 1 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 260 0 0 {name=MPU1P L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 290 0 1 {name=l31 lab=bup}
C {devices/lab_pin.sym} 220 260 0 0 {name=l32 lab=PH1DB}
C {devices/lab_pin.sym} 260 230 0 1 {name=l33 lab=UP}
C {devices/lab_pin.sym} 260 260 0 1 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 260 0 0 {name=MNF11P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 230 0 1 {name=l35 lab=bf1p}
C {devices/lab_pin.sym} 460 260 0 0 {name=l36 lab=PH1D}
C {devices/lab_pin.sym} 500 290 0 1 {name=l37 lab=X1P}
C {devices/lab_pin.sym} 500 260 0 1 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 260 0 0 {name=MPF11P L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 290 0 1 {name=l39 lab=bf1p}
C {devices/lab_pin.sym} 660 260 0 0 {name=l40 lab=PH1DB}
C {devices/lab_pin.sym} 700 230 0 1 {name=l41 lab=X1P}
C {devices/lab_pin.sym} 700 260 0 1 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 260 0 0 {name=MNF21P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 230 0 1 {name=l43 lab=bf2p}
C {devices/lab_pin.sym} 900 260 0 0 {name=l44 lab=PH1D}
C {devices/lab_pin.sym} 940 290 0 1 {name=l45 lab=X2P}
C {devices/lab_pin.sym} 940 260 0 1 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 260 0 0 {name=MPF21P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 290 0 1 {name=l47 lab=bf2p}
C {devices/lab_pin.sym} 1100 260 0 0 {name=l48 lab=PH1DB}
C {devices/lab_pin.sym} 1140 230 0 1 {name=l49 lab=X2P}
C {devices/lab_pin.sym} 1140 260 0 1 {name=l50 lab=VDD}
T {phase 2: every plate to VCM, top plates through tg_small for 0.65 pF} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 520 0 0 {name=MNU2P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 490 0 1 {name=l51 lab=bup}
C {devices/lab_pin.sym} 20 520 0 0 {name=l52 lab=PH2}
C {devices/lab_pin.sym} 60 550 0 1 {name=l53 lab=VCM}
C {devices/lab_pin.sym} 60 520 0 1 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 520 0 0 {name=MPU2P L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 550 0 1 {name=l55 lab=bup}
C {devices/lab_pin.sym} 220 520 0 0 {name=l56 lab=PH2B}
C {devices/lab_pin.sym} 260 490 0 1 {name=l57 lab=VCM}
C {devices/lab_pin.sym} 260 520 0 1 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 520 0 0 {name=MNF12P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 490 0 1 {name=l59 lab=bf1p}
C {devices/lab_pin.sym} 460 520 0 0 {name=l60 lab=PH2}
C {devices/lab_pin.sym} 500 550 0 1 {name=l61 lab=VCM}
C {devices/lab_pin.sym} 500 520 0 1 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 520 0 0 {name=MPF12P L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 550 0 1 {name=l63 lab=bf1p}
C {devices/lab_pin.sym} 660 520 0 0 {name=l64 lab=PH2B}
C {devices/lab_pin.sym} 700 490 0 1 {name=l65 lab=VCM}
C {devices/lab_pin.sym} 700 520 0 1 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 520 0 0 {name=MNF22P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 490 0 1 {name=l67 lab=bf2p}
C {devices/lab_pin.sym} 900 520 0 0 {name=l68 lab=PH2}
C {devices/lab_pin.sym} 940 550 0 1 {name=l69 lab=VCM}
C {devices/lab_pin.sym} 940 520 0 1 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 520 0 0 {name=MPF22P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 550 0 1 {name=l71 lab=bf2p}
C {devices/lab_pin.sym} 1100 520 0 0 {name=l72 lab=PH2B}
C {devices/lab_pin.sym} 1140 490 0 1 {name=l73 lab=VCM}
C {devices/lab_pin.sym} 1140 520 0 1 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 520 0 0 {name=MNT2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 490 0 1 {name=l75 lab=OUTP}
C {devices/lab_pin.sym} 1340 520 0 0 {name=l76 lab=PH2}
C {devices/lab_pin.sym} 1380 550 0 1 {name=l77 lab=VCM}
C {devices/lab_pin.sym} 1380 520 0 1 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 520 0 0 {name=MPT2P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 550 0 1 {name=l79 lab=OUTP}
C {devices/lab_pin.sym} 1540 520 0 0 {name=l80 lab=PH2B}
C {devices/lab_pin.sym} 1580 490 0 1 {name=l81 lab=VCM}
C {devices/lab_pin.sym} 1580 520 0 1 {name=l82 lab=VDD}
T {wiring estimate} 0 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 40 780 0 0 {name=cw_outp m=1 value=10f}
C {devices/lab_pin.sym} 40 750 0 0 {name=l83 lab=OUTP}
C {devices/lab_pin.sym} 40 810 0 0 {name=l84 lab=VSS}
C {devices/capa.sym} 140 780 0 0 {name=cw_bup m=1 value=5f}
C {devices/lab_pin.sym} 140 750 0 0 {name=l85 lab=bup}
C {devices/lab_pin.sym} 140 810 0 0 {name=l86 lab=VSS}
C {devices/capa.sym} 240 780 0 0 {name=cw_bf1p m=1 value=5f}
C {devices/lab_pin.sym} 240 750 0 0 {name=l87 lab=bf1p}
C {devices/lab_pin.sym} 240 810 0 0 {name=l88 lab=VSS}
C {devices/capa.sym} 340 780 0 0 {name=cw_bf2p m=1 value=5f}
C {devices/lab_pin.sym} 340 750 0 0 {name=l89 lab=bf2p}
C {devices/lab_pin.sym} 340 810 0 0 {name=l90 lab=VSS}
T {N side: Cu 1, Cf1 4, Cf2 8 units of 50 fF, 4.85 um square (capm minimum 1 um); whole units keep the ratios, since the edge term is 6 % of a unit this small} 0 960 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 1040 0 0 {name=CUN model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 1010 0 0 {name=l91 lab=OUTN}
C {devices/lab_pin.sym} 40 1070 0 0 {name=l92 lab=bun}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 1040 0 0 {name=CF1N0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 1010 0 0 {name=l93 lab=OUTN}
C {devices/lab_pin.sym} 140 1070 0 0 {name=l94 lab=bf1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 1040 0 0 {name=CF1N1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 1010 0 0 {name=l95 lab=OUTN}
C {devices/lab_pin.sym} 240 1070 0 0 {name=l96 lab=bf1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 1040 0 0 {name=CF1N2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 1010 0 0 {name=l97 lab=OUTN}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l98 lab=bf1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 440 1040 0 0 {name=CF1N3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l99 lab=OUTN}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l100 lab=bf1n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 1040 0 0 {name=CF2N0 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 540 1010 0 0 {name=l101 lab=OUTN}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l102 lab=bf2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 640 1040 0 0 {name=CF2N1 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 640 1010 0 0 {name=l103 lab=OUTN}
C {devices/lab_pin.sym} 640 1070 0 0 {name=l104 lab=bf2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 740 1040 0 0 {name=CF2N2 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 740 1010 0 0 {name=l105 lab=OUTN}
C {devices/lab_pin.sym} 740 1070 0 0 {name=l106 lab=bf2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 840 1040 0 0 {name=CF2N3 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 840 1010 0 0 {name=l107 lab=OUTN}
C {devices/lab_pin.sym} 840 1070 0 0 {name=l108 lab=bf2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 940 1040 0 0 {name=CF2N4 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 940 1010 0 0 {name=l109 lab=OUTN}
C {devices/lab_pin.sym} 940 1070 0 0 {name=l110 lab=bf2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1040 1040 0 0 {name=CF2N5 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1040 1010 0 0 {name=l111 lab=OUTN}
C {devices/lab_pin.sym} 1040 1070 0 0 {name=l112 lab=bf2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1140 1040 0 0 {name=CF2N6 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1140 1010 0 0 {name=l113 lab=OUTN}
C {devices/lab_pin.sym} 1140 1070 0 0 {name=l114 lab=bf2n}
C {sky130_fd_pr/cap_mim_m3_1.sym} 1240 1040 0 0 {name=CF2N7 model=cap_mim_m3_1 W=4.85 L=4.85 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 1240 1010 0 0 {name=l115 lab=OUTN}
C {devices/lab_pin.sym} 1240 1070 0 0 {name=l116 lab=bf2n}
T {phase 1: bottom plates to u, x1, x2, held by PH1D through the decision (tg_min 36 kOhm for 50 and 200 fF, tg_small 17 kOhm for 400 fF, at ss_cold)} 0 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 1300 0 0 {name=MNU1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 1270 0 1 {name=l117 lab=bun}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l118 lab=PH1D}
C {devices/lab_pin.sym} 60 1330 0 1 {name=l119 lab=UN}
C {devices/lab_pin.sym} 60 1300 0 1 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1300 0 0 {name=MPU1N L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 1330 0 1 {name=l121 lab=bun}
C {devices/lab_pin.sym} 220 1300 0 0 {name=l122 lab=PH1DB}
C {devices/lab_pin.sym} 260 1270 0 1 {name=l123 lab=UN}
C {devices/lab_pin.sym} 260 1300 0 1 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1300 0 0 {name=MNF11N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 1270 0 1 {name=l125 lab=bf1n}
C {devices/lab_pin.sym} 460 1300 0 0 {name=l126 lab=PH1D}
C {devices/lab_pin.sym} 500 1330 0 1 {name=l127 lab=X1N}
C {devices/lab_pin.sym} 500 1300 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1300 0 0 {name=MPF11N L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1330 0 1 {name=l129 lab=bf1n}
C {devices/lab_pin.sym} 660 1300 0 0 {name=l130 lab=PH1DB}
C {devices/lab_pin.sym} 700 1270 0 1 {name=l131 lab=X1N}
C {devices/lab_pin.sym} 700 1300 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1300 0 0 {name=MNF21N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 1270 0 1 {name=l133 lab=bf2n}
C {devices/lab_pin.sym} 900 1300 0 0 {name=l134 lab=PH1D}
C {devices/lab_pin.sym} 940 1330 0 1 {name=l135 lab=X2N}
C {devices/lab_pin.sym} 940 1300 0 1 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1300 0 0 {name=MPF21N L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 1330 0 1 {name=l137 lab=bf2n}
C {devices/lab_pin.sym} 1100 1300 0 0 {name=l138 lab=PH1DB}
C {devices/lab_pin.sym} 1140 1270 0 1 {name=l139 lab=X2N}
C {devices/lab_pin.sym} 1140 1300 0 1 {name=l140 lab=VDD}
T {phase 2: every plate to VCM, top plates through tg_small for 0.65 pF} 0 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 1560 0 0 {name=MNU2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 1530 0 1 {name=l141 lab=bun}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l142 lab=PH2}
C {devices/lab_pin.sym} 60 1590 0 1 {name=l143 lab=VCM}
C {devices/lab_pin.sym} 60 1560 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 240 1560 0 0 {name=MPU2N L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 1590 0 1 {name=l145 lab=bun}
C {devices/lab_pin.sym} 220 1560 0 0 {name=l146 lab=PH2B}
C {devices/lab_pin.sym} 260 1530 0 1 {name=l147 lab=VCM}
C {devices/lab_pin.sym} 260 1560 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1560 0 0 {name=MNF12N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 500 1530 0 1 {name=l149 lab=bf1n}
C {devices/lab_pin.sym} 460 1560 0 0 {name=l150 lab=PH2}
C {devices/lab_pin.sym} 500 1590 0 1 {name=l151 lab=VCM}
C {devices/lab_pin.sym} 500 1560 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 680 1560 0 0 {name=MPF12N L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 700 1590 0 1 {name=l153 lab=bf1n}
C {devices/lab_pin.sym} 660 1560 0 0 {name=l154 lab=PH2B}
C {devices/lab_pin.sym} 700 1530 0 1 {name=l155 lab=VCM}
C {devices/lab_pin.sym} 700 1560 0 1 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 920 1560 0 0 {name=MNF22N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 940 1530 0 1 {name=l157 lab=bf2n}
C {devices/lab_pin.sym} 900 1560 0 0 {name=l158 lab=PH2}
C {devices/lab_pin.sym} 940 1590 0 1 {name=l159 lab=VCM}
C {devices/lab_pin.sym} 940 1560 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1120 1560 0 0 {name=MPF22N L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1140 1590 0 1 {name=l161 lab=bf2n}
C {devices/lab_pin.sym} 1100 1560 0 0 {name=l162 lab=PH2B}
C {devices/lab_pin.sym} 1140 1530 0 1 {name=l163 lab=VCM}
C {devices/lab_pin.sym} 1140 1560 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 1560 0 0 {name=MNT2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1380 1530 0 1 {name=l165 lab=OUTN}
C {devices/lab_pin.sym} 1340 1560 0 0 {name=l166 lab=PH2}
C {devices/lab_pin.sym} 1380 1590 0 1 {name=l167 lab=VCM}
C {devices/lab_pin.sym} 1380 1560 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1560 1560 0 0 {name=MPT2N L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1580 1590 0 1 {name=l169 lab=OUTN}
C {devices/lab_pin.sym} 1540 1560 0 0 {name=l170 lab=PH2B}
C {devices/lab_pin.sym} 1580 1530 0 1 {name=l171 lab=VCM}
C {devices/lab_pin.sym} 1580 1560 0 1 {name=l172 lab=VDD}
T {wiring estimate} 0 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 40 1820 0 0 {name=cw_outn m=1 value=10f}
C {devices/lab_pin.sym} 40 1790 0 0 {name=l173 lab=OUTN}
C {devices/lab_pin.sym} 40 1850 0 0 {name=l174 lab=VSS}
C {devices/capa.sym} 140 1820 0 0 {name=cw_bun m=1 value=5f}
C {devices/lab_pin.sym} 140 1790 0 0 {name=l175 lab=bun}
C {devices/lab_pin.sym} 140 1850 0 0 {name=l176 lab=VSS}
C {devices/capa.sym} 240 1820 0 0 {name=cw_bf1n m=1 value=5f}
C {devices/lab_pin.sym} 240 1790 0 0 {name=l177 lab=bf1n}
C {devices/lab_pin.sym} 240 1850 0 0 {name=l178 lab=VSS}
C {devices/capa.sym} 340 1820 0 0 {name=cw_bf2n m=1 value=5f}
C {devices/lab_pin.sym} 340 1790 0 0 {name=l179 lab=bf2n}
C {devices/lab_pin.sym} 340 1850 0 0 {name=l180 lab=VSS}
