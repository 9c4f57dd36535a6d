* dsm: second-order single-bit delta-sigma modulator, top level

.subckt dsm VDD VSS INP INN VREFP VREFN IBIAS CLK PD DOUT READY
xloop VDD VSS INP INN VREFP VREFN IBIAS CLK PD D READY SUMP SUMN CMPCLK dsm_loop
xcmp VDD VSS SUMP SUMN CMPCLK D DB comparator
xout D VSS VSS VDD VDD DOUT sky130_fd_sc_hd__buf_2
.ends dsm

* modulator up to the summing node, with the decision D coming back in
.subckt dsm_loop VDD VSS INP INN VREFP VREFN IBIAS CLK PD D READY SUMP SUMN CMPCLK

* wake-up sequencer (co-simulated logic, kit buffers on its outputs)
xseq VDD VSS CLK PD RST RSTB PRE PREB READY sequencer

* bias, common mode and clocks
xbias VDD VSS IBIAS PD VBP1 VBPC1 VBNC1 VREF1 VBP2 VBPC2 VBNC2 VREF2 VCMI bias
xvcm VDD VSS PD VREFP VREFN VCM vcm
* The phases stop through the precharge as well as power-down. While PRE holds, the amplifier
* outputs run open loop near the supply, and a switching C1 would carry their charge into VCM,
* against which C2 is being precharged.
xclk VDD VSS CLK PRE D PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB CMPCLK DP DPB DN DNB clkgen

* loop filter
xint1 VDD VSS INP INN VREFP VREFN VCM VCMI PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ DP DPB DN DNB RST RSTB PRE PREB VBP1 VBPC1 VBNC1 VREF1 X1P X1N integ1
xint2 VDD VSS X1P X1N VCM VCMI PH1 PH1B PH1D PH1DB PH2 PH2B PH2D PH2DB
+ RST RSTB PRE PREB VBP2 VBPC2 VBNC2 VREF2 X2P X2N integ2

* feedforward sum
xsum VDD VSS INP INN X1P X1N X2P X2N VCM PH1D PH1DB PH2 PH2B SUMP SUMN summer

* estimated wiring between blocks
cw_x1p X1P VSS 20f
cw_x1n X1N VSS 20f
cw_x2p X2P VSS 15f
cw_x2n X2N VSS 15f
cw_sump SUMP VSS 5f
cw_sumn SUMN VSS 5f
cw_vcm VCM VSS 40f
cw_vcmi VCMI VSS 30f
cw_ph1 PH1 VSS 40f
cw_ph1b PH1B VSS 40f
cw_ph2 PH2 VSS 40f
cw_ph2b PH2B VSS 40f
cw_ph1d PH1D VSS 30f
cw_ph1db PH1DB VSS 30f
cw_ph2d PH2D VSS 30f
cw_ph2db PH2DB VSS 30f
cw_dp DP VSS 20f
cw_dpb DPB VSS 20f
cw_dn DN VSS 20f
cw_dnb DNB VSS 20f
cw_d D VSS 15f
cw_rst RST VSS 30f
cw_rstb RSTB VSS 30f
cw_pre PRE VSS 30f
cw_preb PREB VSS 30f
.ends dsm_loop
