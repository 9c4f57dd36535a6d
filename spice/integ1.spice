* First integrator: b1 = Cs1/Ci1 = 0.5, bottom-plate sampling, DAC on the sampling capacitors

.subckt integ1 VDD VSS INP INN VREFP VREFN VCM VCMI PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ DP DPB DN DNB RST RSTB PRE PREB VBP VBPC VBNC VREF OUTP OUTN

* amplifier and common-mode feedback
xota VDD VSS gp gn OUTP OUTN cmc VBP VBPC VBNC ota
xcmfb VDD VSS OUTP OUTN cmc VCM VREF PH1 PH1B PH2 PH2B PRE PREB cmfb

* Cs1, 6 units of 0.5 pF a side (15.66 um square), top plates toward the amplifier
xcs1p1 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs1p2 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs1p3 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs1p4 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs1p5 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs1p6 tsp bsp sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs1n1 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs1n2 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs1n3 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs1n4 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs1n5 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xcs1n6 tsn bsn sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* Ci1, 12 units a side, bottom plates on the outputs
xci1p1 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1p2 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1p3 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1p4 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1p5 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1p6 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1p7 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1p8 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1p9 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1p10 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1p11 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1p12 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1n1 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1n2 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1n3 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1n4 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1n5 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1n6 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1n7 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1n8 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1n9 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1n10 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1n11 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66
xci1n12 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=15.66 l=15.66

* sampling in phase 1, top plate first
xs1tp tsp VCMI PH1 PH1B VDD VSS tg_large
xs1tn tsn VCMI PH1 PH1B VDD VSS tg_large
xs1bp bsp INP PH1D PH1DB VDD VSS tg_large
xs1bn bsn INN PH1D PH1DB VDD VSS tg_large

* charge transfer in phase 2
xs2tp tsp gn PH2 PH2B VDD VSS tg_large
xs2tn tsn gp PH2 PH2B VDD VSS tg_large

* reference DAC, D high puts VREFP on the P side
xdpp bsp VREFP DP DPB VDD VSS tg_large
xdpn bsn VREFN DP DPB VDD VSS tg_large
xdnp bsp VREFN DN DNB VDD VSS tg_large
xdnn bsn VREFP DN DNB VDD VSS tg_large

* Reset holds for 24 clocks, so 50 ns on Ci1 is enough and keeps the virtual ground light.
xrsto OUTP OUTN RST RSTB VDD VSS tg_medium
xrstp gp VCMI RST RSTB VDD VSS tg_medium
xrstn gn VCMI RST RSTB VDD VSS tg_medium
.ends integ1
