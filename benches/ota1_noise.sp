* ota1_noise: first OTA input-referred noise in the integration phase (estimate from .noise)
.include $ROOT/benches/include/amp_loop.sp
.param vcmi_shift=0
.param vcmi_offset={vcmi_shift}
.options sparse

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
xota vdd_ota 0 pinp pinn xp xn cmc vbp1 vbpc1 vbnc1 ota
vgp gp pinp dc 0 ac 0
vgn gn pinn dc 0 ac 0
igp 0 pinp dc 0 ac 0
ign 0 pinn dc 0 ac 0
vprobep xp yp dc 0 ac 0
vproben xn yn dc 0 ac 0
iinjp 0 yp dc 0 ac 0
iinjn 0 yn dc 0 ac 0

* integrator 1 in phase 2: Cs1 3 pF, Ci1 6 pF per side
xsidep gn yp refp vcmi vcm vdd 0 vdd 0 amp_side cs_mf=6 ci_mf=12 tg_top=4 tg_bot=8
xsiden gp yn refn vcmi vcm vdd 0 vdd 0 amp_side cs_mf=6 ci_mf=12 tg_top=4 tg_bot=8
xcmfb vdd 0 yp yn cmc vcm vref1 0 vdd vdd 0 0 vdd cmfb
cw_cmc cmc 0 20f


* The inputs and CMC have no DC path in this phase. Each is tied through 1 GH to the level that
* the switched-capacitor circuit gives it in steady state, which sets the operating point and is
* open above 1 kHz.
egp fgp 0 vol='v(vcmi) + vcmi_offset - 0.5*(v(xp) - v(xn))'
lgp fgp gp 1e9
egn fgn 0 vol='v(vcmi) + vcmi_offset + 0.5*(v(xp) - v(xn))'
lgn fgn gn 1e9
ecmc fcmc 0 vol='v(vref1) + 0.5*(v(xp) + v(xn)) - v(vcm)'
lcmc fcmc cmc 1e9

.control
* The series source at INP refers the output noise to the OTA's own differential input.
noise v(xp, xn) vgp dec 50 200 10k
noise v(xp, xn) vgp lin 3 500k 1.5meg
let total_v2 = noise2.inoise_total^2
let white = noise3.inoise_spectrum[1]^2
let thermal_v2 = white*(10k - 200)
let flicker_v2 = total_v2 - thermal_v2
print flicker_v2 thermal_v2 total_v2
setplot noise1
wrdata noise.txt inoise_spectrum
.endc
