* Mirror-pair case: every figure of OUTP/OUTN, gp/gn and FOLDP/FOLDN within 10 % or 2 fF of its mirror
.subckt integ1 VDD VSS OUTP OUTN gp gn CK VREFP VREFN
X0 OUTP CK gn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cw0 OUTP VSS 100f
Cw1 OUTN VSS 104f
Cw2 OUTP VDD 3f
Cw3 VDD OUTN 1.5f
Cw4 OUTP gp 5f
Cw5 gn OUTN 4e-15
Cw6 gn OUTN 1.2f
Cw7 OUTP CK 1f
Cw8 OUTN ck 1.1f
Cw9 gn VREFP 4f
Cw10 gp VREFN 4.1f
Cw11 gn VSS 50f
Cw12 gp VSS 52f
Cw13 xota_foldp VSS 20f
Cw14 xota_foldn VSS 19f
Cw15 xota_foldp xota_foldn 0.5f
Cw16 gn gp 2f
.ends integ1
