* psrr: first integrator in a first-order loop through the real summer and an ideal comparator,
* 10 kHz ripple on the supply, one mismatch sample

.param vin_fs=0.1
.param ripple=50m
.param fripple=10k
.param tclk=390.625n
.param vcm_in=0.9
.param fs=0.5
.param trelease=200n
.param tpre={trelease + 4*tclk}
.param trst={trelease + 6*tclk}
.param tsave={14*tclk}
.param tstop={tsave + 257*tclk}

* The tolerance of the whole-modulator decks. With no latch in the deck, trapezoidal steps at
* 3e-3 read the rejection of the earlier deck with its latch within 0.8 dB in under half the
* time, and KLU takes a further fifth off; Whole-modulator tolerance holds the runs.
.options reltol=3e-3
.options klu

.include $ROOT/spice/switches.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice

* Ripple on the supply and on the bias mirror's reference alike. 50 mV, under 3 % of the supply,
* lifts the ripple term well above the simulator's own noise in the increments of x1.
vsupply vdd 0 sin({vdd} {ripple} {fripple})
vbref_src vbref 0 sin({vdd} {ripple} {fripple})

* references through 100 Ohm
vrefp_src vrefp_s 0 1.15
rrefp vrefp_s vrefp 100
vrefn_src vrefn_s 0 0.65
rrefn vrefn_s vrefn 100

* differential DC input through 1 kOhm per side
vinp_src inp_s 0 {vcm_in + vin_fs*fs/2}
rinp inp_s inp 1k
vinn_src inn_s 0 {vcm_in - vin_fs*fs/2}
rinn inn_s inn 1k

* bias current from a PMOS mirror on the supply, its reference branch on vbref
ibref bgate 0 10u
xbref bgate bgate vbref vbref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbout ibias bgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock, 1 ns edges through 50 Ohm
vclk_src clk_s 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 50

* power-down, precharge and reset released in turn, 1 ns edges through 500 Ohm
vpd_src pd_s 0 pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
rpd pd_s pd 500
vpre_src pre_s 0 pwl(0 {vdd} {tpre} {vdd} {tpre+1n} 0)
rpre pre_s pre 500
vpreb_src preb_s 0 pwl(0 0 {tpre} 0 {tpre+1n} {vdd})
rpreb preb_s preb 500
vrst_src rst_s 0 pwl(0 {vdd} {trst} {vdd} {trst+1n} 0)
rrst rst_s rst 500
vrstb_src rstb_s 0 pwl(0 0 {trst} 0 {trst+1n} {vdd})
rrstb rstb_s rstb 500

* bias, common mode and clocks
xbias vdd 0 ibias pd vbp1 vbpc1 vbnc1 vref1 vbp2 vbpc2 vbnc2 vref2 vcmi bias
xvcm vdd 0 pd vrefp vrefn vcm vcm
xclk vdd 0 clk pd d ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db cmpclk dp dpb dn dnb clkgen

* first integrator
xint1 vdd 0 inp inn vrefp vrefn vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ dp dpb dn dnb rst rstb pre preb vbp1 vbpc1 vbnc1 vref1 x1p x1n integ1

* The second integrator is held in reset, so its Cs2 still samples x1 each clock as in the
* modulator but x2 cannot run away on the DC mean of x1. It stays in the deck because it loads
* VCM and VCMI as in the modulator: without it, sample 1 at ss_cold read 67.1 dB against 74.5.
xint2 vdd 0 x1p x1n vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db
+ vdd 0 pre preb vbp2 vbpc2 vbnc2 vref2 x2p x2n integ2

* First-order loop through the real summer, x2 inputs held at VCM. The decision is the sign of
* the summer's output at each rising CMPCLK edge, the comparator's own instant, and reaches the
* clock generator's D input from a source with 1 ns edges through 500 Ohm, so the DAC drive, its
* switches and the references are the modulator's own. A loop of its own keeps x1 bounded
* whatever the offset of the mismatch sample. The comparator's latch is left out, because it
* needs a charge tolerance of 1e-15 C and 5 ns steps to keep the simulator from flipping it at
* CLK edges (see the design failures), which took more CPU time than all the rest of CI.
xsum vdd 0 inp inn x1p x1n vcm vcm vcm ph1d ph1db ph2 ph2b sump sumn summer
bsum sum_diff 0 v = v(sump) - v(sumn)
asum [sum_diff] [sum_sign] sign_bridge
.model sign_bridge adc_bridge(in_low=0 in_high=0)
acmpclk [cmpclk] [cmpclk_edge] clock_bridge
.model clock_bridge adc_bridge(in_low={vdd/2} in_high={vdd/2})
adecide sum_sign cmpclk_edge NULL NULL decision decision_b decision_flop
.model decision_flop d_dff(clk_delay=0.3n set_delay=0.3n reset_delay=0.3n)
adrive [decision] [d_source] decision_drive
.model decision_drive dac_bridge(out_low=0 out_high={vdd} t_rise=1n t_fall=1n)
rd d_source d 500
xout d 0 0 vdd vdd dout sky130_fd_sc_hd__buf_2
cload_dout dout 0 10f

* wiring between blocks, as in the modulator
cw_x1p x1p 0 20f
cw_x1n x1n 0 20f
cw_sump sump 0 5f
cw_sumn sumn 0 5f
cw_vcm vcm 0 40f
cw_vcmi vcmi 0 30f
cw_ph1 ph1 0 40f
cw_ph1b ph1b 0 40f
cw_ph2 ph2 0 40f
cw_ph2b ph2b 0 40f
cw_ph1d ph1d 0 30f
cw_ph1db ph1db 0 30f
cw_ph2d ph2d 0 30f
cw_ph2db ph2db 0 30f
cw_dp dp 0 20f
cw_dpb dpb 0 20f
cw_dn dn 0 20f
cw_dnb dnb 0 20f
cw_d d 0 15f
cw_rst rst 0 30f
cw_rstb rstb 0 30f
cw_pre pre 0 30f
cw_preb preb 0 30f

.tran 10n {tstop} {tsave}
.save v(clk) v(dout) v(inp) v(inn) v(x1p) v(x1n) v(vdd)

.control
run
let x1 = v(x1p) - v(x1n)
let u = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata psrr.txt v(clk) x1 u v(dout) v(vdd)
.endc
