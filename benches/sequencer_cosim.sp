* sequencer alone: wake-up counts, restart on a short PD pulse, no unknown outputs

.include $ROOT/spice/sequencer.spice

vdd vdd 0 {vdd}
vss vss 0 0

* clock and power-down through 50 Ohm with 1 ns edges
vclk clk_src vss PULSE(0 {vdd} 100n 1n 1n 194.3125n 390.625n)
rclk clk_src clk 50
vpd pd_src vss PWL(0 {vdd} 2u {vdd} 2.001u 0 20u 0 20.001u {vdd} 23u {vdd} 23.001u 0
+ 31u 0 31.001u {vdd} 31.02u {vdd} 31.021u 0)
rpd pd_src pd 50

xseq vdd vss clk pd rst rstb pre preb ready sequencer

* integrator switch gates as load
crst rst vss 200f
crstb rstb vss 200f
cpre pre vss 100f
cpreb preb vss 100f
cready ready vss 50f

.csparam supply={vdd}
.save v(clk) v(pd) v(rst) v(rstb) v(pre) v(preb) v(ready) v(xseq.rst_l) v(xseq.pre_l) v(xseq.ready_l)
.tran 0.5n 46u

.control
run
let half = supply / 2

* first release: PD falls at 2 us
meas tran release1 when v(pd)=half fall=1
meas tran pre1 when v(pre)=half fall=1
meas tran rst1 when v(rst)=half fall=1
meas tran ready1 when v(ready)=half rise=1
let pre_us = (pre1 - release1) * 1e6
let rst_us = (rst1 - release1) * 1e6
let ready_us = (ready1 - release1) * 1e6
let period = 390.625n
let pre_clocks = (pre1 - release1) / period
let rst_clocks = (rst1 - release1) / period
let ready_clocks = (ready1 - release1) / period
print pre_us rst_us ready_us pre_clocks rst_clocks ready_clocks

* complements
meas tran preb1 when v(preb)=half rise=1
meas tran rstb1 when v(rstb)=half rise=1
let complement_skew_ns = max(abs(preb1 - pre1), abs(rstb1 - rst1)) * 1e9
print complement_skew_ns

* second cycle: release at 23 us, a 20 ns PD pulse at 31 us between PRE and RST release
meas tran release3 when v(pd)=half fall=3
meas tran ready2 when v(ready)=half rise=2
meas tran pre_pulse find v(pre) at=31.015u
meas tran rst_pulse find v(rst) at=31.015u
meas tran ready_pulse find v(ready) at=31.015u
meas tran pre_before find v(pre) at=30.9u
let ready_restart_us = (ready2 - release3) * 1e6
let restart_ok = (pre_pulse gt 0.9 * supply) and (rst_pulse gt 0.9 * supply) and (ready_pulse lt 0.1 * supply) and (abs(ready2 - release3 - (ready1 - release1)) lt period) and (pre_before lt 0.1 * supply)
print ready_restart_us restart_ok

* unknown outputs: time spent at the bridges' undefined level (half the supply) after PD
let band_rst = (v(xseq.rst_l) gt 0.4 * supply) and (v(xseq.rst_l) lt 0.6 * supply)
let band_pre = (v(xseq.pre_l) gt 0.4 * supply) and (v(xseq.pre_l) lt 0.6 * supply)
let band_ready = (v(xseq.ready_l) gt 0.4 * supply) and (v(xseq.ready_l) lt 0.6 * supply)
let band = band_rst + band_pre + band_ready
meas tran unknown_time integ band from=5n to=46u
let unknown_ns = unknown_time * 1e9
let unknowns = unknown_ns gt 1
print unknown_ns unknowns
.endc
