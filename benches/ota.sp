OTA loop gain of both integrators in their integrating and holding phases
* Method: each case holds the phase pins at DC so every switch sits in that
* phase's state, and breaks the differential loop at the OTA gates with a
* series AC source (voltage injection). The gate side is an OTA input, about
* 60 fF against 0.6 to 2.5 pF on the summing side, so the injection error is
* a few percent in magnitude and negligible in phase. 1 GH inductors from each
* output to its summing node set the DC point and are open at AC, and a
* clamped common-mode servo reaches cmfb through another 1 GH inductor for the
* operating point only. T = -v(summing, diff)/v(gate, diff), and the OTA gain
* is v(out, diff)/v(gate, diff) at 1 kHz. The integrator netlists cannot be
* broken from outside, so each case rebuilds its integrator from the OTA and
* bank cells and from unit cells, with the same switches and estimated
* parasitics as spice/integrator_fe.spice and spice/integrator_be.spice.

* SUPPLIES
vdd vdd 0 {vdd}
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 20
cvcm vcm 0 10p
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
vhi hi 0 {vdd}
vlo lo 0 0

.subckt bench_fe vcm g5 g4 g3 g2 g1 g0 c3 c2 c1 c0 ph1 ph1b ph2 ph2b vbn vbnc vbp vbpc vdd
* OTA with the loop broken at its gates
xota gate_p gate_n outp outn vcm ph1 ph2 vbn vbnc vbp vbpc vdd 0 ota
vinj_p gate_p sumn dc 0 ac 0.5
vinj_n gate_n sump dc 0 ac -0.5
ldc_p outp sump 1e9
ldc_n outn sumn 1e9
* g bank, x2 from the held second integrator
xg sump sumn x2p x2n vcm g5 g4 g3 g2 g1 g0 ph1 ph1b ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ph2 ph2b 0 vdd 0 bank_g
rx2p x2p vcm 50
rx2n x2n vcm 50
* c2 bank of the second integrator on x1
xc2 besp besn outp outn vcm c3 c2 c1 c0 ph1 ph1b ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ph2 ph2b 0 vdd 0 bank_c2
rbesp besp vcm 50
rbesn besn vcm 50
* Cs1 p, bottom plate at u or vcm
xcsp0 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp1 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp2 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp3 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp4 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp5 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp6 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp7 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp8 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp9 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp10 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp11 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp12 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp13 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp14 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp15 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp16 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp17 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp18 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp19 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp20 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp21 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp22 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp23 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp24 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp25 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp26 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp27 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp28 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp29 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp30 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsp31 cstp csbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
rcsbp csbp vcm 100
cbsp csbp 0 30f
ctsp cstp 0 16f
xmstrpn cstp ph1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstrpp cstp ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmstspn cstp ph2 sump 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmstspp cstp ph2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* DAC p, 32 units, bottom plates on the references
xcdp0 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp1 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp2 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp3 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp4 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp5 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp6 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp7 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp8 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp9 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp10 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp11 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp12 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp13 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp14 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp15 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp16 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp17 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp18 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp19 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp20 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp21 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp22 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp23 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp24 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp25 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp26 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp27 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp28 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp29 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp30 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdp31 dtp dbp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
rdbp dbp vcm 100
cbdp dbp 0 30f
ctdp dtp 0 16f
xmdtrpn dtp ph1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdtrpp dtp ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdtspn dtp ph2 sump 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdtspp dtp ph2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Ci1 p
xcip0 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip5 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip6 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip7 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip8 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip9 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip10 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip11 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip12 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip13 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip14 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip15 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip16 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip17 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip18 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip19 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip20 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip21 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip22 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip23 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip24 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip25 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip26 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip27 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip28 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip29 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip30 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcip31 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
cbip outp 0 30f
xmclrpn sump 0 outp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmclrpp sump vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* summer x1 branch p: bottom plates on x1 in p1, top on the rest of the summing node
xcyp0 ytp ybp sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyp1 ytp ybp sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyp2 ytp ybp sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyp3 ytp ybp sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyp4 ytp ybp sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyp5 ytp ybp sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyp6 ytp ybp sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyp7 ytp ybp sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
cytp ytp vcm 0.5p
cybp ybp 0 6f
xmybxpn ybp ph1 outp 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmybxpp ybp ph1b outp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmybrpn ybp ph2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmybrpp ybp ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmytrpn ytp ph2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmytrpp ytp ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* Cs1 n, bottom plate at u or vcm
xcsn0 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn1 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn2 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn3 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn4 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn5 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn6 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn7 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn8 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn9 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn10 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn11 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn12 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn13 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn14 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn15 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn16 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn17 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn18 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn19 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn20 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn21 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn22 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn23 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn24 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn25 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn26 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn27 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn28 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn29 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn30 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcsn31 cstn csbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
rcsbn csbn vcm 100
cbsn csbn 0 30f
ctsn cstn 0 16f
xmstrnn cstn ph1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmstrnp cstn ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmstsnn cstn ph2 sumn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmstsnp cstn ph2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* DAC n, 32 units, bottom plates on the references
xcdn0 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn1 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn2 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn3 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn4 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn5 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn6 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn7 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn8 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn9 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn10 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn11 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn12 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn13 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn14 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn15 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn16 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn17 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn18 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn19 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn20 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn21 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn22 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn23 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn24 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn25 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn26 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn27 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn28 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn29 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn30 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcdn31 dtn dbn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
rdbn dbn vcm 100
cbdn dbn 0 30f
ctdn dtn 0 16f
xmdtrnn dtn ph1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmdtrnp dtn ph1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdtsnn dtn ph2 sumn 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmdtsnp dtn ph2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* Ci1 n
xcin0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin8 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin9 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin10 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin11 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin12 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin13 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin14 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin15 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin16 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin17 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin18 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin19 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin20 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin21 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin22 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin23 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin24 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin25 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin26 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin27 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin28 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin29 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin30 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xcin31 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
cbin outn 0 30f
xmclrnn sumn 0 outn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmclrnp sumn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* summer x1 branch n: bottom plates on x1 in p1, top on the rest of the summing node
xcyn0 ytn ybn sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyn1 ytn ybn sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyn2 ytn ybn sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyn3 ytn ybn sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyn4 ytn ybn sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyn5 ytn ybn sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyn6 ytn ybn sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xcyn7 ytn ybn sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
cytn ytn vcm 0.5p
cybn ybn 0 6f
xmybxnn ybn ph1 outn 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmybxnp ybn ph1b outn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmybrnn ybn ph2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmybrnp ybn ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmytrnn ytn ph2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmytrnp ytn ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* wiring as in the integrator
cw_sump sump 0 20f
cw_sumn sumn 0 20f
cw_outp outp 0 15f
cw_outn outn 0 15f
.ends bench_fe

.subckt bench_be vcm g5 g4 g3 g2 g1 g0 c3 c2 c1 c0 a4 a3 a2 a1 a0 ph1 ph1b ph2 ph2b vbn vbnc vbp vbpc vdd
xota gate_p gate_n outp outn vcm ph1 ph2 vbn vbnc vbp vbpc vdd 0 ota
xcl_p outp 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
xcl_n outn 0 sky130_fd_pr__cap_mim_m3_1 w=13.99 l=13.99
vinj_p gate_p sumn dc 0 ac 0.5
vinj_n gate_n sump dc 0 ac -0.5
ldc_p outp sump 1e9
ldc_n outn sumn 1e9
* c2 bank, x1 from the held first integrator
xc2 sump sumn x1p x1n vcm c3 c2 c1 c0 ph1 ph1b ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ph2 ph2b 0 vdd 0 bank_c2
rx1p x1p vcm 50
rx1n x1n vcm 50
* g bank on x2, top plates on the first integrator's summing node
xg fesp fesn outp outn vcm g5 g4 g3 g2 g1 g0 ph1 ph1b ph1 ph1b ph1 ph1b ph2 ph2b ph2 ph2b ph2 ph2b 0 vdd 0 bank_g
rfesp fesp vcm 50
rfesn fesn vcm 50
* Ci2 p
xcip0 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip5 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip6 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip7 sump outp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cbip outp 0 24f
xmclrpn sump 0 outp 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmclrpp sump vdd outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* summer a2 bank p: selected groups on x2 in p1, the rest at vcm
cytp ytp vcm 0.2p
xmytrpn ytp ph2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmytrpp ytp ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca4p0 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p1 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p2 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p3 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p4 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p5 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p6 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p7 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p8 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p9 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p10 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p11 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p12 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p13 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p14 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4p15 ytp ab4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
cab4p ab4p 0 12f
xas4p ab4p outp vcm a4 ph1 ph1b vdd bench_pick
xca3p0 ytp ab3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3p1 ytp ab3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3p2 ytp ab3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3p3 ytp ab3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3p4 ytp ab3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3p5 ytp ab3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3p6 ytp ab3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3p7 ytp ab3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
cab3p ab3p 0 6f
xas3p ab3p outp vcm a3 ph1 ph1b vdd bench_pick
xca2p0 ytp ab2p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca2p1 ytp ab2p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca2p2 ytp ab2p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca2p3 ytp ab2p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
cab2p ab2p 0 3f
xas2p ab2p outp vcm a2 ph1 ph1b vdd bench_pick
xca1p0 ytp ab1p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca1p1 ytp ab1p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
cab1p ab1p 0 1.5f
xas1p ab1p outp vcm a1 ph1 ph1b vdd bench_pick
xca0p0 ytp ab0p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
cab0p ab0p 0 0.75f
xas0p ab0p outp vcm a0 ph1 ph1b vdd bench_pick
* Ci2 n
xcin0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
cbin outn 0 24f
xmclrnn sumn 0 outn 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmclrnp sumn vdd outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* summer a2 bank n: selected groups on x2 in p1, the rest at vcm
cytn ytn vcm 0.2p
xmytrnn ytn ph2 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmytrnp ytn ph2b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xca4n0 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n1 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n2 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n3 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n4 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n5 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n6 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n7 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n8 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n9 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n10 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n11 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n12 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n13 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n14 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca4n15 ytn ab4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
cab4n ab4n 0 12f
xas4n ab4n outn vcm a4 ph1 ph1b vdd bench_pick
xca3n0 ytn ab3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3n1 ytn ab3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3n2 ytn ab3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3n3 ytn ab3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3n4 ytn ab3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3n5 ytn ab3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3n6 ytn ab3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca3n7 ytn ab3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
cab3n ab3n 0 6f
xas3n ab3n outn vcm a3 ph1 ph1b vdd bench_pick
xca2n0 ytn ab2n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca2n1 ytn ab2n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca2n2 ytn ab2n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca2n3 ytn ab2n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
cab2n ab2n 0 3f
xas2n ab2n outn vcm a2 ph1 ph1b vdd bench_pick
xca1n0 ytn ab1n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xca1n1 ytn ab1n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
cab1n ab1n 0 1.5f
xas1n ab1n outn vcm a1 ph1 ph1b vdd bench_pick
xca0n0 ytn ab0n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
cab0n ab0n 0 0.75f
xas0n ab0n outn vcm a0 ph1 ph1b vdd bench_pick
cw_sump sump 0 15f
cw_sumn sumn 0 15f
cw_outp outp 0 25f
cw_outn outn 0 25f
.ends bench_be

* a2 group: on its source in p1 when selected, else at vcm
.subckt bench_pick b src vcm sel ph1 ph1b vdd
bon on 0 v={v(sel)*v(ph1)/1.8}
bonb onb 0 v={1.8 - v(on)}
boff off 0 v={1.8 - v(on)}
boffb offb 0 v={v(on)}
xmonn b on src 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmonp b onb src vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmoffn b off vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmoffp b offb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_pick

* CASES
* fe: first integrator, be: second; int: integrating phase, hold: holding phase
xfe_int_2mhz vcm lo hi lo lo lo lo lo lo lo hi lo hi hi lo vbn vbnc vbp vbpc vdd bench_fe
efe_int_2mhz cm_fe_int_2mhz 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(xfe_int_2mhz.outp)+v(xfe_int_2mhz.outn))/2 - 0.9)))}
lfe_int_2mhz cm_fe_int_2mhz xfe_int_2mhz.xota.cmfb 1e9
xfe_hold_2mhz vcm lo hi lo lo lo lo lo lo lo hi hi lo lo hi vbn vbnc vbp vbpc vdd bench_fe
efe_hold_2mhz cm_fe_hold_2mhz 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(xfe_hold_2mhz.outp)+v(xfe_hold_2mhz.outn))/2 - 0.9)))}
lfe_hold_2mhz cm_fe_hold_2mhz xfe_hold_2mhz.xota.cmfb 1e9
xbe_int_2mhz vcm lo hi lo lo lo lo lo lo lo hi hi hi hi hi hi hi lo lo hi vbn vbnc vbp vbpc vdd bench_be
ebe_int_2mhz cm_be_int_2mhz 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(xbe_int_2mhz.outp)+v(xbe_int_2mhz.outn))/2 - 0.9)))}
lbe_int_2mhz cm_be_int_2mhz xbe_int_2mhz.xota.cmfb 1e9
xbe_hold_2mhz vcm lo hi lo lo lo lo lo lo lo hi hi hi hi hi hi lo hi hi lo vbn vbnc vbp vbpc vdd bench_be
ebe_hold_2mhz cm_be_hold_2mhz 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(xbe_hold_2mhz.outp)+v(xbe_hold_2mhz.outn))/2 - 0.9)))}
lbe_hold_2mhz cm_be_hold_2mhz xbe_hold_2mhz.xota.cmfb 1e9
xfe_int_5mhz vcm hi hi lo lo lo hi lo lo hi lo lo hi hi lo vbn vbnc vbp vbpc vdd bench_fe
efe_int_5mhz cm_fe_int_5mhz 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(xfe_int_5mhz.outp)+v(xfe_int_5mhz.outn))/2 - 0.9)))}
lfe_int_5mhz cm_fe_int_5mhz xfe_int_5mhz.xota.cmfb 1e9
xfe_hold_5mhz vcm hi hi lo lo lo hi lo lo hi lo hi lo lo hi vbn vbnc vbp vbpc vdd bench_fe
efe_hold_5mhz cm_fe_hold_5mhz 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(xfe_hold_5mhz.outp)+v(xfe_hold_5mhz.outn))/2 - 0.9)))}
lfe_hold_5mhz cm_fe_hold_5mhz xfe_hold_5mhz.xota.cmfb 1e9
xbe_int_5mhz vcm hi hi lo lo lo hi lo lo hi lo hi lo hi lo lo hi lo lo hi vbn vbnc vbp vbpc vdd bench_be
ebe_int_5mhz cm_be_int_5mhz 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(xbe_int_5mhz.outp)+v(xbe_int_5mhz.outn))/2 - 0.9)))}
lbe_int_5mhz cm_be_int_5mhz xbe_int_5mhz.xota.cmfb 1e9
xbe_hold_5mhz vcm hi hi lo lo lo hi lo lo hi lo hi lo hi lo lo lo hi hi lo vbn vbnc vbp vbpc vdd bench_be
ebe_hold_5mhz cm_be_hold_5mhz 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(xbe_hold_5mhz.outp)+v(xbe_hold_5mhz.outn))/2 - 0.9)))}
lbe_hold_5mhz cm_be_hold_5mhz xbe_hold_5mhz.xota.cmfb 1e9
xfe_int_10mhz vcm hi hi hi lo hi hi lo hi hi lo lo hi hi lo vbn vbnc vbp vbpc vdd bench_fe
efe_int_10mhz cm_fe_int_10mhz 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(xfe_int_10mhz.outp)+v(xfe_int_10mhz.outn))/2 - 0.9)))}
lfe_int_10mhz cm_fe_int_10mhz xfe_int_10mhz.xota.cmfb 1e9
xfe_hold_10mhz vcm hi hi hi lo hi hi lo hi hi lo hi lo lo hi vbn vbnc vbp vbpc vdd bench_fe
efe_hold_10mhz cm_fe_hold_10mhz 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(xfe_hold_10mhz.outp)+v(xfe_hold_10mhz.outn))/2 - 0.9)))}
lfe_hold_10mhz cm_fe_hold_10mhz xfe_hold_10mhz.xota.cmfb 1e9
xbe_int_10mhz vcm hi hi hi lo hi hi lo hi hi lo lo lo hi lo lo hi lo lo hi vbn vbnc vbp vbpc vdd bench_be
ebe_int_10mhz cm_be_int_10mhz 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(xbe_int_10mhz.outp)+v(xbe_int_10mhz.outn))/2 - 0.9)))}
lbe_int_10mhz cm_be_int_10mhz xbe_int_10mhz.xota.cmfb 1e9
xbe_hold_10mhz vcm hi hi hi lo hi hi lo hi hi lo lo lo hi lo lo lo hi hi lo vbn vbnc vbp vbpc vdd bench_be
ebe_hold_10mhz cm_be_hold_10mhz 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(xbe_hold_10mhz.outp)+v(xbe_hold_10mhz.outn))/2 - 0.9)))}
lbe_hold_10mhz cm_be_hold_10mhz xbe_hold_10mhz.xota.cmfb 1e9

.control
set num_threads=1
ac dec 40 1k 10g
let t_fe_int_2mhz = -(v(xfe_int_2mhz.sumn)-v(xfe_int_2mhz.sump))/(v(xfe_int_2mhz.gate_p)-v(xfe_int_2mhz.gate_n))
let tdb_fe_int_2mhz = db(t_fe_int_2mhz)
let tph_fe_int_2mhz = 180/pi*cph(t_fe_int_2mhz)
let adb_fe_int_2mhz = db((v(xfe_int_2mhz.outp)-v(xfe_int_2mhz.outn))/(v(xfe_int_2mhz.gate_p)-v(xfe_int_2mhz.gate_n)))
meas ac gain_fe_int_2mhz find adb_fe_int_2mhz at=1k
meas ac fc_fe_int_2mhz when tdb_fe_int_2mhz=0 fall=1
meas ac ph_fe_int_2mhz find tph_fe_int_2mhz at=fc_fe_int_2mhz
let pm_fe_int_2mhz = 180 + ph_fe_int_2mhz
let fcm_fe_int_2mhz = fc_fe_int_2mhz/1e6
let t_fe_hold_2mhz = -(v(xfe_hold_2mhz.sumn)-v(xfe_hold_2mhz.sump))/(v(xfe_hold_2mhz.gate_p)-v(xfe_hold_2mhz.gate_n))
let tdb_fe_hold_2mhz = db(t_fe_hold_2mhz)
let tph_fe_hold_2mhz = 180/pi*cph(t_fe_hold_2mhz)
let adb_fe_hold_2mhz = db((v(xfe_hold_2mhz.outp)-v(xfe_hold_2mhz.outn))/(v(xfe_hold_2mhz.gate_p)-v(xfe_hold_2mhz.gate_n)))
meas ac gain_fe_hold_2mhz find adb_fe_hold_2mhz at=1k
meas ac fc_fe_hold_2mhz when tdb_fe_hold_2mhz=0 fall=1
meas ac ph_fe_hold_2mhz find tph_fe_hold_2mhz at=fc_fe_hold_2mhz
let pm_fe_hold_2mhz = 180 + ph_fe_hold_2mhz
let fcm_fe_hold_2mhz = fc_fe_hold_2mhz/1e6
let t_be_int_2mhz = -(v(xbe_int_2mhz.sumn)-v(xbe_int_2mhz.sump))/(v(xbe_int_2mhz.gate_p)-v(xbe_int_2mhz.gate_n))
let tdb_be_int_2mhz = db(t_be_int_2mhz)
let tph_be_int_2mhz = 180/pi*cph(t_be_int_2mhz)
let adb_be_int_2mhz = db((v(xbe_int_2mhz.outp)-v(xbe_int_2mhz.outn))/(v(xbe_int_2mhz.gate_p)-v(xbe_int_2mhz.gate_n)))
meas ac gain_be_int_2mhz find adb_be_int_2mhz at=1k
meas ac fc_be_int_2mhz when tdb_be_int_2mhz=0 fall=1
meas ac ph_be_int_2mhz find tph_be_int_2mhz at=fc_be_int_2mhz
let pm_be_int_2mhz = 180 + ph_be_int_2mhz
let fcm_be_int_2mhz = fc_be_int_2mhz/1e6
let t_be_hold_2mhz = -(v(xbe_hold_2mhz.sumn)-v(xbe_hold_2mhz.sump))/(v(xbe_hold_2mhz.gate_p)-v(xbe_hold_2mhz.gate_n))
let tdb_be_hold_2mhz = db(t_be_hold_2mhz)
let tph_be_hold_2mhz = 180/pi*cph(t_be_hold_2mhz)
let adb_be_hold_2mhz = db((v(xbe_hold_2mhz.outp)-v(xbe_hold_2mhz.outn))/(v(xbe_hold_2mhz.gate_p)-v(xbe_hold_2mhz.gate_n)))
meas ac gain_be_hold_2mhz find adb_be_hold_2mhz at=1k
meas ac fc_be_hold_2mhz when tdb_be_hold_2mhz=0 fall=1
meas ac ph_be_hold_2mhz find tph_be_hold_2mhz at=fc_be_hold_2mhz
let pm_be_hold_2mhz = 180 + ph_be_hold_2mhz
let fcm_be_hold_2mhz = fc_be_hold_2mhz/1e6
let t_fe_int_5mhz = -(v(xfe_int_5mhz.sumn)-v(xfe_int_5mhz.sump))/(v(xfe_int_5mhz.gate_p)-v(xfe_int_5mhz.gate_n))
let tdb_fe_int_5mhz = db(t_fe_int_5mhz)
let tph_fe_int_5mhz = 180/pi*cph(t_fe_int_5mhz)
let adb_fe_int_5mhz = db((v(xfe_int_5mhz.outp)-v(xfe_int_5mhz.outn))/(v(xfe_int_5mhz.gate_p)-v(xfe_int_5mhz.gate_n)))
meas ac gain_fe_int_5mhz find adb_fe_int_5mhz at=1k
meas ac fc_fe_int_5mhz when tdb_fe_int_5mhz=0 fall=1
meas ac ph_fe_int_5mhz find tph_fe_int_5mhz at=fc_fe_int_5mhz
let pm_fe_int_5mhz = 180 + ph_fe_int_5mhz
let fcm_fe_int_5mhz = fc_fe_int_5mhz/1e6
let t_fe_hold_5mhz = -(v(xfe_hold_5mhz.sumn)-v(xfe_hold_5mhz.sump))/(v(xfe_hold_5mhz.gate_p)-v(xfe_hold_5mhz.gate_n))
let tdb_fe_hold_5mhz = db(t_fe_hold_5mhz)
let tph_fe_hold_5mhz = 180/pi*cph(t_fe_hold_5mhz)
let adb_fe_hold_5mhz = db((v(xfe_hold_5mhz.outp)-v(xfe_hold_5mhz.outn))/(v(xfe_hold_5mhz.gate_p)-v(xfe_hold_5mhz.gate_n)))
meas ac gain_fe_hold_5mhz find adb_fe_hold_5mhz at=1k
meas ac fc_fe_hold_5mhz when tdb_fe_hold_5mhz=0 fall=1
meas ac ph_fe_hold_5mhz find tph_fe_hold_5mhz at=fc_fe_hold_5mhz
let pm_fe_hold_5mhz = 180 + ph_fe_hold_5mhz
let fcm_fe_hold_5mhz = fc_fe_hold_5mhz/1e6
let t_be_int_5mhz = -(v(xbe_int_5mhz.sumn)-v(xbe_int_5mhz.sump))/(v(xbe_int_5mhz.gate_p)-v(xbe_int_5mhz.gate_n))
let tdb_be_int_5mhz = db(t_be_int_5mhz)
let tph_be_int_5mhz = 180/pi*cph(t_be_int_5mhz)
let adb_be_int_5mhz = db((v(xbe_int_5mhz.outp)-v(xbe_int_5mhz.outn))/(v(xbe_int_5mhz.gate_p)-v(xbe_int_5mhz.gate_n)))
meas ac gain_be_int_5mhz find adb_be_int_5mhz at=1k
meas ac fc_be_int_5mhz when tdb_be_int_5mhz=0 fall=1
meas ac ph_be_int_5mhz find tph_be_int_5mhz at=fc_be_int_5mhz
let pm_be_int_5mhz = 180 + ph_be_int_5mhz
let fcm_be_int_5mhz = fc_be_int_5mhz/1e6
let t_be_hold_5mhz = -(v(xbe_hold_5mhz.sumn)-v(xbe_hold_5mhz.sump))/(v(xbe_hold_5mhz.gate_p)-v(xbe_hold_5mhz.gate_n))
let tdb_be_hold_5mhz = db(t_be_hold_5mhz)
let tph_be_hold_5mhz = 180/pi*cph(t_be_hold_5mhz)
let adb_be_hold_5mhz = db((v(xbe_hold_5mhz.outp)-v(xbe_hold_5mhz.outn))/(v(xbe_hold_5mhz.gate_p)-v(xbe_hold_5mhz.gate_n)))
meas ac gain_be_hold_5mhz find adb_be_hold_5mhz at=1k
meas ac fc_be_hold_5mhz when tdb_be_hold_5mhz=0 fall=1
meas ac ph_be_hold_5mhz find tph_be_hold_5mhz at=fc_be_hold_5mhz
let pm_be_hold_5mhz = 180 + ph_be_hold_5mhz
let fcm_be_hold_5mhz = fc_be_hold_5mhz/1e6
let t_fe_int_10mhz = -(v(xfe_int_10mhz.sumn)-v(xfe_int_10mhz.sump))/(v(xfe_int_10mhz.gate_p)-v(xfe_int_10mhz.gate_n))
let tdb_fe_int_10mhz = db(t_fe_int_10mhz)
let tph_fe_int_10mhz = 180/pi*cph(t_fe_int_10mhz)
let adb_fe_int_10mhz = db((v(xfe_int_10mhz.outp)-v(xfe_int_10mhz.outn))/(v(xfe_int_10mhz.gate_p)-v(xfe_int_10mhz.gate_n)))
meas ac gain_fe_int_10mhz find adb_fe_int_10mhz at=1k
meas ac fc_fe_int_10mhz when tdb_fe_int_10mhz=0 fall=1
meas ac ph_fe_int_10mhz find tph_fe_int_10mhz at=fc_fe_int_10mhz
let pm_fe_int_10mhz = 180 + ph_fe_int_10mhz
let fcm_fe_int_10mhz = fc_fe_int_10mhz/1e6
let t_fe_hold_10mhz = -(v(xfe_hold_10mhz.sumn)-v(xfe_hold_10mhz.sump))/(v(xfe_hold_10mhz.gate_p)-v(xfe_hold_10mhz.gate_n))
let tdb_fe_hold_10mhz = db(t_fe_hold_10mhz)
let tph_fe_hold_10mhz = 180/pi*cph(t_fe_hold_10mhz)
let adb_fe_hold_10mhz = db((v(xfe_hold_10mhz.outp)-v(xfe_hold_10mhz.outn))/(v(xfe_hold_10mhz.gate_p)-v(xfe_hold_10mhz.gate_n)))
meas ac gain_fe_hold_10mhz find adb_fe_hold_10mhz at=1k
meas ac fc_fe_hold_10mhz when tdb_fe_hold_10mhz=0 fall=1
meas ac ph_fe_hold_10mhz find tph_fe_hold_10mhz at=fc_fe_hold_10mhz
let pm_fe_hold_10mhz = 180 + ph_fe_hold_10mhz
let fcm_fe_hold_10mhz = fc_fe_hold_10mhz/1e6
let t_be_int_10mhz = -(v(xbe_int_10mhz.sumn)-v(xbe_int_10mhz.sump))/(v(xbe_int_10mhz.gate_p)-v(xbe_int_10mhz.gate_n))
let tdb_be_int_10mhz = db(t_be_int_10mhz)
let tph_be_int_10mhz = 180/pi*cph(t_be_int_10mhz)
let adb_be_int_10mhz = db((v(xbe_int_10mhz.outp)-v(xbe_int_10mhz.outn))/(v(xbe_int_10mhz.gate_p)-v(xbe_int_10mhz.gate_n)))
meas ac gain_be_int_10mhz find adb_be_int_10mhz at=1k
meas ac fc_be_int_10mhz when tdb_be_int_10mhz=0 fall=1
meas ac ph_be_int_10mhz find tph_be_int_10mhz at=fc_be_int_10mhz
let pm_be_int_10mhz = 180 + ph_be_int_10mhz
let fcm_be_int_10mhz = fc_be_int_10mhz/1e6
let t_be_hold_10mhz = -(v(xbe_hold_10mhz.sumn)-v(xbe_hold_10mhz.sump))/(v(xbe_hold_10mhz.gate_p)-v(xbe_hold_10mhz.gate_n))
let tdb_be_hold_10mhz = db(t_be_hold_10mhz)
let tph_be_hold_10mhz = 180/pi*cph(t_be_hold_10mhz)
let adb_be_hold_10mhz = db((v(xbe_hold_10mhz.outp)-v(xbe_hold_10mhz.outn))/(v(xbe_hold_10mhz.gate_p)-v(xbe_hold_10mhz.gate_n)))
meas ac gain_be_hold_10mhz find adb_be_hold_10mhz at=1k
meas ac fc_be_hold_10mhz when tdb_be_hold_10mhz=0 fall=1
meas ac ph_be_hold_10mhz find tph_be_hold_10mhz at=fc_be_hold_10mhz
let pm_be_hold_10mhz = 180 + ph_be_hold_10mhz
let fcm_be_hold_10mhz = fc_be_hold_10mhz/1e6

echo "gain_fe_int_2mhz_db = $&gain_fe_int_2mhz"
echo "pm_fe_int_2mhz_deg = $&pm_fe_int_2mhz"
echo "fc_fe_int_2mhz_mhz = $&fcm_fe_int_2mhz"
echo "gain_fe_hold_2mhz_db = $&gain_fe_hold_2mhz"
echo "pm_fe_hold_2mhz_deg = $&pm_fe_hold_2mhz"
echo "fc_fe_hold_2mhz_mhz = $&fcm_fe_hold_2mhz"
echo "gain_be_int_2mhz_db = $&gain_be_int_2mhz"
echo "pm_be_int_2mhz_deg = $&pm_be_int_2mhz"
echo "fc_be_int_2mhz_mhz = $&fcm_be_int_2mhz"
echo "gain_be_hold_2mhz_db = $&gain_be_hold_2mhz"
echo "pm_be_hold_2mhz_deg = $&pm_be_hold_2mhz"
echo "fc_be_hold_2mhz_mhz = $&fcm_be_hold_2mhz"
echo "gain_fe_int_5mhz_db = $&gain_fe_int_5mhz"
echo "pm_fe_int_5mhz_deg = $&pm_fe_int_5mhz"
echo "fc_fe_int_5mhz_mhz = $&fcm_fe_int_5mhz"
echo "gain_fe_hold_5mhz_db = $&gain_fe_hold_5mhz"
echo "pm_fe_hold_5mhz_deg = $&pm_fe_hold_5mhz"
echo "fc_fe_hold_5mhz_mhz = $&fcm_fe_hold_5mhz"
echo "gain_be_int_5mhz_db = $&gain_be_int_5mhz"
echo "pm_be_int_5mhz_deg = $&pm_be_int_5mhz"
echo "fc_be_int_5mhz_mhz = $&fcm_be_int_5mhz"
echo "gain_be_hold_5mhz_db = $&gain_be_hold_5mhz"
echo "pm_be_hold_5mhz_deg = $&pm_be_hold_5mhz"
echo "fc_be_hold_5mhz_mhz = $&fcm_be_hold_5mhz"
echo "gain_fe_int_10mhz_db = $&gain_fe_int_10mhz"
echo "pm_fe_int_10mhz_deg = $&pm_fe_int_10mhz"
echo "fc_fe_int_10mhz_mhz = $&fcm_fe_int_10mhz"
echo "gain_fe_hold_10mhz_db = $&gain_fe_hold_10mhz"
echo "pm_fe_hold_10mhz_deg = $&pm_fe_hold_10mhz"
echo "fc_fe_hold_10mhz_mhz = $&fcm_fe_hold_10mhz"
echo "gain_be_int_10mhz_db = $&gain_be_int_10mhz"
echo "pm_be_int_10mhz_deg = $&pm_be_int_10mhz"
echo "fc_be_int_10mhz_mhz = $&fcm_be_int_10mhz"
echo "gain_be_hold_10mhz_db = $&gain_be_hold_10mhz"
echo "pm_be_hold_10mhz_deg = $&pm_be_hold_10mhz"
echo "fc_be_hold_10mhz_mhz = $&fcm_be_hold_10mhz"
let gain_worst = min(min(min(min(min(gain_fe_int_2mhz, gain_be_int_2mhz), gain_fe_int_5mhz), gain_be_int_5mhz), gain_fe_int_10mhz), gain_be_int_10mhz)
let pm_worst = min(min(min(min(min(pm_fe_int_2mhz, pm_be_int_2mhz), pm_fe_int_5mhz), pm_be_int_5mhz), pm_fe_int_10mhz), pm_be_int_10mhz)
let hold_worst = min(min(min(min(min(pm_fe_hold_2mhz, pm_be_hold_2mhz), pm_fe_hold_5mhz), pm_be_hold_5mhz), pm_fe_hold_10mhz), pm_be_hold_10mhz)
echo "gain_db = $&gain_worst"
echo "phase_margin_deg = $&pm_worst"
echo "hold_phase_margin_deg = $&hold_worst"
.endc
.end
