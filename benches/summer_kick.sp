* summer_kick: comparator kickback on the summer's top plates during the decision

.param tclk=390.625n
.include $ROOT/spice/switches.spice

vdd vdd 0 {vdd}

* clock, 1 ns edges through 50 Ohm; power-down held low
vclk_src clk_s 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 50
vpd pd 0 0

* input 2 mV differential through 1 kOhm a side, integrator outputs at VCM through 1 kOhm
vinp inp_s 0 0.901
rinp inp_s inp 1k
vinn inn_s 0 0.899
rinn inn_s inn 1k
vx x_s 0 0.9
rx1p x_s x1p 1k
rx1n x_s x1n 1k
rx2p x_s x2p 1k
rx2n x_s x2n 1k

* VCM from the string's 25 kOhm with its 10 pF of decoupling
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 25k
cvcm vcm 0 10p

xclk vdd 0 clk pd d ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db cmpclk dp dpb dn dnb clkgen
xsum vdd 0 inp inn x1p x1n x2p x2n vcm ph1d ph1db ph2 ph2b sump sumn summer
xcmp vdd 0 sump sumn cmpclk d db comparator
cw_sump sump 0 5f
cw_sumn sumn 0 5f

* a few hundred microvolts of kick must be resolved
.options reltol=1e-4
.csparam supply={vdd}
.save v(cmpclk) v(ph1d) v(sump) v(sumn) v(d)
.tran 0.1n {tclk/4 + 4*tclk} 0 0.2n

.control
run
let half = supply / 2
let cm = (v(sump) + v(sumn)) / 2
let diff = v(sump) - v(sumn)

* third decision: from the comparator clock to PH1D starting to fall (2 % below the supply), so
* the window holds the comparator's kick and none of the bottom-plate switches' own feedthrough
let start_of_fall = 0.98 * supply
meas tran tcmp when v(cmpclk)=half rise=3
meas tran tplates when v(ph1d)=start_of_fall fall=3
meas tran cm_before find cm at=tcmp
meas tran diff_before find diff at=tcmp
let cm_kick = abs(cm - cm_before)
let diff_kick = abs(diff - diff_before)
meas tran cm_kick_max max cm_kick from=tcmp to=tplates
meas tran diff_kick_max max diff_kick from=tcmp to=tplates
meas tran d_high find v(d) at=tplates
let kick_cm_mv = cm_kick_max * 1000
let kick_diff_mv = diff_kick_max * 1000
let decision_ok = d_high gt half
let plates_after_clock_ns = (tplates - tcmp) * 1e9
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "decision_ok = $&decision_ok"
echo "plates_after_clock_ns = $&plates_after_clock_ns"
.endc
