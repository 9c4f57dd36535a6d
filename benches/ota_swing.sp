* ota_swing: differential output swing of both integrator OTAs, from their gain against output level
.include $ROOT/benches/include/amp_loop.sp

* supply and bias
vdd vdd 0 {vdd}
xibias vdd ibias amp_ibias

xbias vdd 0 ibias 0 vbp1 vbpc1 vbnc1 vref1 vbp2 vbpc2 vbnc2 vref2 vcmi bias

* Each OTA sits in a unity differential loop around vset, which ramps across the whole output
* range, and the input difference (vset minus the output) gives the gain left at each level. A
* slow ramp in a transient stands in for a DC sweep, which needed gmin stepping at nearly every
* point. The 2 pF loads keep both loops stable in time, and CMC is servoed with a gain of 1
* (a gain of 10 oscillated) so that the output common mode stays at 0.9 V.
vset set 0 pwl(0 -1.6 1u -1.6 33u 1.6)

xota1 vdd 0 inp1 inn1 outp1 outn1 cmc1 vbp1 vbpc1 vbnc1 ota
einp1 inp1 0 vol='v(vcmi) + 0.5*(v(set) - v(outp1) + v(outn1))'
einn1 inn1 0 vol='v(vcmi) - 0.5*(v(set) - v(outp1) + v(outn1))'
ecmc1 cmc1 0 vol='v(vref1) + 0.5*(v(outp1) + v(outn1)) - 0.9'
cl1p outp1 0 2p
cl1n outn1 0 2p

xota2 vdd 0 inp2 inn2 outp2 outn2 cmc2 vbp2 vbpc2 vbnc2 ota
einp2 inp2 0 vol='v(vcmi) + 0.5*(v(set) - v(outp2) + v(outn2))'
einn2 inn2 0 vol='v(vcmi) - 0.5*(v(set) - v(outp2) + v(outn2))'
ecmc2 cmc2 0 vol='v(vref2) + 0.5*(v(outp2) + v(outn2)) - 0.9'
cl2p outp2 0 2p
cl2n outn2 0 2p

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 20n 33u 1u
let vod1 = v(outp1) - v(outn1)
let vid1 = v(inp1) - v(inn1)
let vod2 = v(outp2) - v(outn2)
let vid2 = v(inp2) - v(inn2)
let vcm1 = 0.5*(v(outp1) + v(outn1))
let vcm2 = 0.5*(v(outp2) + v(outn2))
wrdata swing.txt vod1 vid1 vod2 vid2 vcm1 vcm2
.endc
