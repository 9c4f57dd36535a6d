* psrr: first integrator response to a 10 kHz, 20 mV supply ripple, one mismatch sample

.param vin_fs=0.1
.param ripple=20m
.param fripple=10k
.param trelease=1u
.param tsave={trelease + 34*tclk}
.param tstop={trelease + 236*tclk}

.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/dsm.spice
.include $ROOT/benches/include/macro_pins.sp

* ripple on the supply and on the bias mirror's reference alike
vsupply vdd 0 sin({vdd} {ripple} {fripple})
vbref_src vbref 0 sin({vdd} {ripple} {fripple})

vpd_src pd_s 0 pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
rpd pd_s pd 50

xdut vdd 0 inp inn vrefp vrefn ibias clk pd dout ready dsm
cload_dout dout 0 10f
cload_ready ready 0 10f

* data kept from a few clocks after READY on
.tran 10n {tstop} {tsave}
.save v(clk) v(dout) v(inp) v(inn) v(xdut.x1p) v(xdut.x1n)

.control
run
let x1 = v(xdut.x1p) - v(xdut.x1n)
let u = v(inp) - v(inn)
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata psrr.txt v(clk) x1 u v(dout)
.endc
