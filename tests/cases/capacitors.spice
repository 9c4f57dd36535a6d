* Capacitor reader case: three MIM units and a doubled one between a and b, a plain capacitor
* between them in the other orientation, and parts that must not count
.subckt pair a b c vss
xu1 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xu2 b a sky130_fd_pr__cap_mim_m3_1 W=10 L=10
xu3 a b sky130_fd_pr__cap_mim_m3_1 w=10
+ l=5
xu4 a b sky130_fd_pr__cap_mim_m3_1 w=10 l=10 mf=2 m=2
cp b a 10f
cw a vss 5f
xother a c sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xsw a b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15
.ends pair

.subckt other a b
xu1 a b sky130_fd_pr__cap_mim_m3_1 w=20 l=20
.ends other
