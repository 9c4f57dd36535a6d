* summer_kick: comparator kickback on the summer's top plates and its deadline against PH1D

.param tclk=390.625n
.include $ROOT/spice/switches.spice

vdd vdd 0 {vdd}

* clock, 1 ns edges through 50 Ohm; power-down held low
vclk_src clk_s 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 50
vpd pd 0 0

* The input changes sign in the middle of every phase 2, while the bottom plates sit at VCM, so
* decision k sees the sign (-1)^k. The gain to the top plates is Cu over all of their capacitance,
* 50 fF over 13 units and about 35 fF of switch, wiring and comparator gate (0.073 at tt), so
* 13.7 mV differential puts about 1 mV on the comparator.
vinp inp_s 0 pulse(0.89315 0.90685 {tclk} 1n 1n {tclk-1n} {2*tclk})
rinp inp_s inp 1k
vinn inn_s 0 pulse(0.90685 0.89315 {tclk} 1n 1n {tclk-1n} {2*tclk})
rinn inn_s inn 1k

* integrator outputs at VCM through 1 kOhm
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
.csparam period={tclk}
.save v(cmpclk) v(ph1d) v(sump) v(sumn) v(d) v(xcmp.xp) v(xcmp.xn)
.tran 0.1n {tclk/4 + 8*tclk} 0 0.2n

.control
run
let half = supply / 2
let cm = (v(sump) + v(sumn)) / 2
let diff = v(sump) - v(sumn)
let latch_split = abs(v(xcmp.xp) - v(xcmp.xn))
let start_of_fall = 0.98 * supply

let kick_cm = 0
let kick_diff = 0
let split_worst = 0
let margin_worst = period
let plates_first = period
let input_low = supply
let input_high = 0
let wrong_decisions = 0

* Decisions 3 to 8, three of each sign, after the start-up clocks. Each runs from the comparator
* clock to PH1D starting to fall (2 % below the supply), where the bottom plates open. The kick
* window ends there too, so it holds the comparator's kick and none of the bottom-plate
* switches' own feedthrough. The split is the regenerating pair (xp, xn) half a supply apart.
let k = 3
while k le 8
  let sign = 1 - 2 * (k % 2)
  meas tran tcmp when v(cmpclk)=$&half rise=$&k
  meas tran tplates when v(ph1d)=$&start_of_fall fall=1 td=$&tcmp
  meas tran tsplit when latch_split=$&half rise=1 td=$&tcmp

  meas tran cm_before find cm at=$&tcmp
  meas tran diff_before find diff at=$&tcmp
  let cm_moved = abs(cm - cm_before)
  let diff_moved = abs(diff - diff_before)
  meas tran cm_kick_max max cm_moved from=$&tcmp to=$&tplates
  meas tran diff_kick_max max diff_moved from=$&tcmp to=$&tplates
  let kick_cm = max(kick_cm, cm_kick_max)
  let kick_diff = max(kick_diff, diff_kick_max)

  let split_worst = max(split_worst, tsplit - tcmp)
  let margin_worst = min(margin_worst, tplates - tsplit)
  let plates_first = min(plates_first, tplates - tcmp)
  let input_low = min(input_low, abs(diff_before))
  let input_high = max(input_high, abs(diff_before))

  * D as the DAC takes it in the following phase 2
  let probe = tcmp + period / 4
  meas tran d_probe find v(d) at=$&probe
  let wrong_high = (sign gt 0) and (d_probe lt half)
  let wrong_low = (sign lt 0) and (d_probe gt half)
  let wrong_decisions = wrong_decisions + wrong_high + wrong_low
  let k = k + 1
end

let kick_cm_mv = kick_cm * 1000
let kick_diff_mv = kick_diff * 1000
let split_ns = split_worst * 1e9
let deadline_margin_ns = margin_worst * 1e9
let plates_after_clock_ns = plates_first * 1e9
let input_min_mv = input_low * 1000
let input_max_mv = input_high * 1000
echo "kick_cm_mv = $&kick_cm_mv"
echo "kick_diff_mv = $&kick_diff_mv"
echo "split_ns = $&split_ns"
echo "deadline_margin_ns = $&deadline_margin_ns"
echo "wrong_decisions = $&wrong_decisions"
echo "plates_after_clock_ns = $&plates_after_clock_ns"
echo "input_min_mv = $&input_min_mv"
echo "input_max_mv = $&input_max_mv"
.endc
