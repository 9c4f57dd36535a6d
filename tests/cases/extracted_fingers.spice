* three fingers of one device (one with drain and source swapped), a dummy, a lone switch, a MIM
* unit, a MIM dummy and a wiring capacitor, as Magic writes them
.subckt cell VDD VSS A B G OUT
X0 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=5 l=0.5
X1 B G A VSS sky130_fd_pr__nfet_01v8 ad=2 pd=8 as=1 ps=4 w=5 l=0.5
X2 A G B VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=2 ps=8 w=5 l=0.5
X3 VDD VDD VDD VDD sky130_fd_pr__pfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=0.5
X4 OUT G A VSS sky130_fd_pr__nfet_01v8 ad=1 pd=4 as=1 ps=4 w=5 l=1
X5 A OUT sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
X6 VSS VSS sky130_fd_pr__cap_mim_m3_1 l=15.66 w=15.66
Cw0 A B 1.5e-15
.ends cell
