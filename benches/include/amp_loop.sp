* Fixtures for the OTA benches

* static transmission gate of low-Vt devices
.subckt amp_tg a b on off vdd vss wn=1 wp=1
xn a on b vss sky130_fd_pr__nfet_01v8_lvt L=0.15 W={wn} nf=1 ad={0.29*wn} as={0.29*wn} pd={2*(wn+0.29)} ps={2*(wn+0.29)}
xp a off b vdd sky130_fd_pr__pfet_01v8_lvt L=0.35 W={wp} nf=1 ad={0.29*wp} as={0.29*wp} pd={2*(wp+0.29)} ps={2*(wp+0.29)}
.ends

* one side of an integrator in the integration phase
* gate: OTA input, out: load side of the output, drive: bottom-plate source, vcmi, vcm
* cs and ci are cap_mim_m3_1 arrays of square units
.subckt amp_side gate out drive vcmi vcm vdd vss hi lo cs_w=15.66 cs_mf=6 ci_w=15.66 ci_mf=12 tg_top=4 tg_bot=8
xcs top bot sky130_fd_pr__cap_mim_m3_1 W={cs_w} L={cs_w} MF={cs_mf} m={cs_mf}
xci gate out sky130_fd_pr__cap_mim_m3_1 W={ci_w} L={ci_w} MF={ci_mf} m={ci_mf}

* switches at their phase-2 levels
xtop top gate hi lo vdd vss amp_tg wn={tg_top} wp={tg_top}
xbot bot drive hi lo vdd vss amp_tg wn={tg_bot} wp={tg_bot}
xsample top vcmi lo hi vdd vss amp_tg wn={tg_top} wp={tg_top}
xinput bot vcm lo hi vdd vss amp_tg wn={tg_bot} wp={tg_bot}
xreset gate vcmi lo hi vdd vss amp_tg wn=1 wp=1

* next-stage sampling switches, open in phase 2
xnext out vcm lo hi vdd vss amp_tg wn=1 wp=1
xsummer out vcm lo hi vdd vss amp_tg wn=0.42 wp=0.42

cw_gate gate vss 30f
cw_out out vss 60f
.ends

* bias current from a PMOS mirror on the supply
.subckt amp_ibias vdd ibias
iref ref 0 10u
xref ref ref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xout ibias ref vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=2 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
.ends
