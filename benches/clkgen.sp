* Clock generator timing and supply current with its switch loads
.include $ROOT/benches/include/net_clkload.sp

.param period=390.625n

* supplies: the generator alone on vdd
vdd vdd 0 {vdd}
vddl vddl 0 {vdd}
vmid vmid 0 0.9
vlow vlow 0 0.3
vhalf half 0 {vdd/2}

* clock, power-down and decision, each through 100 Ohm
vclk clks 0 pulse(0 {vdd} 0 1n 1n {period/2-1n} {period})
rclk clks clk 100
vpd pds 0 pwl(0 {vdd} {5.2*period} {vdd} {5.2*period+1n} 0)
rpd pds pd 100
vd ds 0 pulse(0 {vdd} {period/2+2n} 1n 1n {period-1n} {2*period})
rd ds d 100

xclk vdd 0 clk pd d ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db cmpclk dp dpb dn dnb clkgen
xload vddl 0 ph1 ph1b ph1d ph1db ph2 ph2b ph2d ph2db cmpclk dp dpb dn dnb vmid vlow net_clkload

.save v(half) i(vdd) v(ph1) v(ph1b) v(ph1d) v(ph1db) v(ph2) v(ph2b) v(ph2d) v(ph2db)
+ v(cmpclk) v(dp) v(dpb) v(dn) v(dnb) v(pd)

.control
tran 0.2n 5156.25n
let vh = v(half)[0]
let t = 390.625e-9

* power-down leakage over three whole clocks, running current over four
let t2 = t * 2
let t5 = t * 5
let t8 = t * 8
let t12 = t * 12
meas tran ipd avg i(vdd) from=$&t2 to=$&t5
meas tran irun avg i(vdd) from=$&t8 to=$&t12
let ilk_pd_na = -ipd * 1e9

* every switch drive stays low in power-down while CLK runs
let pd_high = 0
foreach node ph1 ph2 ph1d ph2d cmpclk dp dn
  meas tran vpeak max v($node) from=$&t2 to=$&t5
  if vpeak > pd_high
    let pd_high = vpeak
  end
end
let pd_high_v = pd_high + 0
let iavg_ua = -irun * 1e6

* phase 1 off, phase 2 on (clock 10, falling CLK)
let ta = t * 10.25
meas tran t1f when v(ph1)=$&vh fall=1 td=$&ta
meas tran t1br when v(ph1b)=$&vh rise=1 td=$&ta
meas tran t1df when v(ph1d)=$&vh fall=1 td=$&ta
meas tran t1dbr when v(ph1db)=$&vh rise=1 td=$&ta
meas tran t2r when v(ph2)=$&vh rise=1 td=$&ta
meas tran t2bf when v(ph2b)=$&vh fall=1 td=$&ta

* phase 2 off, phase 1 on (clock 11, rising CLK)
let tb = t * 10.75
meas tran t2f when v(ph2)=$&vh fall=1 td=$&tb
meas tran t2br when v(ph2b)=$&vh rise=1 td=$&tb
meas tran t2df when v(ph2d)=$&vh fall=1 td=$&tb
meas tran t2dbr when v(ph2db)=$&vh rise=1 td=$&tb
meas tran t1r when v(ph1)=$&vh rise=1 td=$&tb
meas tran t1bf when v(ph1b)=$&vh fall=1 td=$&tb

* DAC drive, D high in clock 10 and low in clock 11
meas tran tdpf when v(dp)=$&vh fall=1 td=$&tb
meas tran tdpbr when v(dpb)=$&vh rise=1 td=$&tb
meas tran tdnf when v(dn)=$&vh fall=1 td=$&tb
meas tran tdnbr when v(dnb)=$&vh rise=1 td=$&tb
let tc = t * 11.75
meas tran t1r2 when v(ph1)=$&vh rise=1 td=$&tc
meas tran t1bf2 when v(ph1b)=$&vh fall=1 td=$&tc

* comparator clock around phase 1
meas tran tcr when v(cmpclk)=$&vh rise=1 td=$&ta
meas tran tcf when v(cmpclk)=$&vh fall=1 td=$&tb

let off1 = max(t1f, t1br)
let on2 = min(t2r, t2bf)
let off2 = max(t2f, t2br)
let on1 = min(t1r, t1bf)
let nov_fall = on2 - off1
let nov_rise = on1 - off2
let nonoverlap_ns = min(nov_fall, nov_rise) * 1e9
let nonoverlap_max_ns = max(nov_fall, nov_rise) * 1e9

let delay1 = max(t1df, t1dbr) - off1
let delay2 = max(t2df, t2dbr) - off2
let delay_ns = max(delay1, delay2) * 1e9
let delay_min_ns = min(delay1, delay2) * 1e9

* delayed phases and DAC drive open before the other phase closes in
let gap1 = on2 - max(t1df, t1dbr)
let gap2 = on1 - max(t2df, t2dbr)
let on1b = min(t1r2, t1bf2)
let gapd1 = on1 - max(tdpf, tdpbr)
let gapd2 = on1b - max(tdnf, tdnbr)
let gap_delayed_ns = min(min(gap1, gap2), min(gapd1, gapd2)) * 1e9
let cmpclk_after_ph1_ns = (tcr - t1f) * 1e9
let cmpclk_before_ph1_ns = (t1r - tcf) * 1e9

echo "nonoverlap_ns = $&nonoverlap_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"
echo "delay_ns = $&delay_ns"
echo "delay_min_ns = $&delay_min_ns"
echo "gap_delayed_ns = $&gap_delayed_ns"
echo "cmpclk_after_ph1_ns = $&cmpclk_after_ph1_ns"
echo "pd_high_v = $&pd_high_v"
echo "ilk_pd_na = $&ilk_pd_na"
echo "iavg_ua = $&iavg_ua"
.endc
