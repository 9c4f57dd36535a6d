v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/iopin.sym} -300 -20 0 0 {name=p5 lab=VDD}
C {devices/iopin.sym} -300 0 0 0 {name=p1 lab=VSS}
C {devices/ipin.sym} -300 80 0 0 {name=p6 lab=PD}
C {devices/ipin.sym} -300 20 0 0 {name=p2 lab=VREFP}
C {devices/ipin.sym} -300 40 0 0 {name=p3 lab=VREFN}
C {devices/opin.sym} -300 60 0 0 {name=p4 lab=VCM}
T {string of 8 equal units, 1/38 um res_high_po (about 12.5 kOhm each): 5 uA from the reference} 0 -80 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} 40 0 0 0 {name=R1 W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 40 -30 0 0 {name=l1 lab=string_top}
C {devices/lab_pin.sym} 40 30 0 0 {name=l2 lab=rs1}
C {devices/lab_pin.sym} 20 0 0 0 {name=l3 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 140 0 0 0 {name=R2 W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 140 -30 0 0 {name=l4 lab=rs1}
C {devices/lab_pin.sym} 140 30 0 0 {name=l5 lab=rs2}
C {devices/lab_pin.sym} 120 0 0 0 {name=l6 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 240 0 0 0 {name=R3 W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 240 -30 0 0 {name=l7 lab=rs2}
C {devices/lab_pin.sym} 240 30 0 0 {name=l8 lab=rs3}
C {devices/lab_pin.sym} 220 0 0 0 {name=l9 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 340 0 0 0 {name=R4 W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 340 -30 0 0 {name=l10 lab=rs3}
C {devices/lab_pin.sym} 340 30 0 0 {name=l11 lab=VCM}
C {devices/lab_pin.sym} 320 0 0 0 {name=l12 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 440 0 0 0 {name=R5 W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 440 -30 0 0 {name=l13 lab=VCM}
C {devices/lab_pin.sym} 440 30 0 0 {name=l14 lab=rs5}
C {devices/lab_pin.sym} 420 0 0 0 {name=l15 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 540 0 0 0 {name=R6 W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 540 -30 0 0 {name=l16 lab=rs5}
C {devices/lab_pin.sym} 540 30 0 0 {name=l17 lab=rs6}
C {devices/lab_pin.sym} 520 0 0 0 {name=l18 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 640 0 0 0 {name=R7 W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 640 -30 0 0 {name=l19 lab=rs6}
C {devices/lab_pin.sym} 640 30 0 0 {name=l20 lab=rs7}
C {devices/lab_pin.sym} 620 0 0 0 {name=l21 lab=VSS}
C {sky130_fd_pr/res_high_po.sym} 740 0 0 0 {name=R8 W=1 L=38 model=res_high_po spiceprefix=X mult=1}
C {devices/lab_pin.sym} 740 -30 0 0 {name=l22 lab=rs7}
C {devices/lab_pin.sym} 740 30 0 0 {name=l23 lab=string_bottom}
C {devices/lab_pin.sym} 720 0 0 0 {name=l24 lab=VSS}
T {decoupling, 4 x 2.5 pF: 250 ns against the 25 kOhm of the string, settled in 3 us} 0 180 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} 40 260 0 0 {name=C1 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 40 230 0 0 {name=l25 lab=VCM}
C {devices/lab_pin.sym} 40 290 0 0 {name=l26 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 140 260 0 0 {name=C2 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 140 230 0 0 {name=l27 lab=VCM}
C {devices/lab_pin.sym} 140 290 0 0 {name=l28 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 240 260 0 0 {name=C3 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 240 230 0 0 {name=l29 lab=VCM}
C {devices/lab_pin.sym} 240 290 0 0 {name=l30 lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 260 0 0 {name=C4 model=cap_mim_m3_1 W=35.2 L=35.2 MF=1 spiceprefix=X}
C {devices/lab_pin.sym} 340 230 0 0 {name=l31 lab=VCM}
C {devices/lab_pin.sym} 340 290 0 0 {name=l32 lab=VSS}
T {opens the string in power-down; equal switches at both ends keep VCM at the midpoint (about 300 Ohm each against 50 kOhm)} 0 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8_lvt.sym} 40 520 0 0 {name=MPTOP L=0.35 W=8 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 60 490 0 1 {name=l40 lab=VREFP}
C {devices/lab_pin.sym} 20 520 0 0 {name=l41 lab=PD}
C {devices/lab_pin.sym} 60 550 0 1 {name=l42 lab=string_top}
C {devices/lab_pin.sym} 60 520 0 1 {name=l43 lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 520 0 0 {name=MNBOTTOM L=0.15 W=4 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8_lvt spiceprefix=X}
C {devices/lab_pin.sym} 260 490 0 1 {name=l44 lab=string_bottom}
C {devices/lab_pin.sym} 220 520 0 0 {name=l45 lab=pd_b}
C {devices/lab_pin.sym} 260 550 0 1 {name=l46 lab=VREFN}
C {devices/lab_pin.sym} 260 520 0 1 {name=l47 lab=VSS}
T {PD inverter, PMOS at L = 0.25 for low leakage in power-down} 440 440 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 480 520 0 0 {name=MPINV L=0.25 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=pfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 500 490 0 1 {name=l48 lab=VDD}
C {devices/lab_pin.sym} 460 520 0 0 {name=l49 lab=PD}
C {devices/lab_pin.sym} 500 550 0 1 {name=l50 lab=pd_b}
C {devices/lab_pin.sym} 500 520 0 1 {name=l51 lab=VDD}
C {sky130_fd_pr/nfet_01v8.sym} 680 520 0 0 {name=MNINV L=0.15 W=0.42 nf=1 mult=1 ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'" as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'" nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0 model=nfet_01v8 spiceprefix=X}
C {devices/lab_pin.sym} 700 490 0 1 {name=l52 lab=pd_b}
C {devices/lab_pin.sym} 660 520 0 0 {name=l53 lab=PD}
C {devices/lab_pin.sym} 700 550 0 1 {name=l54 lab=VSS}
C {devices/lab_pin.sym} 700 520 0 1 {name=l55 lab=VSS}
