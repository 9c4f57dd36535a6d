* dc: modulator on a DC input, sinc2 mean of the bitstream after wake-up

.param vin_fs=0.25
.param trelease=1u
.param tstop={trelease + 296*tclk}

.include $ROOT/spice/switches.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/dsm.spice
.include $ROOT/benches/include/macro_pins.sp

* KLU in place of Sparse 1.3 takes about a quarter off the CPU time and moved neither the sinc2
* mean beyond its own scatter nor the fitted offset at any corner (Whole-modulator tolerance, KLU).
.options klu

* A reltol of 1e-3 through the wake-up. At 3e-3 the step that reaches the sequencer's CLK event at
* PRE's release was rejected at ss_cold after the co-simulation had already run to it, and Icarus
* reported a time reversal that voided the run at every input (see the design failures).
.options reltol=1e-3
.csparam tloose={trelease + 32*tclk}

* From two clocks after READY each clock runs at 3e-3 and trtol 7 (ngspice drops trtol to 1 in a
* deck with XSPICE devices unless xtrtol is set), except from 1 to 14 ns after CLK's fall, where
* the comparator decides, which runs at 1e-3 and trtol 1. A long step through the regenerating
* latch turns its decision over: at 3e-3 and trtol 1 throughout, 55 of 266 decisions went against
* the summer's sign at tt (Whole-modulator tolerance, comparator decisions and trtol).
.csparam tclk_cs={tclk}
.csparam tstop_cs={tstop}
.csparam topen={1n}
.csparam tclose={14n}

vsupply vdd 0 {vdd}
vbref_src vbref 0 {vdd}

* power-down released after 1 us, edges of 1 ns through 50 Ohm
vpd_src pd_s 0 pwl(0 {vdd} {trelease} {vdd} {trelease+1n} 0)
rpd pd_s pd 50

xdut vdd 0 inp inn vrefp vrefn ibias clk pd dout ready dsm
cload_dout dout 0 10f
cload_ready ready 0 10f

.tran 10n {tstop}
.save v(clk) v(dout) v(ready) v(xdut.xloop.x1p) v(xdut.xloop.x1n) v(xdut.sump) v(xdut.sumn)
.save v(xdut.cmpclk) v(xdut.d)

.control
stop when time > $&tloose
run
delete all
* first CLK fall after tloose, 3/4 of a clock into its period
let n = floor(tloose/tclk_cs - 0.75) + 1
let ton = (n + 0.75)*tclk_cs + topen
let toff = (n + 0.75)*tclk_cs + tclose
while toff < tstop_cs
  set xtrtol=7
  option reltol=3e-3
  stop when time > $&ton
  resume
  delete all
  set xtrtol=1
  option reltol=1e-3
  stop when time > $&toff
  resume
  delete all
  let n = n + 1
  let ton = (n + 0.75)*tclk_cs + topen
  let toff = (n + 0.75)*tclk_cs + tclose
end
set xtrtol=7
option reltol=3e-3
resume
set wr_singlescale
set wr_vecnames
option numdgt=7
let x1 = v(xdut.xloop.x1p) - v(xdut.xloop.x1n)
let sum = v(xdut.sump) - v(xdut.sumn)
wrdata dc.txt v(clk) v(dout) v(ready) x1 sum v(xdut.cmpclk) v(xdut.d)
.endc
