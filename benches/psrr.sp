* psrr: whole modulator with 10 kHz ripple on the supply, its decision taken from the summer's sign

.param vin_fs=0.1
.param ripple=50m
.param fripple=10k
.param trelease=1u
.param tstop={trelease + 300*tclk}

.include $ROOT/spice/switches.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/dsm.spice
.include $ROOT/benches/include/macro_pins.sp

* KLU, and a reltol of 1e-3 through the wake-up in place of the pins' 3e-3. At 3e-3 the step that
* reaches the sequencer's CLK event at PRE's release was rejected after the co-simulation had
* already run to it, in 4 of 15 runs to 14 us over the three corners and five draws, and Icarus
* reports a time reversal, which voids the run. At 1e-3 none of the 15 did (see the design
* failures). Two clocks after READY the control block goes back to 3e-3, the dc deck's tolerance,
* for the fit window (Whole-modulator tolerance, psrr).
.options klu
.options reltol=1e-3
.csparam tloose={trelease + 32*tclk}

* Ripple on the supply and on the bias mirror's reference alike. 50 mV, under 3 % of the supply,
* lifts the ripple term well above the simulator's own noise in the increments of x1.
vsupply vdd 0 sin({vdd} {ripple} {fripple})
vbref_src vbref 0 sin({vdd} {ripple} {fripple})

* power-down released after 1 us, edges of 1 ns through 50 Ohm
vpd_src pd_s 0 pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
rpd pd_s pd 50

xloop vdd 0 inp inn vrefp vrefn ibias clk pd d ready sump sumn cmpclk dsm_loop

* The decision is the sign of the summer's output at each rising CMPCLK edge, the comparator's own
* instant, driven onto D with 1 ns edges through 500 Ohm. The comparator's latch is left out
* because it needs a charge tolerance of 1e-15 C and 5 ns steps to keep the simulator from
* flipping it at CLK edges (see the design failures).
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
cload_ready ready 0 10f

.tran 10n {tstop}
.save v(clk) v(dout) v(ready) v(inp) v(inn) v(xloop.x1p) v(xloop.x1n) v(vdd)

.control
stop when time > $&tloose
run
option reltol=3e-3
delete all
resume
let x1 = v(xloop.x1p) - v(xloop.x1n)
let u = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata psrr.txt v(clk) x1 u v(dout) v(ready) v(vdd)
.endc
