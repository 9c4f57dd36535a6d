v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {sky130_fd_pr/nfet_01v8.sym} 0 300 0 0 {name=M1 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 270 0 0 {name=l1 lab=dp}
C {devices/lab_pin.sym} -20 300 0 0 {name=l2 lab=INP}
C {devices/lab_pin.sym} 20 330 0 0 {name=l3 lab=tail}
C {devices/lab_pin.sym} 20 300 0 0 {name=l4 lab=VSS}
T {W/L 2/0.15: input pair, 2.5 fF gate keeps kickback small} 40 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 300 0 0 {name=M2 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 270 0 0 {name=l5 lab=dn}
C {devices/lab_pin.sym} 380 300 0 0 {name=l6 lab=INN}
C {devices/lab_pin.sym} 420 330 0 0 {name=l7 lab=tail}
C {devices/lab_pin.sym} 420 300 0 0 {name=l8 lab=VSS}
T {matches M1} 440 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 200 440 0 0 {name=M0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 220 410 0 0 {name=l9 lab=tail}
C {devices/lab_pin.sym} 180 440 0 0 {name=l10 lab=CLK}
C {devices/lab_pin.sym} 220 470 0 0 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 220 440 0 0 {name=l12 lab=VSS}
T {W/L 2/0.15: tail switch, evaluation current sets the decision time} 240 390 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 0 160 0 0 {name=M3 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 130 0 0 {name=l13 lab=xn}
C {devices/lab_pin.sym} -20 160 0 0 {name=l14 lab=xp}
C {devices/lab_pin.sym} 20 190 0 0 {name=l15 lab=dp}
C {devices/lab_pin.sym} 20 160 0 0 {name=l16 lab=VSS}
T {W/L 1/0.15: NMOS half of the latch} 40 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 400 160 0 0 {name=M4 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 130 0 0 {name=l17 lab=xp}
C {devices/lab_pin.sym} 380 160 0 0 {name=l18 lab=xn}
C {devices/lab_pin.sym} 420 190 0 0 {name=l19 lab=dn}
C {devices/lab_pin.sym} 420 160 0 0 {name=l20 lab=VSS}
T {matches M3} 440 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 20 0 0 {name=M5 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 20 50 0 0 {name=l21 lab=xn}
C {devices/lab_pin.sym} -20 20 0 0 {name=l22 lab=xp}
C {devices/lab_pin.sym} 20 -10 0 0 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 20 20 0 0 {name=l24 lab=VDD}
T {W/L 1/0.15: PMOS half of the latch} 40 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 400 20 0 0 {name=M6 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 420 50 0 0 {name=l25 lab=xp}
C {devices/lab_pin.sym} 380 20 0 0 {name=l26 lab=xn}
C {devices/lab_pin.sym} 420 -10 0 0 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 420 20 0 0 {name=l28 lab=VDD}
T {matches M5} 440 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -240 20 0 0 {name=M7 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 50 0 0 {name=l29 lab=xn}
C {devices/lab_pin.sym} -260 20 0 0 {name=l30 lab=CLK}
C {devices/lab_pin.sym} -220 -10 0 0 {name=l31 lab=VDD}
C {devices/lab_pin.sym} -220 20 0 0 {name=l32 lab=VDD}
T {W/L 0.5/0.15: reset, settles in well under half a clock} -200 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 20 0 0 {name=M8 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 50 0 0 {name=l33 lab=xp}
C {devices/lab_pin.sym} 620 20 0 0 {name=l34 lab=CLK}
C {devices/lab_pin.sym} 660 -10 0 0 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 660 20 0 0 {name=l36 lab=VDD}
T {matches M7} 680 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} -240 160 0 0 {name=M9 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} -220 190 0 0 {name=l37 lab=dp}
C {devices/lab_pin.sym} -260 160 0 0 {name=l38 lab=CLK}
C {devices/lab_pin.sym} -220 130 0 0 {name=l39 lab=VDD}
C {devices/lab_pin.sym} -220 160 0 0 {name=l40 lab=VDD}
T {W/L 0.5/0.15: resets the pair drains, no memory of the last decision} -200 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 640 160 0 0 {name=M10 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 190 0 0 {name=l41 lab=dn}
C {devices/lab_pin.sym} 620 160 0 0 {name=l42 lab=CLK}
C {devices/lab_pin.sym} 660 130 0 0 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 660 160 0 0 {name=l44 lab=VDD}
T {matches M9} 680 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1000 20 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 50 0 0 {name=l45 lab=xpi}
C {devices/lab_pin.sym} 980 20 0 0 {name=l46 lab=xp}
C {devices/lab_pin.sym} 1020 -10 0 0 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 1020 20 0 0 {name=l48 lab=VDD}
T {W/L 0.42/0.15 against 1/0.15: low threshold, the common dip of xp and xn passes unseen} 1040 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 160 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1020 130 0 0 {name=l49 lab=xpi}
C {devices/lab_pin.sym} 980 160 0 0 {name=l50 lab=xp}
C {devices/lab_pin.sym} 1020 190 0 0 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 1020 160 0 0 {name=l52 lab=VSS}
T {small first stage, light load on the latch} 1040 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1200 20 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 50 0 0 {name=l53 lab=xni}
C {devices/lab_pin.sym} 1180 20 0 0 {name=l54 lab=xn}
C {devices/lab_pin.sym} 1220 -10 0 0 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 1220 20 0 0 {name=l56 lab=VDD}
T {matches M19} 1240 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1200 160 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1220 130 0 0 {name=l57 lab=xni}
C {devices/lab_pin.sym} 1180 160 0 0 {name=l58 lab=xn}
C {devices/lab_pin.sym} 1220 190 0 0 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 1220 160 0 0 {name=l60 lab=VSS}
T {matches M20} 1240 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1400 20 0 0 {name=M23 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 50 0 0 {name=l61 lab=sb}
C {devices/lab_pin.sym} 1380 20 0 0 {name=l62 lab=xpi}
C {devices/lab_pin.sym} 1420 -10 0 0 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1420 20 0 0 {name=l64 lab=VDD}
T {W/L 1/0.15: second stage drives the NAND latch} 1440 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1400 160 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1420 130 0 0 {name=l65 lab=sb}
C {devices/lab_pin.sym} 1380 160 0 0 {name=l66 lab=xpi}
C {devices/lab_pin.sym} 1420 190 0 0 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1420 160 0 0 {name=l68 lab=VSS}
T {matches M23 in strength} 1440 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1600 20 0 0 {name=M25 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 50 0 0 {name=l69 lab=rb}
C {devices/lab_pin.sym} 1580 20 0 0 {name=l70 lab=xni}
C {devices/lab_pin.sym} 1620 -10 0 0 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1620 20 0 0 {name=l72 lab=VDD}
T {matches M23} 1640 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1600 160 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1620 130 0 0 {name=l73 lab=rb}
C {devices/lab_pin.sym} 1580 160 0 0 {name=l74 lab=xni}
C {devices/lab_pin.sym} 1620 190 0 0 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1620 160 0 0 {name=l76 lab=VSS}
T {matches M24} 1640 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 1900 20 0 0 {name=M11 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 50 0 0 {name=l77 lab=Q}
C {devices/lab_pin.sym} 1880 20 0 0 {name=l78 lab=rb}
C {devices/lab_pin.sym} 1920 -10 0 0 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 1920 20 0 0 {name=l80 lab=VDD}
T {W/L 1/0.15: NAND pull-up} 1940 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2100 20 0 0 {name=M12 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2120 50 0 0 {name=l81 lab=Q}
C {devices/lab_pin.sym} 2080 20 0 0 {name=l82 lab=QB}
C {devices/lab_pin.sym} 2120 -10 0 0 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 2120 20 0 0 {name=l84 lab=VDD}
T {matches M11} 2140 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 160 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 130 0 0 {name=l85 lab=Q}
C {devices/lab_pin.sym} 1880 160 0 0 {name=l86 lab=rb}
C {devices/lab_pin.sym} 1920 190 0 0 {name=l87 lab=sq}
C {devices/lab_pin.sym} 1920 160 0 0 {name=l88 lab=VSS}
T {W/L 1/0.15: NAND stack} 1940 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 1900 300 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1920 270 0 0 {name=l89 lab=sq}
C {devices/lab_pin.sym} 1880 300 0 0 {name=l90 lab=QB}
C {devices/lab_pin.sym} 1920 330 0 0 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 1920 300 0 0 {name=l92 lab=VSS}
T {matches M13} 1940 250 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2400 20 0 0 {name=M15 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 50 0 0 {name=l93 lab=QB}
C {devices/lab_pin.sym} 2380 20 0 0 {name=l94 lab=sb}
C {devices/lab_pin.sym} 2420 -10 0 0 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 2420 20 0 0 {name=l96 lab=VDD}
T {mirror of M11} 2440 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/pfet_01v8.sym} 2600 20 0 0 {name=M16 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2620 50 0 0 {name=l97 lab=QB}
C {devices/lab_pin.sym} 2580 20 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 2620 -10 0 0 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 2620 20 0 0 {name=l100 lab=VDD}
T {mirror of M12} 2640 -30 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 160 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 130 0 0 {name=l101 lab=QB}
C {devices/lab_pin.sym} 2380 160 0 0 {name=l102 lab=sb}
C {devices/lab_pin.sym} 2420 190 0 0 {name=l103 lab=sqb}
C {devices/lab_pin.sym} 2420 160 0 0 {name=l104 lab=VSS}
T {mirror of M13} 2440 110 0 0 0.15 0.15 {}
C {sky130_fd_pr/nfet_01v8.sym} 2400 300 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 2420 270 0 0 {name=l105 lab=sqb}
C {devices/lab_pin.sym} 2380 300 0 0 {name=l106 lab=Q}
C {devices/lab_pin.sym} 2420 330 0 0 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 2420 300 0 0 {name=l108 lab=VSS}
T {mirror of M14} 2440 250 0 0 0.15 0.15 {}
C {devices/capa.sym} 2800 300 0 0 {name=cw_xp m=1 value=2f}
C {devices/lab_pin.sym} 2800 270 0 0 {name=l100 lab=xp}
C {devices/lab_pin.sym} 2800 330 0 0 {name=l101 lab=VSS}
C {devices/capa.sym} 2900 300 0 0 {name=cw_xn m=1 value=2f}
C {devices/lab_pin.sym} 2900 270 0 0 {name=l102 lab=xn}
C {devices/lab_pin.sym} 2900 330 0 0 {name=l103 lab=VSS}
C {devices/capa.sym} 3000 300 0 0 {name=cw_dp m=1 value=1f}
C {devices/lab_pin.sym} 3000 270 0 0 {name=l104 lab=dp}
C {devices/lab_pin.sym} 3000 330 0 0 {name=l105 lab=VSS}
C {devices/capa.sym} 3100 300 0 0 {name=cw_dn m=1 value=1f}
C {devices/lab_pin.sym} 3100 270 0 0 {name=l106 lab=dn}
C {devices/lab_pin.sym} 3100 330 0 0 {name=l107 lab=VSS}
C {devices/capa.sym} 3200 300 0 0 {name=cw_q m=1 value=2f}
C {devices/lab_pin.sym} 3200 270 0 0 {name=l108 lab=Q}
C {devices/lab_pin.sym} 3200 330 0 0 {name=l109 lab=VSS}
C {devices/capa.sym} 3300 300 0 0 {name=cw_qb m=1 value=2f}
C {devices/lab_pin.sym} 3300 270 0 0 {name=l110 lab=QB}
C {devices/lab_pin.sym} 3300 330 0 0 {name=l111 lab=VSS}
C {devices/iopin.sym} -400 -200 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -400 -180 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -400 -160 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -400 -140 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -400 -120 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -400 -100 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -400 -80 0 0 {name=p7 lab=QB}
