v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -200 -600 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -200 -580 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -200 -560 0 0 {name=p3 lab=UP}
C {devices/ipin.sym} -200 -540 0 0 {name=p4 lab=UN}
C {devices/ipin.sym} -200 -520 0 0 {name=p5 lab=X1P}
C {devices/ipin.sym} -200 -500 0 0 {name=p6 lab=X1N}
C {devices/ipin.sym} -200 -480 0 0 {name=p7 lab=X2P}
C {devices/ipin.sym} -200 -460 0 0 {name=p8 lab=X2N}
C {devices/ipin.sym} -200 -440 0 0 {name=p9 lab=VCM}
C {devices/ipin.sym} -200 -420 0 0 {name=p10 lab=PH1}
C {devices/ipin.sym} -200 -400 0 0 {name=p11 lab=PH1B}
C {devices/ipin.sym} -200 -380 0 0 {name=p12 lab=PH2}
C {devices/ipin.sym} -200 -360 0 0 {name=p13 lab=PH2B}
C {devices/opin.sym} -200 -340 0 0 {name=p14 lab=OUTP}
C {devices/opin.sym} -200 -320 0 0 {name=p15 lab=OUTN}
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
T {phase 1: bottom plates to u, x1, x2 (tg_min 36 kOhm for 50 and 200 fF, tg_small 17 kOhm for 400 fF, at ss_cold)} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 260 0 0 {name=MNU1P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 230 0 0 {name=l27 lab=bup}
C {devices/lab_pin.sym} 60 290 0 0 {name=l28 lab=UP}
C {devices/lab_pin.sym} 20 260 0 0 {name=l29 lab=PH1}
C {devices/lab_pin.sym} 60 260 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 260 0 0 {name=MPU1P L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 230 0 0 {name=l31 lab=UP}
C {devices/lab_pin.sym} 180 290 0 0 {name=l32 lab=bup}
C {devices/lab_pin.sym} 140 260 0 0 {name=l33 lab=PH1B}
C {devices/lab_pin.sym} 180 260 0 0 {name=l34 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 260 0 0 {name=MNF11P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 0 {name=l35 lab=bf1p}
C {devices/lab_pin.sym} 340 290 0 0 {name=l36 lab=X1P}
C {devices/lab_pin.sym} 300 260 0 0 {name=l37 lab=PH1}
C {devices/lab_pin.sym} 340 260 0 0 {name=l38 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 260 0 0 {name=MPF11P L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 230 0 0 {name=l39 lab=X1P}
C {devices/lab_pin.sym} 460 290 0 0 {name=l40 lab=bf1p}
C {devices/lab_pin.sym} 420 260 0 0 {name=l41 lab=PH1B}
C {devices/lab_pin.sym} 460 260 0 0 {name=l42 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 260 0 0 {name=MNF21P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 230 0 0 {name=l43 lab=bf2p}
C {devices/lab_pin.sym} 620 290 0 0 {name=l44 lab=X2P}
C {devices/lab_pin.sym} 580 260 0 0 {name=l45 lab=PH1}
C {devices/lab_pin.sym} 620 260 0 0 {name=l46 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 260 0 0 {name=MPF21P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 230 0 0 {name=l47 lab=X2P}
C {devices/lab_pin.sym} 740 290 0 0 {name=l48 lab=bf2p}
C {devices/lab_pin.sym} 700 260 0 0 {name=l49 lab=PH1B}
C {devices/lab_pin.sym} 740 260 0 0 {name=l50 lab=VDD}
T {phase 2: every plate to VCM, top plates through tg_small for 0.65 pF} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 520 0 0 {name=MNU2P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 490 0 0 {name=l51 lab=bup}
C {devices/lab_pin.sym} 60 550 0 0 {name=l52 lab=VCM}
C {devices/lab_pin.sym} 20 520 0 0 {name=l53 lab=PH2}
C {devices/lab_pin.sym} 60 520 0 0 {name=l54 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 520 0 0 {name=MPU2P L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 490 0 0 {name=l55 lab=VCM}
C {devices/lab_pin.sym} 180 550 0 0 {name=l56 lab=bup}
C {devices/lab_pin.sym} 140 520 0 0 {name=l57 lab=PH2B}
C {devices/lab_pin.sym} 180 520 0 0 {name=l58 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 520 0 0 {name=MNF12P L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 490 0 0 {name=l59 lab=bf1p}
C {devices/lab_pin.sym} 340 550 0 0 {name=l60 lab=VCM}
C {devices/lab_pin.sym} 300 520 0 0 {name=l61 lab=PH2}
C {devices/lab_pin.sym} 340 520 0 0 {name=l62 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 520 0 0 {name=MPF12P L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 490 0 0 {name=l63 lab=VCM}
C {devices/lab_pin.sym} 460 550 0 0 {name=l64 lab=bf1p}
C {devices/lab_pin.sym} 420 520 0 0 {name=l65 lab=PH2B}
C {devices/lab_pin.sym} 460 520 0 0 {name=l66 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 520 0 0 {name=MNF22P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 490 0 0 {name=l67 lab=bf2p}
C {devices/lab_pin.sym} 620 550 0 0 {name=l68 lab=VCM}
C {devices/lab_pin.sym} 580 520 0 0 {name=l69 lab=PH2}
C {devices/lab_pin.sym} 620 520 0 0 {name=l70 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 520 0 0 {name=MPF22P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 490 0 0 {name=l71 lab=VCM}
C {devices/lab_pin.sym} 740 550 0 0 {name=l72 lab=bf2p}
C {devices/lab_pin.sym} 700 520 0 0 {name=l73 lab=PH2B}
C {devices/lab_pin.sym} 740 520 0 0 {name=l74 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 520 0 0 {name=MNT2P L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 490 0 0 {name=l75 lab=OUTP}
C {devices/lab_pin.sym} 900 550 0 0 {name=l76 lab=VCM}
C {devices/lab_pin.sym} 860 520 0 0 {name=l77 lab=PH2}
C {devices/lab_pin.sym} 900 520 0 0 {name=l78 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 520 0 0 {name=MPT2P L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 490 0 0 {name=l79 lab=VCM}
C {devices/lab_pin.sym} 1020 550 0 0 {name=l80 lab=OUTP}
C {devices/lab_pin.sym} 980 520 0 0 {name=l81 lab=PH2B}
C {devices/lab_pin.sym} 1020 520 0 0 {name=l82 lab=VDD}
T {wiring estimate} 0 700 0 0 0.2 0.2 {}
C {devices/capa.sym} 40 780 0 0 {name=cw_outp m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 40 750 0 0 {name=l83 lab=OUTP}
C {devices/lab_pin.sym} 40 810 0 0 {name=l84 lab=VSS}
C {devices/capa.sym} 140 780 0 0 {name=cw_bup m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 140 750 0 0 {name=l85 lab=bup}
C {devices/lab_pin.sym} 140 810 0 0 {name=l86 lab=VSS}
C {devices/capa.sym} 240 780 0 0 {name=cw_bf1p m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 240 750 0 0 {name=l87 lab=bf1p}
C {devices/lab_pin.sym} 240 810 0 0 {name=l88 lab=VSS}
C {devices/capa.sym} 340 780 0 0 {name=cw_bf2p m=1 value=5f footprint=1206 device="wire estimate"}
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
T {phase 1: bottom plates to u, x1, x2 (tg_min 36 kOhm for 50 and 200 fF, tg_small 17 kOhm for 400 fF, at ss_cold)} 0 1220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 1300 0 0 {name=MNU1N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 1270 0 0 {name=l117 lab=bun}
C {devices/lab_pin.sym} 60 1330 0 0 {name=l118 lab=UN}
C {devices/lab_pin.sym} 20 1300 0 0 {name=l119 lab=PH1}
C {devices/lab_pin.sym} 60 1300 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1300 0 0 {name=MPU1N L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 1270 0 0 {name=l121 lab=UN}
C {devices/lab_pin.sym} 180 1330 0 0 {name=l122 lab=bun}
C {devices/lab_pin.sym} 140 1300 0 0 {name=l123 lab=PH1B}
C {devices/lab_pin.sym} 180 1300 0 0 {name=l124 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1300 0 0 {name=MNF11N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1270 0 0 {name=l125 lab=bf1n}
C {devices/lab_pin.sym} 340 1330 0 0 {name=l126 lab=X1N}
C {devices/lab_pin.sym} 300 1300 0 0 {name=l127 lab=PH1}
C {devices/lab_pin.sym} 340 1300 0 0 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1300 0 0 {name=MPF11N L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 1270 0 0 {name=l129 lab=X1N}
C {devices/lab_pin.sym} 460 1330 0 0 {name=l130 lab=bf1n}
C {devices/lab_pin.sym} 420 1300 0 0 {name=l131 lab=PH1B}
C {devices/lab_pin.sym} 460 1300 0 0 {name=l132 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1300 0 0 {name=MNF21N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1270 0 0 {name=l133 lab=bf2n}
C {devices/lab_pin.sym} 620 1330 0 0 {name=l134 lab=X2N}
C {devices/lab_pin.sym} 580 1300 0 0 {name=l135 lab=PH1}
C {devices/lab_pin.sym} 620 1300 0 0 {name=l136 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1300 0 0 {name=MPF21N L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1270 0 0 {name=l137 lab=X2N}
C {devices/lab_pin.sym} 740 1330 0 0 {name=l138 lab=bf2n}
C {devices/lab_pin.sym} 700 1300 0 0 {name=l139 lab=PH1B}
C {devices/lab_pin.sym} 740 1300 0 0 {name=l140 lab=VDD}
T {phase 2: every plate to VCM, top plates through tg_small for 0.65 pF} 0 1480 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 40 1560 0 0 {name=MNU2N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 1530 0 0 {name=l141 lab=bun}
C {devices/lab_pin.sym} 60 1590 0 0 {name=l142 lab=VCM}
C {devices/lab_pin.sym} 20 1560 0 0 {name=l143 lab=PH2}
C {devices/lab_pin.sym} 60 1560 0 0 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 160 1560 0 0 {name=MPU2N L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 180 1530 0 0 {name=l145 lab=VCM}
C {devices/lab_pin.sym} 180 1590 0 0 {name=l146 lab=bun}
C {devices/lab_pin.sym} 140 1560 0 0 {name=l147 lab=PH2B}
C {devices/lab_pin.sym} 180 1560 0 0 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 320 1560 0 0 {name=MNF12N L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 340 1530 0 0 {name=l149 lab=bf1n}
C {devices/lab_pin.sym} 340 1590 0 0 {name=l150 lab=VCM}
C {devices/lab_pin.sym} 300 1560 0 0 {name=l151 lab=PH2}
C {devices/lab_pin.sym} 340 1560 0 0 {name=l152 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 440 1560 0 0 {name=MPF12N L=0.35 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 460 1530 0 0 {name=l153 lab=VCM}
C {devices/lab_pin.sym} 460 1590 0 0 {name=l154 lab=bf1n}
C {devices/lab_pin.sym} 420 1560 0 0 {name=l155 lab=PH2B}
C {devices/lab_pin.sym} 460 1560 0 0 {name=l156 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 1560 0 0 {name=MNF22N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 620 1530 0 0 {name=l157 lab=bf2n}
C {devices/lab_pin.sym} 620 1590 0 0 {name=l158 lab=VCM}
C {devices/lab_pin.sym} 580 1560 0 0 {name=l159 lab=PH2}
C {devices/lab_pin.sym} 620 1560 0 0 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 720 1560 0 0 {name=MPF22N L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 740 1530 0 0 {name=l161 lab=VCM}
C {devices/lab_pin.sym} 740 1590 0 0 {name=l162 lab=bf2n}
C {devices/lab_pin.sym} 700 1560 0 0 {name=l163 lab=PH2B}
C {devices/lab_pin.sym} 740 1560 0 0 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 880 1560 0 0 {name=MNT2N L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 900 1530 0 0 {name=l165 lab=OUTN}
C {devices/lab_pin.sym} 900 1590 0 0 {name=l166 lab=VCM}
C {devices/lab_pin.sym} 860 1560 0 0 {name=l167 lab=PH2}
C {devices/lab_pin.sym} 900 1560 0 0 {name=l168 lab=VSS}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 1000 1560 0 0 {name=MPT2N L=0.35 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 1020 1530 0 0 {name=l169 lab=VCM}
C {devices/lab_pin.sym} 1020 1590 0 0 {name=l170 lab=OUTN}
C {devices/lab_pin.sym} 980 1560 0 0 {name=l171 lab=PH2B}
C {devices/lab_pin.sym} 1020 1560 0 0 {name=l172 lab=VDD}
T {wiring estimate} 0 1740 0 0 0.2 0.2 {}
C {devices/capa.sym} 40 1820 0 0 {name=cw_outn m=1 value=10f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 40 1790 0 0 {name=l173 lab=OUTN}
C {devices/lab_pin.sym} 40 1850 0 0 {name=l174 lab=VSS}
C {devices/capa.sym} 140 1820 0 0 {name=cw_bun m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 140 1790 0 0 {name=l175 lab=bun}
C {devices/lab_pin.sym} 140 1850 0 0 {name=l176 lab=VSS}
C {devices/capa.sym} 240 1820 0 0 {name=cw_bf1n m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 240 1790 0 0 {name=l177 lab=bf1n}
C {devices/lab_pin.sym} 240 1850 0 0 {name=l178 lab=VSS}
C {devices/capa.sym} 340 1820 0 0 {name=cw_bf2n m=1 value=5f footprint=1206 device="wire estimate"}
C {devices/lab_pin.sym} 340 1790 0 0 {name=l179 lab=bf2n}
C {devices/lab_pin.sym} 340 1850 0 0 {name=l180 lab=VSS}
