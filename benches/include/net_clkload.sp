* Switch-gate and wiring load that the clock generator drives in the modulator
.include ../../spice/switches.spice

.subckt net_clkload VDD VSS PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB CMPCLK DP DPB DN DNB VMID VLOW

* integ1: top plates near VCMI, bottom plates near mid-rail
xi1t1_1 VLOW VLOW PH1 PH1B VDD VSS tg_large
xi1b1_1 VMID VMID PH1D PH1DB VDD VSS tg_large
xi1t2_1 VLOW VLOW PH2 PH2B VDD VSS tg_large
xi1dp_1 VMID VMID DP DPB VDD VSS tg_large
xi1dn_1 VMID VMID DN DNB VDD VSS tg_large
xi1t1_2 VLOW VLOW PH1 PH1B VDD VSS tg_large
xi1b1_2 VMID VMID PH1D PH1DB VDD VSS tg_large
xi1t2_2 VLOW VLOW PH2 PH2B VDD VSS tg_large
xi1dp_2 VMID VMID DP DPB VDD VSS tg_large
xi1dn_2 VMID VMID DN DNB VDD VSS tg_large

* integ2
xi2t1_1 VLOW VLOW PH1 PH1B VDD VSS tg_min
xi2b1_1 VMID VMID PH1D PH1DB VDD VSS tg_min
xi2t2_1 VLOW VLOW PH2 PH2B VDD VSS tg_small
xi2b2_1 VMID VMID PH2D PH2DB VDD VSS tg_small
xi2t1_2 VLOW VLOW PH1 PH1B VDD VSS tg_min
xi2b1_2 VMID VMID PH1D PH1DB VDD VSS tg_min
xi2t2_2 VLOW VLOW PH2 PH2B VDD VSS tg_small
xi2b2_2 VMID VMID PH2D PH2DB VDD VSS tg_small

* summer, both sides
xsu_u1_1 VMID VMID PH1D PH1DB VDD VSS tg_min
xsu_x1_1 VMID VMID PH1D PH1DB VDD VSS tg_min
xsu_x2_1 VMID VMID PH1D PH1DB VDD VSS tg_small
xsu_u2_1 VMID VMID PH2 PH2B VDD VSS tg_min
xsu_f12_1 VMID VMID PH2 PH2B VDD VSS tg_min
xsu_f22_1 VMID VMID PH2 PH2B VDD VSS tg_small
xsu_t2_1 VMID VMID PH2 PH2B VDD VSS tg_small
xsu_u1_2 VMID VMID PH1D PH1DB VDD VSS tg_min
xsu_x1_2 VMID VMID PH1D PH1DB VDD VSS tg_min
xsu_x2_2 VMID VMID PH1D PH1DB VDD VSS tg_small
xsu_u2_2 VMID VMID PH2 PH2B VDD VSS tg_min
xsu_f12_2 VMID VMID PH2 PH2B VDD VSS tg_min
xsu_f22_2 VMID VMID PH2 PH2B VDD VSS tg_small
xsu_t2_2 VMID VMID PH2 PH2B VDD VSS tg_small

* two CMFB cells, four switches on each phase
xcm1_1 VMID VMID PH1 PH1B VDD VSS tg_min
xcm2_1 VMID VMID PH2 PH2B VDD VSS tg_min
xcm1_2 VMID VMID PH1 PH1B VDD VSS tg_min
xcm2_2 VMID VMID PH2 PH2B VDD VSS tg_min
xcm1_3 VMID VMID PH1 PH1B VDD VSS tg_min
xcm2_3 VMID VMID PH2 PH2B VDD VSS tg_min
xcm1_4 VMID VMID PH1 PH1B VDD VSS tg_min
xcm2_4 VMID VMID PH2 PH2B VDD VSS tg_min
xcm1_5 VMID VMID PH1 PH1B VDD VSS tg_min
xcm2_5 VMID VMID PH2 PH2B VDD VSS tg_min
xcm1_6 VMID VMID PH1 PH1B VDD VSS tg_min
xcm2_6 VMID VMID PH2 PH2B VDD VSS tg_min
xcm1_7 VMID VMID PH1 PH1B VDD VSS tg_min
xcm2_7 VMID VMID PH2 PH2B VDD VSS tg_min
xcm1_8 VMID VMID PH1 PH1B VDD VSS tg_min
xcm2_8 VMID VMID PH2 PH2B VDD VSS tg_min

* comparator clock devices
cload_cmpclk CMPCLK VSS 20f

* wiring inside integ1 and integ2, and across the macro
cw_i1_ph1 PH1 VSS 20f
cw_i1_ph1b PH1B VSS 20f
cw_i1_ph1d PH1D VSS 20f
cw_i1_ph1db PH1DB VSS 20f
cw_i1_ph2 PH2 VSS 20f
cw_i1_ph2b PH2B VSS 20f
cw_i1_dp DP VSS 20f
cw_i1_dpb DPB VSS 20f
cw_i1_dn DN VSS 20f
cw_i1_dnb DNB VSS 20f
cw_i2_ph1 PH1 VSS 10f
cw_i2_ph1b PH1B VSS 10f
cw_i2_ph1d PH1D VSS 10f
cw_i2_ph1db PH1DB VSS 10f
cw_i2_ph2 PH2 VSS 10f
cw_i2_ph2b PH2B VSS 10f
cw_i2_ph2d PH2D VSS 10f
cw_i2_ph2db PH2DB VSS 10f
cw_su_ph1 PH1 VSS 10f
cw_su_ph1b PH1B VSS 10f
cw_su_ph2 PH2 VSS 10f
cw_su_ph2b PH2B VSS 10f
cw_top_ph1 PH1 VSS 50f
cw_top_ph1b PH1B VSS 50f
cw_top_ph1d PH1D VSS 50f
cw_top_ph1db PH1DB VSS 50f
cw_top_ph2 PH2 VSS 50f
cw_top_ph2b PH2B VSS 50f
cw_top_ph2d PH2D VSS 50f
cw_top_ph2db PH2DB VSS 50f
cw_top_cmpclk CMPCLK VSS 50f
cw_top_dp DP VSS 50f
cw_top_dpb DPB VSS 50f
cw_top_dn DN VSS 50f
cw_top_dnb DNB VSS 50f

.ends net_clkload
