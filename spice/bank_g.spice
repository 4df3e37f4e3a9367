.subckt bank_g sump sumn x2p x2n vcm g5 g4 g3 g2 g1 g0 p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd vss
* The top plates of all 63 units form one node a side, switched onto the
* summing node in p2 straight from the phase lines, so charge stops on the p2
* edge itself. A bit is selected on its bottom plates alone, through static
* switches onto a bus that is driven from x2 in p2d and reset in p1d. A
* deselected bit has its bottom plates held at vcm and carries no charge, but
* its top plates still load the summing node, so the first integrator's
* feedback factor is that of G = 63 (about 0.19) at every code and in test
* mode, and its settling error acts as the same gain error on g at every code.
* Each unit is 2.645 um square, 15.625 fF with the kit's 0.15 um edge term.
* The bank is drawn inside the first integrator, so its plate and wire loads
* come from that cell's extracted layout.

* SELECT INVERTERS
xm_gi5_n g5b g5 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gi5_p g5b g5 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_gi4_n g4b g4 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gi4_p g4b g4 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_gi3_n g3b g3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gi3_p g3b g3 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_gi2_n g2b g2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gi2_p g2b g2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_gi1_n g1b g1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gi1_p g1b g1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_gi0_n g0b g0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_gi0_p g0b g0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* TOP PLATES, P SIDE
* Near vcm at the slow corners the LVT PMOS conducts little, and the bank's
* 1 pF sits behind these switches in the first OTA's loop, so the p2 paths
* carry 48 um of NMOS; the reset has all of p1
xm_trp_n topp p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_trp_p topp p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_tsp_n topp p2 sump vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm_tsp_p topp p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* BOTTOM BUS, P SIDE
xm_bdp_n busp p2d x2p vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm_bdp_p busp p2db x2p vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm_brp_n busp p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_brp_p busp p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* BIT 5, 32 UNITS, P SIDE
* term -g x2
xc_5p0 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p1 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p2 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p3 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p4 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p5 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p6 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p7 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p8 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p9 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p10 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p11 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p12 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p13 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p14 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p15 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p16 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p17 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p18 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p19 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p20 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p21 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p22 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p23 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p24 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p25 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p26 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p27 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p28 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p29 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p30 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5p31 topp b5p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
* Select switches are twice the width that the bit alone would need,
* because they sit in series with the bus switch. The hold switches are as
* wide: a deselected bit's top plates follow the summing node in p2, so its
* bottom plates must return to vcm within p2 like a driven bit.
xm_s5p_n b5p g5 busp vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_s5p_p b5p g5b busp vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm_h5p_n b5p g5b vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_h5p_p b5p g5 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* BIT 4, 16 UNITS, P SIDE
* term -g x2
xc_4p0 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p1 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p2 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p3 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p4 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p5 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p6 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p7 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p8 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p9 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p10 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p11 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p12 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p13 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p14 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4p15 topp b4p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_s4p_n b4p g4 busp vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_s4p_p b4p g4b busp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_h4p_n b4p g4b vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_h4p_p b4p g4 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* BIT 3, 8 UNITS, P SIDE
* term -g x2
xc_3p0 topp b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p1 topp b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p2 topp b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p3 topp b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p4 topp b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p5 topp b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p6 topp b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p7 topp b3p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_s3p_n b3p g3 busp vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_s3p_p b3p g3b busp vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_h3p_n b3p g3b vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_h3p_p b3p g3 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BIT 2, 4 UNITS, P SIDE
* term -g x2
xc_2p0 topp b2p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2p1 topp b2p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2p2 topp b2p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2p3 topp b2p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_s2p_n b2p g2 busp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_s2p_p b2p g2b busp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_h2p_n b2p g2b vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h2p_p b2p g2 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 1, 2 UNITS, P SIDE
* term -g x2
xc_1p0 topp b1p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1p1 topp b1p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_s1p_n b1p g1 busp vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_s1p_p b1p g1b busp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h1p_n b1p g1b vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_h1p_p b1p g1 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT 0, 1 UNIT, P SIDE
* term -g x2
xc_0p0 topp b0p sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_s0p_n b0p g0 busp vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0p_p b0p g0b busp vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_h0p_n b0p g0b vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_h0p_p b0p g0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* TOP PLATES, N SIDE
* Near vcm at the slow corners the LVT PMOS conducts little, and the bank's
* 1 pF sits behind these switches in the first OTA's loop, so the p2 paths
* carry 48 um of NMOS; the reset has all of p1
xm_trn_n topn p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_trn_p topn p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_tsn_n topn p2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm_tsn_p topn p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* BOTTOM BUS, N SIDE
xm_bdn_n busn p2d x2n vss sky130_fd_pr__nfet_01v8_lvt w=48 l=0.15 ad=13.92 as=13.92 pd=96.58 ps=96.58
xm_bdn_p busn p2db x2n vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm_brn_n busn p1d vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_brn_p busn p1db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* BIT 5, 32 UNITS, N SIDE
* term -g x2
xc_5n0 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n1 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n2 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n3 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n4 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n5 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n6 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n7 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n8 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n9 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n10 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n11 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n12 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n13 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n14 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n15 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n16 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n17 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n18 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n19 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n20 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n21 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n22 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n23 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n24 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n25 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n26 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n27 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n28 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n29 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n30 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_5n31 topn b5n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
* Select switches are twice the width that the bit alone would need,
* because they sit in series with the bus switch. The hold switches are as
* wide: a deselected bit's top plates follow the summing node in p2, so its
* bottom plates must return to vcm within p2 like a driven bit.
xm_s5n_n b5n g5 busn vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_s5n_p b5n g5b busn vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58
xm_h5n_n b5n g5b vcm vss sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_h5n_p b5n g5 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=32 l=0.35 ad=9.28 as=9.28 pd=64.58 ps=64.58

* BIT 4, 16 UNITS, N SIDE
* term -g x2
xc_4n0 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n1 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n2 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n3 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n4 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n5 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n6 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n7 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n8 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n9 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n10 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n11 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n12 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n13 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n14 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_4n15 topn b4n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_s4n_n b4n g4 busn vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_s4n_p b4n g4b busn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_h4n_n b4n g4b vcm vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_h4n_p b4n g4 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* BIT 3, 8 UNITS, N SIDE
* term -g x2
xc_3n0 topn b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n1 topn b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n2 topn b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n3 topn b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n4 topn b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n5 topn b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n6 topn b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n7 topn b3n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_s3n_n b3n g3 busn vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_s3n_p b3n g3b busn vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_h3n_n b3n g3b vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_h3n_p b3n g3 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58

* BIT 2, 4 UNITS, N SIDE
* term -g x2
xc_2n0 topn b2n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2n1 topn b2n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2n2 topn b2n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2n3 topn b2n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_s2n_n b2n g2 busn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_s2n_p b2n g2b busn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_h2n_n b2n g2b vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h2n_p b2n g2 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* BIT 1, 2 UNITS, N SIDE
* term -g x2
xc_1n0 topn b1n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1n1 topn b1n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_s1n_n b1n g1 busn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_s1n_p b1n g1b busn vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_h1n_n b1n g1b vcm vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_h1n_p b1n g1 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* BIT 0, 1 UNIT, N SIDE
* term -g x2
xc_0n0 topn b0n sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_s0n_n b0n g0 busn vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_s0n_p b0n g0b busn vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xm_h0n_n b0n g0b vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_h0n_p b0n g0 vcm vdd sky130_fd_pr__pfet_01v8_lvt w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

.ends bank_g
