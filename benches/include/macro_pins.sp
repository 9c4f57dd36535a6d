* Pin drive of the modulator macro: references, input, bias current and clock

* A reltol of 3e-3 keeps the whole-modulator runs inside the CI budget. At tt, 0.25 FS, the
* sinc2 mean moved by 1.2e-4 FS against the default 1e-3, which is 0.6 % of the dc_mean limit.
.options reltol=3e-3

.param tclk=390.625n
.param vcm_in=0.9
.param fs=0.5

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

* bias current from a PMOS mirror on the macro's supply
* The reference branch sits on vbref, which each bench sets equal to vdd, so its
* 10 uA stays out of the macro's supply current while the mirror output counts.
ibref bgate 0 10u
xbref bgate bgate vbref vbref sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbout ibias bgate vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* clock, 1 ns edges through 50 Ohm
vclk_src clk_s 0 pulse(0 {vdd} {tclk/4} 1n 1n {tclk/2-1n} {tclk})
rclk clk_s clk 50
