v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {W/L 4/0.2: latch pair, its offset divided by the preamplifier gain} 0 -80 0 0 0.2 0.2 {}
T {matches M1} 320 -80 0 0 0.2 0.2 {}
T {W/L 2/0.15: tail switch on the late clock} 520 -80 0 0 0.2 0.2 {}
T {W/L 2/0.3: NMOS half of the latch, 6 mV sigma} 0 180 0 0 0.2 0.2 {}
T {matches M3} 210 180 0 0 0.2 0.2 {}
T {W/L 1/0.25: PMOS half of the latch} 410 180 0 0 0.2 0.2 {}
T {matches M5} 620 180 0 0 0.2 0.2 {}
T {W/L 0.5/0.25: reset, settles in well under half a clock} 820 180 0 0 0.2 0.2 {}
T {matches M7} 1135 180 0 0 0.2 0.2 {}
T {W/L 0.5/0.25: resets the pair drains, no memory of the last decision} 1335 180 0 0 0.2 0.2 {}
T {matches M9} 1715 180 0 0 0.2 0.2 {}
T {W/L 0.42/0.25 against 1/0.15: low threshold, the common dip of xp and xn passes unseen} 0 440 0 0 0.2 0.2 {}
T {small first stage, light load on the latch} 470 440 0 0 0.2 0.2 {}
T {matches M19} 720 440 0 0 0.2 0.2 {}
T {matches M20} 920 440 0 0 0.2 0.2 {}
T {W/L 1/0.25: second stage drives the NAND latch} 1120 440 0 0 0.2 0.2 {}
T {matches M23 in strength} 1390 440 0 0 0.2 0.2 {}
T {matches M23} 1590 440 0 0 0.2 0.2 {}
T {matches M24} 1790 440 0 0 0.2 0.2 {}
T {W/L 1/0.25: NAND pull-up} 0 700 0 0 0.2 0.2 {}
T {matches M11} 200 700 0 0 0.2 0.2 {}
T {W/L 1/0.15: NAND stack} 400 700 0 0 0.2 0.2 {}
T {matches M13} 600 700 0 0 0.2 0.2 {}
T {mirror of M11} 800 700 0 0 0.2 0.2 {}
T {mirror of M12} 1000 700 0 0 0.2 0.2 {}
T {mirror of M13} 1200 700 0 0 0.2 0.2 {}
T {mirror of M14} 1400 700 0 0 0.2 0.2 {}
T {W/L 10/0.5: preamplifier pair, 2.4 mV sigma, near weak inversion so little gate charge moves} 0 -480 0 0 0.2 0.2 {}
T {matches MP1} 400 -480 0 0 0.2 0.2 {}
T {W/L 0.42/1.4: triode load, gain about 5} 600 -480 0 0 0.2 0.2 {}
T {matches ML1} 800 -480 0 0 0.2 0.2 {}
T {preamplifier on only while CLK is high} 1000 -480 0 0 0.2 0.2 {}
T {W/L 0.42/2.5: tail resistor sets the preamplifier current} 1200 -480 0 0 0.2 0.2 {}
T {late clock, first inverter} 0 -780 0 0 0.2 0.2 {}
T {matches MDP1} 200 -780 0 0 0.2 0.2 {}
T {W/L 0.42/4: slow fall of clk_inv, the latch waits about 1 ns for the preamplifier} 400 -780 0 0 0.2 0.2 {}
T {W/L 2/1: gate capacitor on clk_inv} 600 -780 0 0 0.2 0.2 {}
T {W/L 1/0.25: drives the latch tail and resets} 800 -780 0 0 0.2 0.2 {}
T {fast fall, the latch resets with CLK} 1000 -780 0 0 0.2 0.2 {}
T {W/L 1/0.5: dummy, its channel charge released on clk_late cancels the kick left on INP} 1200 -780 0 0 0.2 0.2 {}
T {matches MD1} 1700 -780 0 0 0.2 0.2 {}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VDD}
C {devices/iopin.sym} -300 20 0 0 {name=p2 lab=VSS}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=INP}
C {devices/ipin.sym} -300 60 0 0 {name=p4 lab=INN}
C {devices/ipin.sym} -300 80 0 0 {name=p5 lab=CLK}
C {devices/opin.sym} -300 100 0 0 {name=p6 lab=Q}
C {devices/opin.sym} -300 120 0 0 {name=p7 lab=QB}
C {sky130_fd_pr/nfet_01v8.sym} 40 0 0 0 {name=M1 L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 -30 0 1 {name=l1 lab=dp}
C {devices/lab_pin.sym} 20 0 0 0 {name=l2 lab=pre_p}
C {devices/lab_pin.sym} 60 30 0 1 {name=l3 lab=tail}
C {devices/lab_pin.sym} 60 0 0 1 {name=l4 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 360 0 0 0 {name=M2 L=0.2 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 380 -30 0 1 {name=l5 lab=dn}
C {devices/lab_pin.sym} 340 0 0 0 {name=l6 lab=pre_n}
C {devices/lab_pin.sym} 380 30 0 1 {name=l7 lab=tail}
C {devices/lab_pin.sym} 380 0 0 1 {name=l8 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 560 0 0 0 {name=M0 L=0.15 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 580 -30 0 1 {name=l9 lab=tail}
C {devices/lab_pin.sym} 540 0 0 0 {name=l10 lab=clk_late}
C {devices/lab_pin.sym} 580 30 0 1 {name=l11 lab=VSS}
C {devices/lab_pin.sym} 580 0 0 1 {name=l12 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 40 260 0 0 {name=M3 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 230 0 1 {name=l13 lab=xn}
C {devices/lab_pin.sym} 20 260 0 0 {name=l14 lab=xp}
C {devices/lab_pin.sym} 60 290 0 1 {name=l15 lab=dp}
C {devices/lab_pin.sym} 60 260 0 1 {name=l16 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 250 260 0 0 {name=M4 L=0.3 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 270 230 0 1 {name=l17 lab=xp}
C {devices/lab_pin.sym} 230 260 0 0 {name=l18 lab=xn}
C {devices/lab_pin.sym} 270 290 0 1 {name=l19 lab=dn}
C {devices/lab_pin.sym} 270 260 0 1 {name=l20 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 450 260 0 0 {name=M5 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 470 290 0 1 {name=l21 lab=xn}
C {devices/lab_pin.sym} 430 260 0 0 {name=l22 lab=xp}
C {devices/lab_pin.sym} 470 230 0 1 {name=l23 lab=VDD}
C {devices/lab_pin.sym} 470 260 0 1 {name=l24 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 660 260 0 0 {name=M6 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 680 290 0 1 {name=l25 lab=xp}
C {devices/lab_pin.sym} 640 260 0 0 {name=l26 lab=xn}
C {devices/lab_pin.sym} 680 230 0 1 {name=l27 lab=VDD}
C {devices/lab_pin.sym} 680 260 0 1 {name=l28 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 860 260 0 0 {name=M7 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 880 290 0 1 {name=l29 lab=xn}
C {devices/lab_pin.sym} 840 260 0 0 {name=l30 lab=clk_late}
C {devices/lab_pin.sym} 880 230 0 1 {name=l31 lab=VDD}
C {devices/lab_pin.sym} 880 260 0 1 {name=l32 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1175 260 0 0 {name=M8 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1195 290 0 1 {name=l33 lab=xp}
C {devices/lab_pin.sym} 1155 260 0 0 {name=l34 lab=clk_late}
C {devices/lab_pin.sym} 1195 230 0 1 {name=l35 lab=VDD}
C {devices/lab_pin.sym} 1195 260 0 1 {name=l36 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1375 260 0 0 {name=M9 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1395 290 0 1 {name=l37 lab=dp}
C {devices/lab_pin.sym} 1355 260 0 0 {name=l38 lab=clk_late}
C {devices/lab_pin.sym} 1395 230 0 1 {name=l39 lab=VDD}
C {devices/lab_pin.sym} 1395 260 0 1 {name=l40 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1755 260 0 0 {name=M10 L=0.25 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1775 290 0 1 {name=l41 lab=dn}
C {devices/lab_pin.sym} 1735 260 0 0 {name=l42 lab=clk_late}
C {devices/lab_pin.sym} 1775 230 0 1 {name=l43 lab=VDD}
C {devices/lab_pin.sym} 1775 260 0 1 {name=l44 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 40 520 0 0 {name=M19 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 550 0 1 {name=l45 lab=xpi}
C {devices/lab_pin.sym} 20 520 0 0 {name=l46 lab=xp}
C {devices/lab_pin.sym} 60 490 0 1 {name=l47 lab=VDD}
C {devices/lab_pin.sym} 60 520 0 1 {name=l48 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 510 520 0 0 {name=M20 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 530 490 0 1 {name=l49 lab=xpi}
C {devices/lab_pin.sym} 490 520 0 0 {name=l50 lab=xp}
C {devices/lab_pin.sym} 530 550 0 1 {name=l51 lab=VSS}
C {devices/lab_pin.sym} 530 520 0 1 {name=l52 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 760 520 0 0 {name=M21 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 780 550 0 1 {name=l53 lab=xni}
C {devices/lab_pin.sym} 740 520 0 0 {name=l54 lab=xn}
C {devices/lab_pin.sym} 780 490 0 1 {name=l55 lab=VDD}
C {devices/lab_pin.sym} 780 520 0 1 {name=l56 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 960 520 0 0 {name=M22 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 980 490 0 1 {name=l57 lab=xni}
C {devices/lab_pin.sym} 940 520 0 0 {name=l58 lab=xn}
C {devices/lab_pin.sym} 980 550 0 1 {name=l59 lab=VSS}
C {devices/lab_pin.sym} 980 520 0 1 {name=l60 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1160 520 0 0 {name=M23 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1180 550 0 1 {name=l61 lab=sb}
C {devices/lab_pin.sym} 1140 520 0 0 {name=l62 lab=xpi}
C {devices/lab_pin.sym} 1180 490 0 1 {name=l63 lab=VDD}
C {devices/lab_pin.sym} 1180 520 0 1 {name=l64 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1430 520 0 0 {name=M24 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1450 490 0 1 {name=l65 lab=sb}
C {devices/lab_pin.sym} 1410 520 0 0 {name=l66 lab=xpi}
C {devices/lab_pin.sym} 1450 550 0 1 {name=l67 lab=VSS}
C {devices/lab_pin.sym} 1450 520 0 1 {name=l68 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1630 520 0 0 {name=M25 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1650 550 0 1 {name=l69 lab=rb}
C {devices/lab_pin.sym} 1610 520 0 0 {name=l70 lab=xni}
C {devices/lab_pin.sym} 1650 490 0 1 {name=l71 lab=VDD}
C {devices/lab_pin.sym} 1650 520 0 1 {name=l72 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1830 520 0 0 {name=M26 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1850 490 0 1 {name=l73 lab=rb}
C {devices/lab_pin.sym} 1810 520 0 0 {name=l74 lab=xni}
C {devices/lab_pin.sym} 1850 550 0 1 {name=l75 lab=VSS}
C {devices/lab_pin.sym} 1850 520 0 1 {name=l76 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 40 780 0 0 {name=M11 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 60 810 0 1 {name=l77 lab=Q}
C {devices/lab_pin.sym} 20 780 0 0 {name=l78 lab=rb}
C {devices/lab_pin.sym} 60 750 0 1 {name=l79 lab=VDD}
C {devices/lab_pin.sym} 60 780 0 1 {name=l80 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 240 780 0 0 {name=M12 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 260 810 0 1 {name=l81 lab=Q}
C {devices/lab_pin.sym} 220 780 0 0 {name=l82 lab=QB}
C {devices/lab_pin.sym} 260 750 0 1 {name=l83 lab=VDD}
C {devices/lab_pin.sym} 260 780 0 1 {name=l84 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 440 780 0 0 {name=M13 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 460 750 0 1 {name=l85 lab=Q}
C {devices/lab_pin.sym} 420 780 0 0 {name=l86 lab=rb}
C {devices/lab_pin.sym} 460 810 0 1 {name=l87 lab=q_stack}
C {devices/lab_pin.sym} 460 780 0 1 {name=l88 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 640 780 0 0 {name=M14 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 660 750 0 1 {name=l89 lab=q_stack}
C {devices/lab_pin.sym} 620 780 0 0 {name=l90 lab=QB}
C {devices/lab_pin.sym} 660 810 0 1 {name=l91 lab=VSS}
C {devices/lab_pin.sym} 660 780 0 1 {name=l92 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 840 780 0 0 {name=M15 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 860 810 0 1 {name=l93 lab=QB}
C {devices/lab_pin.sym} 820 780 0 0 {name=l94 lab=sb}
C {devices/lab_pin.sym} 860 750 0 1 {name=l95 lab=VDD}
C {devices/lab_pin.sym} 860 780 0 1 {name=l96 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1040 780 0 0 {name=M16 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1060 810 0 1 {name=l97 lab=QB}
C {devices/lab_pin.sym} 1020 780 0 0 {name=l98 lab=Q}
C {devices/lab_pin.sym} 1060 750 0 1 {name=l99 lab=VDD}
C {devices/lab_pin.sym} 1060 780 0 1 {name=l100 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1240 780 0 0 {name=M17 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1260 750 0 1 {name=l101 lab=QB}
C {devices/lab_pin.sym} 1220 780 0 0 {name=l102 lab=sb}
C {devices/lab_pin.sym} 1260 810 0 1 {name=l103 lab=qb_stack}
C {devices/lab_pin.sym} 1260 780 0 1 {name=l104 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1440 780 0 0 {name=M18 L=0.15 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 1460 750 0 1 {name=l105 lab=qb_stack}
C {devices/lab_pin.sym} 1420 780 0 0 {name=l106 lab=Q}
C {devices/lab_pin.sym} 1460 810 0 1 {name=l107 lab=VSS}
C {devices/lab_pin.sym} 1460 780 0 1 {name=l108 lab=VSS}
C {devices/capa.sym} 40 1040 0 0 {name=cw_xp m=1 value=2f}
C {devices/lab_pin.sym} 40 1010 0 0 {name=l109 lab=xp}
C {devices/lab_pin.sym} 40 1070 0 0 {name=l110 lab=VSS}
C {devices/capa.sym} 140 1040 0 0 {name=cw_xn m=1 value=2f}
C {devices/lab_pin.sym} 140 1010 0 0 {name=l111 lab=xn}
C {devices/lab_pin.sym} 140 1070 0 0 {name=l112 lab=VSS}
C {devices/capa.sym} 240 1040 0 0 {name=cw_dp m=1 value=1f}
C {devices/lab_pin.sym} 240 1010 0 0 {name=l113 lab=dp}
C {devices/lab_pin.sym} 240 1070 0 0 {name=l114 lab=VSS}
C {devices/capa.sym} 340 1040 0 0 {name=cw_dn m=1 value=1f}
C {devices/lab_pin.sym} 340 1010 0 0 {name=l115 lab=dn}
C {devices/lab_pin.sym} 340 1070 0 0 {name=l116 lab=VSS}
C {devices/capa.sym} 440 1040 0 0 {name=cw_q m=1 value=2f}
C {devices/lab_pin.sym} 440 1010 0 0 {name=l117 lab=Q}
C {devices/lab_pin.sym} 440 1070 0 0 {name=l118 lab=VSS}
C {devices/capa.sym} 540 1040 0 0 {name=cw_qb m=1 value=2f}
C {devices/lab_pin.sym} 540 1010 0 0 {name=l119 lab=QB}
C {devices/lab_pin.sym} 540 1070 0 0 {name=l120 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 0 -400 0 0 {name=MP1 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -430 0 1 {name=l121 lab=pre_n}
C {lab_pin.sym} 20 -370 0 1 {name=l122 lab=pre_tail}
C {lab_pin.sym} -20 -400 0 0 {name=l123 lab=INP}
C {lab_pin.sym} 20 -400 0 1 {name=l124 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -400 0 0 {name=MP2 L=0.5 W=10 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -430 0 1 {name=l125 lab=pre_p}
C {lab_pin.sym} 420 -370 0 1 {name=l126 lab=pre_tail}
C {lab_pin.sym} 380 -400 0 0 {name=l127 lab=INN}
C {lab_pin.sym} 420 -400 0 1 {name=l128 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 -400 0 0 {name=ML1 L=1.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -370 0 1 {name=l129 lab=pre_n}
C {lab_pin.sym} 620 -430 0 1 {name=l130 lab=VDD}
C {lab_pin.sym} 580 -400 0 0 {name=l131 lab=VSS}
C {lab_pin.sym} 620 -400 0 1 {name=l132 lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 800 -400 0 0 {name=ML2 L=1.4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -370 0 1 {name=l133 lab=pre_p}
C {lab_pin.sym} 820 -430 0 1 {name=l134 lab=VDD}
C {lab_pin.sym} 780 -400 0 0 {name=l135 lab=VSS}
C {lab_pin.sym} 820 -400 0 1 {name=l136 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=MS L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -430 0 1 {name=l137 lab=pre_tail}
C {lab_pin.sym} 1020 -370 0 1 {name=l138 lab=pre_foot}
C {lab_pin.sym} 980 -400 0 0 {name=l139 lab=CLK}
C {lab_pin.sym} 1020 -400 0 1 {name=l140 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -400 0 0 {name=MR L=2.5 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -430 0 1 {name=l141 lab=pre_foot}
C {lab_pin.sym} 1220 -370 0 1 {name=l142 lab=VSS}
C {lab_pin.sym} 1180 -400 0 0 {name=l143 lab=VDD}
C {lab_pin.sym} 1220 -400 0 1 {name=l144 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 0 -700 0 0 {name=MDP1 L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 20 -670 0 1 {name=l145 lab=clk_inv}
C {lab_pin.sym} 20 -730 0 1 {name=l146 lab=VDD}
C {lab_pin.sym} -20 -700 0 0 {name=l147 lab=CLK}
C {lab_pin.sym} 20 -700 0 1 {name=l148 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 200 -700 0 0 {name=MDN1 L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 220 -730 0 1 {name=l149 lab=clk_inv}
C {lab_pin.sym} 220 -670 0 1 {name=l150 lab=delay_foot}
C {lab_pin.sym} 180 -700 0 0 {name=l151 lab=CLK}
C {lab_pin.sym} 220 -700 0 1 {name=l152 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 400 -700 0 0 {name=MDS L=4 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 420 -730 0 1 {name=l153 lab=delay_foot}
C {lab_pin.sym} 420 -670 0 1 {name=l154 lab=VSS}
C {lab_pin.sym} 380 -700 0 0 {name=l155 lab=VDD}
C {lab_pin.sym} 420 -700 0 1 {name=l156 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 600 -700 0 0 {name=MDC L=1 W=2 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 620 -730 0 1 {name=l157 lab=VSS}
C {lab_pin.sym} 620 -670 0 1 {name=l158 lab=VSS}
C {lab_pin.sym} 580 -700 0 0 {name=l159 lab=clk_inv}
C {lab_pin.sym} 620 -700 0 1 {name=l160 lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 800 -700 0 0 {name=MDP2 L=0.25 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} 820 -670 0 1 {name=l161 lab=clk_late}
C {lab_pin.sym} 820 -730 0 1 {name=l162 lab=VDD}
C {lab_pin.sym} 780 -700 0 0 {name=l163 lab=clk_inv}
C {lab_pin.sym} 820 -700 0 1 {name=l164 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -700 0 0 {name=MDN2 L=0.15 W=0.5 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1020 -730 0 1 {name=l165 lab=clk_late}
C {lab_pin.sym} 1020 -670 0 1 {name=l166 lab=VSS}
C {lab_pin.sym} 980 -700 0 0 {name=l167 lab=clk_inv}
C {lab_pin.sym} 1020 -700 0 1 {name=l168 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1200 -700 0 0 {name=MD1 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1220 -730 0 1 {name=l169 lab=clk_late}
C {lab_pin.sym} 1220 -670 0 1 {name=l170 lab=clk_late}
C {lab_pin.sym} 1180 -700 0 0 {name=l171 lab=INP}
C {lab_pin.sym} 1220 -700 0 1 {name=l172 lab=VSS}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -700 0 0 {name=MD2 L=0.5 W=1 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} 1720 -730 0 1 {name=l173 lab=clk_late}
C {lab_pin.sym} 1720 -670 0 1 {name=l174 lab=clk_late}
C {lab_pin.sym} 1680 -700 0 0 {name=l175 lab=INN}
C {lab_pin.sym} 1720 -700 0 1 {name=l176 lab=VSS}
C {capa.sym} 640 1040 0 0 {name=cw_pre_p m=1 value=2f}
C {lab_pin.sym} 640 1010 0 0 {name=l177 lab=pre_p}
C {lab_pin.sym} 640 1070 0 0 {name=l178 lab=VSS}
C {capa.sym} 740 1040 0 0 {name=cw_pre_n m=1 value=2f}
C {lab_pin.sym} 740 1010 0 0 {name=l179 lab=pre_n}
C {lab_pin.sym} 740 1070 0 0 {name=l180 lab=VSS}
