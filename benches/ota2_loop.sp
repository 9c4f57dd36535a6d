* ota2_loop: second OTA in the integration phase, differential and common-mode loop gains
.include $ROOT/benches/include/amp_loop.sp
.param vcmi_shift=0
.param vcmi_offset={vcmi_shift}

* supplies and references
vdd vdd 0 {vdd}
vota vdd vdd_ota 0
vpd pd 0 0
vrefp refp_src 0 1.15
rrefp refp_src refp 100
vrefn refn_src 0 0.65
rrefn refn_src refn 100
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10k
xibias vdd ibias amp_ibias

xbias vdd 0 ibias pd vbp1 vbpc1 vbnc1 vref1 vbp2 vbpc2 vbnc2 vref2 vcmi bias

* OTA with probes on its pins: pinp/pinn and xp/xn on the OTA, gp/gn and yp/yn on the network
xota vdd_ota 0 pinp pinn xp xn cmc vbp2 vbpc2 vbnc2 ota
vgp gp pinp dc 0 ac 0
vgn gn pinn dc 0 ac 0
igp 0 pinp dc 0 ac 0
ign 0 pinn dc 0 ac 0
vprobep xp yp dc 0 ac 0
vproben xn yn dc 0 ac 0
iinjp 0 yp dc 0 ac 0
iinjn 0 yn dc 0 ac 0

* integrator 2 in phase 2: Cs2 0.25 pF, Ci2 1 pF per side, bottom plates on VCM
xsidep gn yp vcm vcmi vcm vdd 0 vdd 0 amp_side cs_w=11.03 cs_mf=1 ci_mf=2 tg_top=1 tg_bot=1
xsiden gp yn vcm vcmi vcm vdd 0 vdd 0 amp_side cs_w=11.03 cs_mf=1 ci_mf=2 tg_top=1 tg_bot=1
xcmfb vdd 0 yp yn cmc vcm vref2 0 vdd vdd 0 0 vdd cmfb
cw_cmc cmc 0 20f

* capacitor values at this corner, read back as node voltages
vci ci 0 {2*sw_cap_mim_ca*(15.66 + 1e6*sw_cap_mim_dw)**2}
vcs cs 0 {sw_cap_mim_ca*(11.03 + 1e6*sw_cap_mim_dw)**2}

* The inputs and CMC have no DC path in this phase. Each is tied through 1 GH to the level that
* the switched-capacitor circuit gives it in steady state, which sets the operating point and is
* open above 1 kHz.
egp fgp 0 vol='v(vcmi) + vcmi_offset - 0.5*(v(xp) - v(xn))'
lgp fgp gp 1e9
egn fgn 0 vol='v(vcmi) + vcmi_offset + 0.5*(v(xp) - v(xn))'
lgn fgn gn 1e9
ecmc fcmc 0 vol='v(vref2) + 0.5*(v(xp) + v(xn)) - v(vcm)'
lcmc fcmc cmc 1e9

.control
set wr_singlescale
set wr_vecnames
op
let tail_margin_mv = 1000*(v(vdd) - v(xota.tail) - abs(@m.xota.xmtail.msky130_fd_pr__pfet_01v8[vdsat]))
let iota_ua = 1e6*i(vota)
let cin = abs(@m.xota.xm2.msky130_fd_pr__pfet_01v8_lvt[cgg])
let feedback_caps = v(ci)/(v(ci) + v(cs) + cin + 30e-15)
print tail_margin_mv feedback_caps iota_ua
print v(vbp2) v(vbpc2) v(vbnc2) v(vref2) v(cmc) v(vcmi) v(xp) v(xn)
save v(xp) v(xn) v(yp) v(yn) v(gp) v(gn) v(pinp) v(pinn) i(vprobep) i(vproben) i(vgp) i(vgn)

* differential loop, broken at the OTA inputs
alter vgp acmag=1
alter vgn acmag=-1
ac dec 20 1k 1g
let a = (v(xp) - v(xn))/(v(pinp) - v(pinn))
let tv = -(v(gp) - v(gn))/(v(pinp) - v(pinn))
alter vgp acmag=0
alter vgn acmag=0
alter igp acmag=1
alter ign acmag=-1
ac dec 20 1k 1g
let ti = -(i(vgp) - i(vgn))/(i(vgp) - i(vgn) + 2)
alter igp acmag=0
alter ign acmag=0

* common-mode loop, broken at the OTA outputs
alter vprobep acmag=1
alter vproben acmag=1
ac dec 20 1k 1g
let tv = -(v(xp) + v(xn))/(v(yp) + v(yn))
alter vprobep acmag=0
alter vproben acmag=0
alter iinjp acmag=1
alter iinjn acmag=1
ac dec 20 1k 1g
let ti = -(i(vprobep) + i(vproben))/(i(vprobep) + i(vproben) + 2)

* Middlebrook's double injection: 1/(1 + T) = 1/(1 + Tv) + 1/(1 + Ti)
let tdm = (ac1.tv*ac2.ti - 1)/(ac1.tv + ac2.ti + 2)
let tcm = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
let a_re = real(ac1.a)
let a_im = imag(ac1.a)
let tdm_re = real(tdm)
let tdm_im = imag(tdm)
let tcm_re = real(tcm)
let tcm_im = imag(tcm)
wrdata loop.txt a_re a_im tdm_re tdm_im tcm_re tcm_im
.endc
