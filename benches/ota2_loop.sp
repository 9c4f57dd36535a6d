* ota2_loop: second integrator held in the integration phase, OTA gain and loop gains
.include $ROOT/spice/switches.spice
.include $ROOT/spice/integ2.spice
.include $ROOT/benches/include/amp_loop.sp

* supplies and references
vdd vdd 0 {vdd}
vint vdd vdd_int 0
vvcm vcm_src 0 0.9
rvcm vcm_src vcm 10k
vx1p x1p 0 0.9
vx1n x1n 0 0.9
xibias vdd ibias amp_ibias

xbias vdd 0 ibias 0 vbp1 vbpc1 vbnc1 vref1 vbp2 vbpc2 vbnc2 vref2 vcmi bias

* phase 2: PH2 and PH2D on, PH1, PH1D, RST and PRE off
xint2 vdd_int 0 x1p x1n vcm vcmi 0 vdd 0 vdd vdd 0 vdd 0
+ 0 vdd 0 vdd vbp2 vbpc2 vbnc2 vref2 outp outn integ2

* next stage in phase 2: the summer's Cf2 branch, open
xsum vdd 0 vcm vcm x1p x1n outp outn vcm 0 vdd vdd 0 sump sumn summer
cw_x2p outp 0 15f
cw_x2n outn 0 15f

* capacitor values at this corner, read back as node voltages
vci ci 0 {4*sw_cap_mim_ca*(11.03 + 1e6*sw_cap_mim_dw)**2}
vcs cs 0 {sw_cap_mim_ca*(11.03 + 1e6*sw_cap_mim_dw)**2}

* A copy of the OTA at the same operating point gives the input capacitance, because the
* devices inside the integrator are renumbered once it is extracted.
xcopy vdd 0 copyp copyn copyop copyon copycmc vbp2 vbpc2 vbnc2 ota
ecopyp copyp 0 vol='v(vcmi) - 0.5*(v(copyop) - v(copyon))'
ecopyn copyn 0 vol='v(vcmi) + 0.5*(v(copyop) - v(copyon))'
ecopycmc copycmc 0 vol='v(vref2) + 10*(0.5*(v(copyop) + v(copyon)) - 0.9)'

* The OTA inputs and CMC float in phase 2. Each is tied through 1 GH to the level that the
* switched-capacitor circuit gives it in steady state, which sets the operating point and is
* open above 1 kHz. Note that ngspice makes a new node of a misspelt inner name without a
* warning; the measurement then finds no negative-feedback loop and fails.
egp fgp 0 vol='v(vcmi) - 0.5*(v(outp) - v(outn))'
lgp fgp xint2.gp 1e9
egn fgn 0 vol='v(vcmi) + 0.5*(v(outp) - v(outn))'
lgn fgn xint2.gn 1e9
* CMC's tie stops at ground. Below it the CMFB's precharge switch turns on and joins CMC to
* OUTP, which gives a second operating point with the outputs and VREF below ground (ss_cold).
ecmc fcmc 0 vol='max(0, v(vref2) + 0.5*(v(outp) + v(outn)) - v(vcm))'
lcmc fcmc xint2.cmc 1e9

* injection points
igp 0 xint2.gp dc 0 ac 0
ign 0 xint2.gn dc 0 ac 0
icmc 0 xint2.cmc dc 0 ac 0
ioutp 0 outp dc 0 ac 0
ioutn 0 outn dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
op
let iota_ua = 1e6*i(vint)
let output_cm_mv = 500*(v(outp) + v(outn))
let input_cm_mv = 500*(v(xint2.gp) + v(xint2.gn))
let vcmi_mv = 1000*v(vcmi)
let copy_output_cm_mv = 500*(v(copyop) + v(copyon))
let cin = abs(@m.xcopy.xm2.msky130_fd_pr__pfet_01v8_lvt[cgg])
* about 30 fF of switch junctions and wiring on each OTA input
let feedback_caps = v(ci)/(v(ci) + v(cs) + cin + 30e-15)
print iota_ua feedback_caps output_cm_mv input_cm_mv vcmi_mv copy_output_cm_mv
save v(outp) v(outn) v(xint2.gp) v(xint2.gn) v(xint2.cmc)

* Each run injects a unit current at one port and reads the voltages of both, which gives the
* impedance matrix at the OTA's inputs and outputs without breaking a wire. Differential ports
* are (v(p) - v(n), 1 into p and 1 out of n), common-mode ports (v(cmc), 1 in) and
* ((v(outp) + v(outn))/2, 1/2 into each). dsm_measure.loop takes the loop gain from these as
* the return ratio of the OTA's own transadmittance.
alter igp acmag=1
alter ign acmag=-1
ac dec 20 1k 1g
let dm_gg = v(xint2.gp) - v(xint2.gn)
let dm_og = v(outp) - v(outn)
alter igp acmag=0
alter ign acmag=0

alter ioutp acmag=1
alter ioutn acmag=-1
ac dec 20 1k 1g
let dm_go = v(xint2.gp) - v(xint2.gn)
let dm_oo = v(outp) - v(outn)
alter ioutp acmag=0
alter ioutn acmag=0

alter icmc acmag=1
ac dec 20 1k 1g
let cm_cc = v(xint2.cmc)
let cm_oc = 0.5*(v(outp) + v(outn))
alter icmc acmag=0

alter ioutp acmag=0.5
alter ioutn acmag=0.5
ac dec 20 1k 1g
let cm_co = v(xint2.cmc)
let cm_oo = 0.5*(v(outp) + v(outn))

let dm_gg = ac1.dm_gg
let dm_og = ac1.dm_og
let dm_go = ac2.dm_go
let dm_oo = ac2.dm_oo
let cm_cc = ac3.cm_cc
let cm_oc = ac3.cm_oc
let feedback_caps = op1.feedback_caps + 0*real(frequency)
wrdata loop.txt dm_gg dm_og dm_go dm_oo cm_cc cm_oc cm_co cm_oo feedback_caps
.endc
