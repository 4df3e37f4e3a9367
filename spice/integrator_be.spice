.subckt integrator_be x1p x1n sump sumn gatep gaten outp outn vcm c3 c2 c1 c0 clear p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd vss

* The second integrator integrates in p1 with only the summer on x2, so its
* OTA takes the hold capacitors in p1 like the first one. scale = 0.45 gives
* about 480 uA in its tail, for its own load: Ci2 and the summer in p1, the
* g bank's bottom plates in p2. In p2 it must return x2 quickly after the
* g bank's kick, and there its feedback factor is Ci2 of 0.2 pF against its
* own gates, so its input pair is narrower than the first OTA's. Its
* cascodes keep 18 bias units of the PMOS source (scale applied), which 34
* steered 4/0.5 um sink units carry with x2 near vcm.
xota gaten gatep outp outn vcm p1 p2 vbn vbnc vbp vbpc vdd vss ota scale=0.45 hold=10 pair=106 tail=85 steer=34
* Bottom plates of the OTA's CMFB capacitors, about 6 % of each. They sit on
* nodes inside xota because ota holds no estimates of its own (it is drawn
* and extracted in the first integrator).
cpar_sense xota.cmfb vss 3f
cpar_fly_p xota.fly_p_c vss 3f
cpar_fly_n xota.fly_n_c vss 3f
xbank sump sumn x1p x1n vcm c3 c2 c1 c0 p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd vss bank_c2

* CLEAR DECODE
xm_cleari_n clearb clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cleari_p clearb clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* CI2 P SIDE, 8 UNITS
* 3.385 um square units, 25 fF each with the edge term, as in the c2 bank
xc_ip0 sump outp sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_ip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_ip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_ip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_ip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_ip5 sump outp sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_ip6 sump outp sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_ip7 sump outp sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
* Ci2 bottom plates on the output, about 6 %
cb_ip outp vss 12f
* CLEAR switch, only needs to discharge Ci2 within a clock
xm_clrp_n sump clear outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_clrp_p sump clearb outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CI2 N SIDE, 8 UNITS
xc_in0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_in1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_in2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_in3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_in4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_in5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_in6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_in7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
* Ci2 bottom plates on the output, about 6 %
cb_in outn vss 12f
xm_clrn_n sumn clear outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_clrn_p sumn clearb outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* WIRING
* summing nodes about 15 fF each, outputs about 25 fF each (x2 runs to the
* g bank and the summer)
* In p2 a small G leaves x2 lightly loaded, so each output carries a fixed
* 100 fF for phase margin; 400 fF slowed x2's return after the g bank's kick.
xc_load_p outp vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
xc_load_n outn vss sky130_fd_pr__cap_mim_m3_1 w=7 l=7
cw_sump sump vss 15f
cw_sumn sumn vss 15f
cw_outp outp vss 25f
cw_outn outn vss 25f

.ends integrator_be
