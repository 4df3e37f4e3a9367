.subckt integrator_fe up un x2p x2n sump sumn gatep gaten outp outn vcm g5 g4 g3 g2 g1 g0 test clear p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd vss

* The OTA gates (gatep, gaten) are pins of their own, joined to the summing
* nodes one level up, so a loop-gain probe can break the loop between them.
* This cell is drawn, so its wire and bottom-plate loads come from the
* extracted layout and none are estimated here.
xota gaten gatep outp outn vcm p1 p2 vbn vbnc vbp vbpc vdd vss ota
xbank sump sumn x2p x2n vcm g5 g4 g3 g2 g1 g0 p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd vss bank_g

* TEST AND CLEAR DECODE
xm_testi_n testb test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_testi_p testb test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xm_cleari_n clearb clear vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xm_cleari_p clearb clear vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* bottom plates take u in p1d unless TEST holds them at vcm; minimum gates
xm_smp_na smpb p1d smp_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_smp_nb smp_m testb vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_smp_pa smpb p1d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_smp_pb smpb testb vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_smp_ni smp smpb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_smp_pi smp smpb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_hld_na hldb p1d hld_m vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_hld_nb hld_m test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_hld_pa hldb p1d vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_hld_pb hldb test vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm_hld_ni hld hldb vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_hld_pi hld hldb vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CS1 P SIDE, 32 UNITS
* 2.645 um square units, 15.625 fF each with the edge term, as in the g bank
* term +c1 u
xc_sp0 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp1 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp2 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp3 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp4 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp5 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp6 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp7 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp8 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp9 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp10 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp11 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp12 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp13 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp14 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp15 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp16 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp17 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp18 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp19 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp20 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp21 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp22 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp23 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp24 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp25 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp26 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp27 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp28 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp29 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp30 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sp31 cs_tp cs_bp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
* LVT switches. Near vcm at the slow corners the LVT PMOS conducts little, so
* the two switches that carry Cs1's charge in p2 have 24 um of NMOS: every
* ohm in series with Cs1 puts a slow pole-zero pair in the first OTA's loop,
* and 8 um left 0.2 ns more settling at ss_hot. The top plate reset has all
* of p1.
xm_strp_n cs_tp p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_strp_p cs_tp p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_stsp_n cs_tp p2 sump vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm_stsp_p cs_tp p2b sump vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_sbip_n cs_bp smp up vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_sbip_p cs_bp smpb up vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_sbrp_n cs_bp p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm_sbrp_p cs_bp p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_sbhp_n cs_bp hld vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sbhp_p cs_bp hldb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CS1 N SIDE, 32 UNITS
* term +c1 u
xc_sn0 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn1 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn2 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn3 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn4 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn5 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn6 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn7 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn8 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn9 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn10 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn11 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn12 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn13 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn14 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn15 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn16 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn17 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn18 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn19 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn20 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn21 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn22 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn23 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn24 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn25 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn26 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn27 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn28 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn29 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn30 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_sn31 cs_tn cs_bn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_strn_n cs_tn p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_strn_p cs_tn p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_stsn_n cs_tn p2 sumn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm_stsn_p cs_tn p2b sumn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_sbin_n cs_bn smp un vss sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm_sbin_p cs_bn smpb un vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_sbrn_n cs_bn p2d vcm vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xm_sbrn_p cs_bn p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xm_sbhn_n cs_bn hld vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_sbhn_p cs_bn hldb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CI1 P SIDE, 32 UNITS
xc_ip0 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip1 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip2 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip3 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip4 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip5 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip6 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip7 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip8 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip9 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip10 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip11 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip12 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip13 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip14 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip15 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip16 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip17 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip18 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip19 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip20 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip21 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip22 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip23 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip24 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip25 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip26 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip27 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip28 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip29 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip30 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_ip31 sump outp sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
* CLEAR switch, only needs to discharge Ci1 within a clock
xm_clrp_n sump clear outp vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_clrp_p sump clearb outp vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* CI1 N SIDE, 32 UNITS
xc_in0 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in1 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in2 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in3 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in4 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in5 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in6 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in7 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in8 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in9 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in10 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in11 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in12 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in13 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in14 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in15 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in16 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in17 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in18 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in19 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in20 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in21 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in22 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in23 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in24 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in25 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in26 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in27 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in28 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in29 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in30 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_in31 sumn outn sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xm_clrn_n sumn clear outn vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm_clrn_p sumn clearb outn vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

.ends integrator_fe
