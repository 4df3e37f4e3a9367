.subckt bank_g sump sumn x2p x2n vcm g5 g4 g3 g2 g1 g0 p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd vss
* Units of a deselected bit are reset to vcm in p1 like the others and float
* in p2, so they neither load the summing node or x2 nor carry charge. The
* feedback factor of the first integrator then depends on G (0.19 at G = 63).
* Each unit is 2.645 um square, 15.625 fF with the kit's 0.15 um edge term.
* Switches are LVT because standard devices barely conduct at vcm, and scale
* with the bit (about 0.25 um of NMOS a unit, 0.42 um at least) so that every
* bit sees the same RC. Select gates are minimum size; each drives one bit.

* BIT 5, 32 UNITS A SIDE
xm_sel5_na top5b p2 sel5_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel5_nb sel5_m g5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel5_pa top5b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel5_pb top5b g5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel5_ni top5 top5b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sel5_pi top5 top5b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_drv5_na bot5b p2d drv5_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv5_nb drv5_m g5 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv5_pa bot5b p2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv5_pb bot5b g5 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv5_ni bot5 bot5b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_drv5_pi bot5 bot5b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* term -g x2
xc_5p0 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p1 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p2 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p3 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p4 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p5 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p6 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p7 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p8 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p9 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p10 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p11 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p12 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p13 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p14 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p15 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p16 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p17 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p18 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p19 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p20 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p21 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p22 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p23 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p24 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p25 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p26 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p27 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p28 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p29 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p30 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p31 t5p b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_tr5p_n t5p p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_tr5p_p t5p p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_ts5p_n t5p top5 sump vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_ts5p_p t5p top5b sump vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_br5p_n b5p p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_br5p_p b5p p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_bd5p_n b5p bot5 x2p vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_bd5p_p b5p bot5b x2p vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
* term -g x2
xc_5n0 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n1 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n2 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n3 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n4 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n5 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n6 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n7 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n8 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n9 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n10 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n11 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n12 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n13 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n14 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n15 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n16 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n17 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n18 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n19 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n20 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n21 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n22 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n23 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n24 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n25 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n26 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n27 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n28 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n29 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n30 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n31 t5n b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_tr5n_n t5n p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_tr5n_p t5n p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_ts5n_n t5n top5 sumn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_ts5n_p t5n top5b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_br5n_n b5n p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_br5n_p b5n p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_bd5n_n b5n bot5 x2n vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_bd5n_p b5n bot5b x2n vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* BIT 4, 16 UNITS A SIDE
xm_sel4_na top4b p2 sel4_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel4_nb sel4_m g4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel4_pa top4b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel4_pb top4b g4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel4_ni top4 top4b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sel4_pi top4 top4b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_drv4_na bot4b p2d drv4_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv4_nb drv4_m g4 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv4_pa bot4b p2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv4_pb bot4b g4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv4_ni bot4 bot4b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_drv4_pi bot4 bot4b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* term -g x2
xc_4p0 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p1 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p2 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p3 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p4 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p5 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p6 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p7 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p8 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p9 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p10 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p11 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p12 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p13 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p14 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p15 t4p b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_tr4p_n t4p p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_tr4p_p t4p p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_ts4p_n t4p top4 sump vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_ts4p_p t4p top4b sump vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_br4p_n b4p p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_br4p_p b4p p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_bd4p_n b4p bot4 x2p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_bd4p_p b4p bot4b x2p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* term -g x2
xc_4n0 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n1 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n2 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n3 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n4 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n5 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n6 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n7 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n8 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n9 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n10 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n11 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n12 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n13 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n14 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n15 t4n b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_tr4n_n t4n p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_tr4n_p t4n p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_ts4n_n t4n top4 sumn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_ts4n_p t4n top4b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_br4n_n b4n p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_br4n_p b4n p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_bd4n_n b4n bot4 x2n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_bd4n_p b4n bot4b x2n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BIT 3, 8 UNITS A SIDE
xm_sel3_na top3b p2 sel3_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel3_nb sel3_m g3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel3_pa top3b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel3_pb top3b g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel3_ni top3 top3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sel3_pi top3 top3b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_drv3_na bot3b p2d drv3_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv3_nb drv3_m g3 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv3_pa bot3b p2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv3_pb bot3b g3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv3_ni bot3 bot3b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_drv3_pi bot3 bot3b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* term -g x2
xc_3p0 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p1 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p2 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p3 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p4 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p5 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p6 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p7 t3p b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_tr3p_n t3p p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tr3p_p t3p p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_ts3p_n t3p top3 sump vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ts3p_p t3p top3b sump vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_br3p_n b3p p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_br3p_p b3p p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_bd3p_n b3p bot3 x2p vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_bd3p_p b3p bot3b x2p vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* term -g x2
xc_3n0 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n1 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n2 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n3 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n4 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n5 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n6 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n7 t3n b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_tr3n_n t3n p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_tr3n_p t3n p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_ts3n_n t3n top3 sumn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ts3n_p t3n top3b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_br3n_n b3n p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_br3n_p b3n p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_bd3n_n b3n bot3 x2n vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_bd3n_p b3n bot3b x2n vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 2, 4 UNITS A SIDE
xm_sel2_na top2b p2 sel2_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel2_nb sel2_m g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel2_pa top2b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel2_pb top2b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel2_ni top2 top2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sel2_pi top2 top2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_drv2_na bot2b p2d drv2_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv2_nb drv2_m g2 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv2_pa bot2b p2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv2_pb bot2b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv2_ni bot2 bot2b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_drv2_pi bot2 bot2b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* term -g x2
xc_2p0 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2p1 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2p2 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2p3 t2p b2p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_tr2p_n t2p p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tr2p_p t2p p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ts2p_n t2p top2 sump vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ts2p_p t2p top2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_br2p_n b2p p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_br2p_p b2p p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_bd2p_n b2p bot2 x2p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_bd2p_p b2p bot2b x2p vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
* term -g x2
xc_2n0 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2n1 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2n2 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2n3 t2n b2n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_tr2n_n t2n p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_tr2n_p t2n p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_ts2n_n t2n top2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ts2n_p t2n top2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_br2n_n b2n p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_br2n_p b2n p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_bd2n_n b2n bot2 x2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_bd2n_p b2n bot2b x2n vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT 1, 2 UNITS A SIDE
xm_sel1_na top1b p2 sel1_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel1_nb sel1_m g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel1_pa top1b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel1_pb top1b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel1_ni top1 top1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sel1_pi top1 top1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_drv1_na bot1b p2d drv1_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv1_nb drv1_m g1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv1_pa bot1b p2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv1_pb bot1b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv1_ni bot1 bot1b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_drv1_pi bot1 bot1b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* term -g x2
xc_1p0 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1p1 t1p b1p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_tr1p_n t1p p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_tr1p_p t1p p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ts1p_n t1p top1 sump vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ts1p_p t1p top1b sump vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_br1p_n b1p p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_br1p_p b1p p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_bd1p_n b1p bot1 x2p vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_bd1p_p b1p bot1b x2p vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
* term -g x2
xc_1n0 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1n1 t1n b1n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_tr1n_n t1n p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_tr1n_p t1n p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_ts1n_n t1n top1 sumn vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_ts1n_p t1n top1b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_br1n_n b1n p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_br1n_p b1n p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_bd1n_n b1n bot1 x2n vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm_bd1n_p b1n bot1b x2n vdd sky130_fd_pr__pfet_01v8_lvt w=1.0 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BIT 0, 1 UNITS A SIDE
xm_sel0_na top0b p2 sel0_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel0_nb sel0_m g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel0_pa top0b p2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel0_pb top0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_sel0_ni top0 top0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sel0_pi top0 top0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_drv0_na bot0b p2d drv0_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv0_nb drv0_m g0 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv0_pa bot0b p2d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv0_pb bot0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_drv0_ni bot0 bot0b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_drv0_pi bot0 bot0b vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* term -g x2
xc_0p0 t0p b0p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_tr0p_n t0p p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tr0p_p t0p p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_ts0p_n t0p top0 sump vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ts0p_p t0p top0b sump vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_br0p_n b0p p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_br0p_p b0p p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_bd0p_n b0p bot0 x2p vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_bd0p_p b0p bot0b x2p vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* term -g x2
xc_0n0 t0n b0n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_tr0n_n t0n p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_tr0n_p t0n p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_ts0n_n t0n top0 sumn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_ts0n_p t0n top0b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_br0n_n b0n p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_br0n_p b0n p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_bd0n_n b0n bot0 x2n vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_bd0n_p b0n bot0b x2n vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends bank_g
