* integ_slew: the largest charge transfer of each integrator, for the output slew rate
.include $ROOT/spice/switches.spice
.include $ROOT/spice/integ1.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/benches/include/amp_loop.sp

* supplies and references
vdd vdd 0 {vdd}
vinp inp 0 0.9
vinn inn 0 0.9
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10k
xibias vdd ibias amp_ibias

xbias vdd 0 ibias 0 vbp1 vbpc1 vbnc1 vref1 vbp2 vbpc2 vbnc2 vref2 vcmi bias

* Integrator 1 is held in phase 2 with D high, so its Cs1 bottom plates sit on the references.
* At 20 ns the references step apart by 0.375 V a side, which moves the same charge as a
* transfer of u - v = 1.5 FS and steps x1 by 0.75 FS, the largest step of the loop.
vrefp refp_src 0 pwl(0 1.15 20n 1.15 21n 1.525)
rrefp refp_src refp 100
vrefn refn_src 0 pwl(0 0.65 20n 0.65 21n 0.275)
rrefn refn_src refn 100
xint1 vdd 0 inp inn refp refn vcm vcmi 0 vdd 0 vdd vdd 0 vdd 0
+ vdd 0 0 vdd 0 vdd 0 vdd vbp1 vbpc1 vbnc1 vref1 x1p x1n integ1

* next stage in phase 2: integ2's sampling switches and the summer's Cf1 branch, both open
xnextp x1p vcm 0 vdd vdd 0 tg_min
xnextn x1n vcm 0 vdd vdd 0 tg_min
cw_x1p x1p 0 20f
cw_x1n x1n 0 20f

* Integrator 2 samples 0.8 V (1.6 FS) in phase 1 and transfers it in phase 2 from 28 ns, a
* step of 0.4 FS in x2, about twice the largest step of the loop.
vx1p s1p 0 1.3
vx1n s1n 0 0.5
vph1 ph1 0 pwl(0 {vdd} 20n {vdd} 21n 0)
vph1b ph1b 0 pwl(0 0 20n 0 21n {vdd})
vph1d ph1d 0 pwl(0 {vdd} 24n {vdd} 25n 0)
vph1db ph1db 0 pwl(0 0 24n 0 25n {vdd})
vph2 ph2 0 pwl(0 0 28n 0 29n {vdd})
vph2b ph2b 0 pwl(0 {vdd} 28n {vdd} 29n 0)
xint2 vdd 0 s1p s1n vcm vcmi ph1 ph1b ph1d ph1db ph2 ph2b ph2 ph2b
+ 0 vdd 0 vdd vbp2 vbpc2 vbnc2 vref2 x2p x2n integ2

* next stage: the summer's Cf2 branch, open in phase 2
xsum vdd 0 inp inn x1p x1n x2p x2n vcm 0 vdd vdd 0 sump sumn summer
cw_x2p x2p 0 15f
cw_x2n x2n 0 15f

* The OTA inputs and CMC have no DC path. Each is tied to its steady-state level through
* 1 GOhm, which sets the operating point against the switches' leakage and holds a few
* picofarads for milliseconds.
eg1p fg1p 0 vol='v(vcmi) - 0.5*(v(x1p) - v(x1n))'
rg1p fg1p xint1.gp 1e9
eg1n fg1n 0 vol='v(vcmi) + 0.5*(v(x1p) - v(x1n))'
rg1n fg1n xint1.gn 1e9
ec1 fc1 0 vol='v(vref1) + 0.5*(v(x1p) + v(x1n)) - v(vcm)'
rc1 fc1 xint1.cmc 1e9
eg2p fg2p 0 vol='v(vcmi) - 0.5*(v(x2p) - v(x2n))'
rg2p fg2p xint2.gp 1e9
eg2n fg2n 0 vol='v(vcmi) + 0.5*(v(x2p) - v(x2n))'
rg2n fg2n xint2.gn 1e9
ec2 fc2 0 vol='v(vref2) + 0.5*(v(x2p) + v(x2n)) - v(vcm)'
rc2 fc2 xint2.cmc 1e9

* MIM capacitance per area and edge bias at this corner, read back as node voltages
vmimca mimca 0 {sw_cap_mim_ca*1e15}
vmimdw mimdw 0 {sw_cap_mim_dw*1e6}

.control
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(x1p) v(x1n) v(x2p) v(x2n) v(mimca) v(mimdw)
tran 0.05n 180n
let mim_ca_ff_um2 = v(mimca)[0]
let mim_dw_um = v(mimdw)[0]
let ota1_offset_mv = 1000*(v(x1p)[0] - v(x1n)[0])
print mim_ca_ff_um2 mim_dw_um ota1_offset_mv
let vod1 = v(x1p) - v(x1n)
let vod2 = v(x2p) - v(x2n)
wrdata slew.txt vod1 vod2
.endc
