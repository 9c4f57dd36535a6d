* wakeup: two power-down cycles with the sequencer co-simulated, supply current and common mode

.param vin_fs=0
.param tramp=1u
* Each release falls 2 ns after a rising CLK edge, just after the synchroniser has sampled, which
* is the slowest phase for READY. The run goes on 48 clocks (18.75 us) past the second release.
.param trelease1={tclk/4 + 10*tclk + 2n}
.param tpd2={trelease1 + 100*tclk}
.param trelease2={tpd2 + 14*tclk}
.param tstop={trelease2 + 48*tclk}

.include $ROOT/spice/switches.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/spice/sequencer.spice
.include $ROOT/spice/dsm.spice
.include $ROOT/build/flow/wake_seq_cells.spice
.include $ROOT/benches/include/macro_pins.sp

* KLU in place of Sparse 1.3 takes about 30 % off the CPU time with the routed sequencer cells in
* the deck. READY rises within a nanosecond of a CLK edge, where the output common mode falls by
* about 5 mV in a nanosecond, so KLU moved cm_error_mv by 2.6 mV at tt and every other figure by
* less than its last digit (Whole-modulator tolerance, KLU).
.options klu

* The routed sequencer cells count wrong at the modulator's 3e-3: in a run with the phases stopped
* through PRE, their READY never rose within 30 clocks. At 1e-3 they match the co-simulated READY to
* 0.2 ns for half again the CPU time (a 2 ns step limit instead left them two clocks early). So only
* each wake-up, from the clock before PD falls to 20 clocks after its release, runs at 1e-3, which
* took 30 % off the deck at tt and moved cm_error_mv from 6.0 to 2.3 mV, an event on a switching
* step near READY (Whole-modulator tolerance, towards the CI budget).
.options reltol=1e-3
.csparam tloose1={trelease1 + 20*tclk}
.csparam ttight2={tpd2 - tclk}
.csparam tloose2={trelease2 + 20*tclk}

* supply ramps with power-down held high
vsupply vdd 0 pwl(0 0 {tramp} {vdd})
vbref_src vbref 0 pwl(0 0 {tramp} {vdd})

vpd_src pd_s 0 pwl(0 0 {tramp} {vdd} {trelease1} {vdd} {trelease1+1n} 0
+ {tpd2} 0 {tpd2+1n} {vdd} {trelease2} {vdd} {trelease2+1n} 0)
rpd pd_s pd 50

xdut vdd 0 inp inn vrefp vrefn ibias clk pd dout ready dsm

* The co-simulated sequencer draws nothing from the supply, so the routed cells of the same logic
* sit on vdd beside it, on the same CLK and PD, with the input load of the buffers that they drive.
xseq_cells vdd 0 pd clk seq_ready seq_pre seq_rst wake_seq
cseq_ready seq_ready 0 2f
cseq_pre seq_pre 0 6f
cseq_rst seq_rst 0 6f

cload_dout dout 0 10f
cload_ready ready 0 10f

.tran 10n {tstop}
.save v(clk) v(pd) v(ready) v(seq_ready) v(xdut.xloop.pre) i(vsupply) i(vrefp_src) v(xdut.xloop.x1p) v(xdut.xloop.x1n) v(xdut.xloop.x2p) v(xdut.xloop.x2n) v(xdut.xloop.vcm)
.save v(xdut.xloop.xint1.gp) v(xdut.xloop.xint1.gn) v(xdut.xloop.xint2.gp) v(xdut.xloop.xint2.gn) v(xdut.xloop.vcmi)

.control
stop when time > $&tloose1
run
option reltol=3e-3
delete all
stop when time > $&ttight2
resume
option reltol=1e-3
delete all
stop when time > $&tloose2
resume
option reltol=3e-3
delete all
resume
let isupply = -i(vsupply)
let ireference = -i(vrefp_src)
let cm1 = (v(xdut.xloop.x1p) + v(xdut.xloop.x1n))/2
let cm2 = (v(xdut.xloop.x2p) + v(xdut.xloop.x2n))/2
let vcm = v(xdut.xloop.vcm)
let in1 = (v(xdut.xloop.xint1.gp) + v(xdut.xloop.xint1.gn))/2
let in2 = (v(xdut.xloop.xint2.gp) + v(xdut.xloop.xint2.gn))/2
let vcmi = v(xdut.xloop.vcmi)
set wr_singlescale
set wr_vecnames
option numdgt=7
let pre = v(xdut.xloop.pre)
let cells_ready = v(seq_ready)
wrdata wakeup.txt v(clk) v(pd) v(ready) pre cells_ready isupply ireference cm1 cm2 vcm in1 in2 vcmi
.endc
