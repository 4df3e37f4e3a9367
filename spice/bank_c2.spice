.subckt bank_c2 sump sumn x1p x1n vcm c3 c2 c1 c0 p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd vss
* Only a shared top node and a shared bottom bus a side are switched, straight
* from the phase lines, so the top plates leave the summing node on the p1
* edge and leave vcm on the p2e edge. Static switches join the selected units
* to both. A deselected unit floats on both plates, which keeps it off the
* second integrator's summing node and off x1.
* Each unit is 3.385 um square, 25 fF with the kit's 0.15 um edge term. The
* bank loads x1 through all of the first integrator's p2, so its unit is
* half the 50 fF first planned: at C2 = 6 that took 150 fF off x1, and the
* error left at the end of p2 on the extracted first integrator at ss_hot
* fell from 0.82 to 0.59 %. kT/C noise from the bank rises by the square
* root of 2: the plan's 24.6 uVrms input referred becomes about 35 by that
* scaling, which no noise run has checked yet.

* SELECT INVERTERS
xm_ci3_n c3b c3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ci3_p c3b c3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_ci2_n c2b c2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ci2_p c2b c2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_ci1_n c1b c1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ci1_p c1b c1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_ci0_n c0b c0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ci0_p c0b c0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TOP NODE, P SIDE
* The charge passes four switches in series, so each is sized for ss_cold,
* where an LVT NMOS near vcm gives about 2 kOhm for 8 um. The select
* switches carry 1 um of NMOS and 2 um of PMOS a unit, the shared ones 8
* and 16 um, which keeps the path near 1.2 ns at C2 = 2. They are no wider
* because their junctions load x1 through all of the first integrator's p2:
* at twice these widths the first integrator settled 0.47 ns later at ss_hot.
xm_trp_n topp p2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_trp_p topp p2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_tsp_n topp p1 sump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_tsp_p topp p1b sump vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* route to the four bits, about 100 um of metal 4
cw_topp topp vss 8f

* BOTTOM BUS, P SIDE
xm_bsp_n busp p2d x1p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_bsp_p busp p2db x1p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_brp_n busp p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_brp_p busp p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* about 100 um of metal 2
cw_busp busp vss 8f

* BIT 3, 8 UNITS, P SIDE
* term +c2 x1
xc_3p0 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3p1 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3p2 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3p3 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3p4 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3p5 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3p6 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3p7 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
* bottom plates about 6 %, top plates and local route about 2.5 % of the bit
cb_3p b3p vss 12f
ct_3p t3p vss 5f
xm_st3p_n t3p c3 topp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_st3p_p t3p c3b topp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_sb3p_n b3p c3 busp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_sb3p_p b3p c3b busp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* BIT 2, 4 UNITS, P SIDE
* term +c2 x1
xc_2p0 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_2p1 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_2p2 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_2p3 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
* bottom plates about 6 %, top plates and local route about 2.5 % of the bit
cb_2p b2p vss 6f
ct_2p t2p vss 2.5f
xm_st2p_n t2p c2 topp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_st2p_p t2p c2b topp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_sb2p_n b2p c2 busp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sb2p_p b2p c2b busp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BIT 1, 2 UNITS, P SIDE
* term +c2 x1
xc_1p0 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_1p1 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
* bottom plates about 6 %, top plates and local route about 2.5 % of the bit
cb_1p b1p vss 3f
ct_1p t1p vss 1.25f
xm_st1p_n t1p c1 topp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_st1p_p t1p c1b topp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sb1p_n b1p c1 busp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sb1p_p b1p c1b busp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 0, 1 UNIT, P SIDE
* term +c2 x1
xc_0p0 t0p b0p sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
* bottom plates about 6 %, top plates and local route about 2.5 % of the bit
cb_0p b0p vss 1.5f
ct_0p t0p vss 0.75f
xm_st0p_n t0p c0 topp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_st0p_p t0p c0b topp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sb0p_n b0p c0 busp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sb0p_p b0p c0b busp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* TOP NODE, N SIDE
xm_trn_n topn p2e vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_trn_p topn p2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_tsn_n topn p1 sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_tsn_p topn p1b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* route to the four bits, about 100 um of metal 4
cw_topn topn vss 8f

* BOTTOM BUS, N SIDE
xm_bsn_n busn p2d x1n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_bsn_p busn p2db x1n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_brn_n busn p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_brn_p busn p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* about 100 um of metal 2
cw_busn busn vss 8f

* BIT 3, 8 UNITS, N SIDE
* term +c2 x1
xc_3n0 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3n1 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3n2 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3n3 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3n4 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3n5 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3n6 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_3n7 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
* bottom plates about 6 %, top plates and local route about 2.5 % of the bit
cb_3n b3n vss 12f
ct_3n t3n vss 5f
xm_st3n_n t3n c3 topn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_st3n_p t3n c3b topn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_sb3n_n b3n c3 busn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_sb3n_p b3n c3b busn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* BIT 2, 4 UNITS, N SIDE
* term +c2 x1
xc_2n0 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_2n1 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_2n2 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_2n3 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
* bottom plates about 6 %, top plates and local route about 2.5 % of the bit
cb_2n b2n vss 6f
ct_2n t2n vss 2.5f
xm_st2n_n t2n c2 topn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_st2n_p t2n c2b topn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_sb2n_n b2n c2 busn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sb2n_p b2n c2b busn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BIT 1, 2 UNITS, N SIDE
* term +c2 x1
xc_1n0 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
xc_1n1 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
* bottom plates about 6 %, top plates and local route about 2.5 % of the bit
cb_1n b1n vss 3f
ct_1n t1n vss 1.25f
xm_st1n_n t1n c1 topn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_st1n_p t1n c1b topn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_sb1n_n b1n c1 busn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sb1n_p b1n c1b busn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 0, 1 UNIT, N SIDE
* term +c2 x1
xc_0n0 t0n b0n sky130_fd_pr__cap_mim_m3_1 w=3.385 l=3.385
* bottom plates about 6 %, top plates and local route about 2.5 % of the bit
cb_0n b0n vss 1.5f
ct_0n t0n vss 0.75f
xm_st0n_n t0n c0 topn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_st0n_p t0n c0b topn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sb0n_n b0n c0 busn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sb0n_p b0n c0b busn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends bank_c2
