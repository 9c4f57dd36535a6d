* comparator: input offset, then +1 mV and -1 mV about it from the summer's impedance, in alternate clocks and then in pairs

vdd vdd 0 {vdd}
vss vss 0 0

* clock through 50 Ohm, 1 ns edges; evaluation k starts at 100 ns + k T
vclk clk_src vss PULSE(0 {vdd} 100n 1n 1n 194.3125n 390.625n)
rclk clk_src clk 50

* input moves 20 ns after a falling edge: + - + - + - + - then + + - - + + - -
vsp sp vss PWL(0n 0.9005 315.312n 0.9005 316.312n 0.8995 705.938n 0.8995 706.938n 0.9005
+ 1096.56n 0.9005 1097.56n 0.8995 1487.19n 0.8995 1488.19n 0.9005 1877.81n 0.9005 1878.81n 0.8995
+ 2268.44n 0.8995 2269.44n 0.9005 2659.06n 0.9005 2660.06n 0.8995 3049.69n 0.8995 3050.69n 0.9005
+ 3830.94n 0.9005 3831.94n 0.8995 4612.19n 0.8995 4613.19n 0.9005 5393.44n 0.9005 5394.44n 0.8995)
vsn sn vss PWL(0n 0.8995 315.312n 0.8995 316.312n 0.9005 705.938n 0.9005 706.938n 0.8995
+ 1096.56n 0.8995 1097.56n 0.9005 1487.19n 0.9005 1488.19n 0.8995 1877.81n 0.8995 1878.81n 0.9005
+ 2268.44n 0.9005 2269.44n 0.8995 2659.06n 0.8995 2660.06n 0.9005 3049.69n 0.9005 3050.69n 0.8995
+ 3830.94n 0.8995 3831.94n 0.9005 4612.19n 0.9005 4613.19n 0.8995 5393.44n 0.8995 5394.44n 0.9005)

* offset search, then the offset during the timed decisions
voffp spo sp 0
voffn sno sn 0

* summer: 0.65 pF per side behind its 12 kOhm switch (8 ns)
rsp spo inp 12k
rsn sno inn 12k
csp inp vss 0.65p
csn inn vss 0.65p

xcmp vdd vss inp inn clk q qb comparator

* clock generator's D input and the DOUT buffer
cq q vss 10f
cqb qb vss 10f

* a 1 mV decision needs node accuracy well below 1 mV
.options reltol=1e-5
.csparam supply={vdd}
.save v(xcmp.clk_late) v(xcmp.tail) v(clk) v(q) v(qb) v(inp) v(inn) v(spo) v(sno) i(vdd)
.tran 0.1n 6.4u 0 0.5n

.control
* Input offset by bisection over +/-64 mV in 12 single decisions, each a fresh run with the
* +1 mV of the first pulse level plus the search voltage. Each trial's plot is dropped after its
* decision, since vectors live in their own plot.
let low = -64m
let high = 64m
let step = 0
set base_plot = $curplot
while step lt 12
  let trial = (low + high) / 2
  let trial_p = trial / 2
  let trial_n = -trial / 2
  alter voffp dc = $&trial_p
  alter voffn dc = $&trial_n
  tran 0.1n 220n 0 0.5n
  meas tran q_trial find v(q) at=200n
  set decision = "$&q_trial"
  set trial_plot = $curplot
  setplot $base_plot
  destroy $trial_plot
  let q_decision = $decision
  if q_decision gt supply / 2
    let high = trial
  else
    let low = trial
  end
  let step = step + 1
end
let offset = (low + high) / 2 + 1m
let offset_signed_mv = offset * 1e3
let offset_mv = abs(offset_signed_mv)

* the timed decisions are taken 1 mV either side of the offset, so every sample can run them
let offset_p = offset / 2
let offset_n = -offset / 2
alter voffp dc = $&offset_p
alter voffn dc = $&offset_n
run
let period = 390.625n
let qd = v(q) - v(qb)
let settled = 0.8 * supply
let settled_low = -0.8 * supply
let half = supply / 2
let kick = (v(inp) - v(inn)) - (v(spo) - v(sno))
let kick_cm = (v(inp) + v(inn) - v(spo) - v(sno)) / 2
let errors = 0
let worst = 0
let kickback = 0
let kickback_cm = 0
let tail_low = supply
let tail_high = 0

* a new decision is timed from CLK at half supply to Q/QB settling; a repeated one must hold
* without a glitch. Kickback is taken from the rising to 15 ns past the falling CLK edge, short
* of the next input step.
let k = 1
while k le 15
  let clock_index = k + 1
  meas tran edge when v(clk)=$&half rise=$&clock_index
  let probe = edge + 100n
  let window_end = edge + 50n
  let kick_start = edge - 1n
  let kick_end = edge + period / 2 + 15n
  meas tran kick_max max kick from=$&kick_start to=$&kick_end
  meas tran kick_min min kick from=$&kick_start to=$&kick_end
  meas tran kick_cm_max max kick_cm from=$&kick_start to=$&kick_end
  meas tran kick_cm_min min kick_cm from=$&kick_start to=$&kick_end
  let kickback = max(kickback, max(abs(kick_max), abs(kick_min)))
  let kickback_cm = max(kickback_cm, max(abs(kick_cm_max), abs(kick_cm_min)))
  let sign = 1 - 2 * (k % 2)
  let previous = 1 - 2 * ((k - 1) % 2)
  if k ge 8
    let sign = 1 - 2 * (floor((k - 8) / 2) % 2)
  end
  if k ge 9
    let previous = 1 - 2 * (floor((k - 9) / 2) % 2)
  end
  let held = edge - 5n

  * the latch's tail node just before its clock rises: the state each decision starts from
  meas tran latch_edge when v(xcmp.clk_late)=$&half rise=$&clock_index
  let tail_probe = latch_edge - 0.2n
  meas tran tail_start find v(xcmp.tail) at=$&tail_probe
  let tail_low = min(tail_low, tail_start)
  let tail_high = max(tail_high, tail_start)
  meas tran q_probe find v(q) at=$&probe
  meas tran q_held find v(q) at=$&held
  let errors = errors + ((sign gt 0) and (q_probe lt half)) + ((sign lt 0) and (q_probe gt half))
  let errors = errors + ((previous gt 0) and (q_held lt half)) + ((previous lt 0) and (q_held gt half))
  if sign = previous
    meas tran qd_min min qd from=$&edge to=$&window_end
    meas tran qd_max max qd from=$&edge to=$&window_end
    let errors = errors + ((sign gt 0) and (qd_min lt settled)) + ((sign lt 0) and (qd_max gt settled_low))
  else
    if sign gt 0
      meas tran t_settle when qd=$&settled rise=1 td=$&edge
    else
      meas tran t_settle when qd=$&settled_low fall=1 td=$&edge
    end
    let delay = t_settle - edge
    if delay gt worst
      let worst = delay
    end
  end
  let k = k + 1
end
let decision_ns = worst * 1e9

let kickback_mv = kickback * 1e3
let tail_spread_mv = (tail_high - tail_low) * 1e3
let kickback_cm_mv = kickback_cm * 1e3

* supply current over 8 whole clocks of alternate decisions
let start = 100n + 1 * period
let stop = 100n + 9 * period
meas tran i_supply avg i(vdd) from=$&start to=$&stop
let iavg_ua = -i_supply * 1e6

print decision_ns errors iavg_ua kickback_mv kickback_cm_mv offset_mv offset_signed_mv tail_spread_mv
.endc
