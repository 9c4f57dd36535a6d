* Low-Vt transmission gates, one subcircuit a size (EN on the nfet, ENB on the pfet)

* Cs1 (3 pF) in 8 ns at ss_cold: 2.4 kOhm worst, near 0.86 V where both halves are weak
.subckt tg_large A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=6 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 nrd=0.04833 nrs=0.04833
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=12 nf=4 ad=1.74 as=2.61 pd=13.16 ps=19.74 nrd=0.02417 nrs=0.02417
.ends tg_large

* 1 pF in 8 ns (7.6 kOhm), also the 6 pF reset of integ1, which has 24 clocks
.subckt tg_medium A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 nrd=0.0725 nrs=0.0725
.ends tg_medium

* 0.4 to 0.65 pF in 8 ns (17 kOhm): Cf2 and the top plates of the summer, reset of integ2
.subckt tg_small A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 nrd=0.145 nrs=0.145
.ends tg_small

* Cs2 (0.25 pF) and the smaller summer capacitors (36 kOhm)
.subckt tg_min A B EN ENB VDD VSS
xn A EN B VSS sky130_fd_pr__nfet_01v8_lvt l=0.15 w=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 nrd=0.58 nrs=0.58
xp A ENB B VDD sky130_fd_pr__pfet_01v8_lvt l=0.35 w=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 nrd=0.29 nrs=0.29
.ends tg_min
