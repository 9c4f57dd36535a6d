* ota_headroom: tail headroom of both integrator OTAs at their operating point
.include $ROOT/benches/include/amp_loop.sp
.param vcmi_shift=0
.param vcmi_offset={vcmi_shift}

* supply and bias
vdd vdd 0 {vdd}
xibias vdd ibias amp_ibias

xbias vdd 0 ibias 0 vbp1 vbpc1 vbnc1 vref1 vbp2 vbpc2 vbnc2 vref2 vcmi bias

* Inputs sit at VCMI plus the shift, the difference closing the differential loop, and CMC
* is servoed so that the output common mode is 0.9 V. A servo gain of 100 converged onto the
* supply rail at ff_hot, so it is kept at 10 (0.4 mV from 0.9 V).
xota1 vdd 0 inp1 inn1 outp1 outn1 cmc1 vbp1 vbpc1 vbnc1 ota
einp1 inp1 0 vol='v(vcmi) + vcmi_offset - 0.5*(v(outp1) - v(outn1))'
einn1 inn1 0 vol='v(vcmi) + vcmi_offset + 0.5*(v(outp1) - v(outn1))'
ecmc1 cmc1 0 vol='v(vref1) + 10*(0.5*(v(outp1) + v(outn1)) - 0.9)'

xota2 vdd 0 inp2 inn2 outp2 outn2 cmc2 vbp2 vbpc2 vbnc2 ota
einp2 inp2 0 vol='v(vcmi) + vcmi_offset - 0.5*(v(outp2) - v(outn2))'
einn2 inn2 0 vol='v(vcmi) + vcmi_offset + 0.5*(v(outp2) - v(outn2))'
ecmc2 cmc2 0 vol='v(vref2) + 10*(0.5*(v(outp2) + v(outn2)) - 0.9)'

.control
op
let ota1_tail_margin_mv = 1000*(v(vdd) - v(xota1.tail) - abs(@m.xota1.xmtail.msky130_fd_pr__pfet_01v8[vdsat]))
let ota2_tail_margin_mv = 1000*(v(vdd) - v(xota2.tail) - abs(@m.xota2.xmtail.msky130_fd_pr__pfet_01v8[vdsat]))
let ota1_output_cm_mv = 500*(v(outp1) + v(outn1))
let ota2_output_cm_mv = 500*(v(outp2) + v(outn2))
print ota1_tail_margin_mv ota2_tail_margin_mv
print v(vcmi) v(inp1) v(inp2) ota1_output_cm_mv ota2_output_cm_mv v(cmc1) v(vref1) v(cmc2) v(vref2)
.endc
