* Second integrator: c2 = Cs2/Ci2 = 0.25, samples x1 in phase 1

.subckt integ2 VDD VSS INP INN VCM VCMI PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ RST RSTB PRE PREB VBP VBPC VBNC VREF OUTP OUTN

* amplifier and common-mode feedback
xota VDD VSS gp gn OUTP OUTN cmc VBP VBPC VBNC ota
xcmfb VDD VSS OUTP OUTN cmc VCM VREF PH1 PH1B PH2 PH2B PRE PREB cmfb

* Cs2, one 0.25 pF unit a side (11.03 um square)
xcs2p tsp bsp sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xcs2n tsn bsn sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* Ci2, 4 units a side (1 pF)
xci2p1 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2p2 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2p3 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2p4 gn OUTP sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2n1 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2n2 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2n3 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03
xci2n4 gp OUTN sky130_fd_pr__cap_mim_m3_1 w=11.03 l=11.03

* sampling of x1 in phase 1
xs1tp tsp VCMI PH1 PH1B VDD VSS tg_min
xs1tn tsn VCMI PH1 PH1B VDD VSS tg_min
xs1bp bsp INP PH1D PH1DB VDD VSS tg_min
xs1bn bsn INN PH1D PH1DB VDD VSS tg_min

* Charge transfer in phase 2. tg_small, not tg_min: with tg_min the switches put a pole near
* 17 MHz with Cs2 at ss_cold, which lifted the feedback factor at OTA2's loop crossing by 7 %.
xs2tp tsp gn PH2 PH2B VDD VSS tg_small
xs2tn tsn gp PH2 PH2B VDD VSS tg_small
xs2bp bsp VCM PH2D PH2DB VDD VSS tg_small
xs2bn bsn VCM PH2D PH2DB VDD VSS tg_small

* reset
xrsto OUTP OUTN RST RSTB VDD VSS tg_small
xrstp gp VCMI RST RSTB VDD VSS tg_small
xrstn gn VCMI RST RSTB VDD VSS tg_small

* wiring estimate
cw_gp gp VSS 10f
cw_gn gn VSS 10f
cw_tsp tsp VSS 5f
cw_tsn tsn VSS 5f
cw_bsp bsp VSS 10f
cw_bsn bsn VSS 10f
cw_outp OUTP VSS 20f
cw_outn OUTN VSS 20f
cw_ph1 PH1 VSS 10f
cw_ph1b PH1B VSS 10f
cw_ph1d PH1D VSS 10f
cw_ph1db PH1DB VSS 10f
cw_ph2 PH2 VSS 10f
cw_ph2b PH2B VSS 10f
cw_ph2d PH2D VSS 10f
cw_ph2db PH2DB VSS 10f

.ends integ2
