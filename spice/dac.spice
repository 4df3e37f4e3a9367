* LOCAL GATES
* Drain and source areas use the 0.29 um contacted diffusion of the kit's minimum rules.
.subckt dac_inv in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends dac_inv

.subckt dac_nand2 a b out vdd vss wn=0.42 wp=0.42
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends dac_nand2

* out = not (a or (b and c))
.subckt dac_aoi21 a b c out vdd vss wn=0.42 wp=0.84
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb out b m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc m1 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa m2 a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out c m2 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends dac_aoi21

* out = not (a and ((b and c) or d))
.subckt dac_oai a b c d out vdd vss wn=0.64 wp=0.42
xna out a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnd m1 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpd m3 d vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b m3 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out c m3 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends dac_oai

* out = not (a and ((b and c) or d or e))
.subckt dac_oai5 a b c d e out vdd vss wn=0.64 wp=0.42
xna out a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnd m1 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xne m1 e vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb m3 b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc m3 c vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpd m4 d m3 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpe out e m4 vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends dac_oai5

.subckt dac dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 vrefp vrefn vcm outp outn test kick
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd vss

* CONTROL
* Bottom plates sit on vcm in p1, and in both phases under TEST unless KICK
* is high. The drive of each unit waits for p2d and for its own raw decision,
* so a late comparator delays the charge but never inverts it.
xinv_test test ntest vdd vss dac_inv
xinv_kick kick nkick vdd vss dac_inv
xnand_kick test kick kickb vdd vss dac_nand2
xinv_kickt kickb kickt vdd vss dac_inv
xaoi_reset p1d test nkick resetb vdd vss dac_aoi21 wn=1 wp=2
xinv_reset resetb reset vdd vss dac_inv wn=2 wp=4

* DRIVE GATING
* Each drive holds itself until p2d falls, because the raw decisions return
* low when the comparators precharge on the clock edge, ahead of the end of
* p2, and a drive switch that opened then would leave its channel charge on
* the summing node. KICK forces units 3 to 1 high and unit 0 low.
xgate_hi3 p2d ntest dp3 kickt hi3 hib3 vdd vss dac_oai5
xgate_lo3 p2d ntest dn3 lo3 lob3 vdd vss dac_oai
xinv_hi3 hib3 hi3 vdd vss dac_inv
xinv_lo3 lob3 lo3 vdd vss dac_inv
xgate_hi2 p2d ntest dp2 kickt hi2 hib2 vdd vss dac_oai5
xgate_lo2 p2d ntest dn2 lo2 lob2 vdd vss dac_oai
xinv_hi2 hib2 hi2 vdd vss dac_inv
xinv_lo2 lob2 lo2 vdd vss dac_inv
xgate_hi1 p2d ntest dp1 kickt hi1 hib1 vdd vss dac_oai5
xgate_lo1 p2d ntest dn1 lo1 lob1 vdd vss dac_oai
xinv_hi1 hib1 hi1 vdd vss dac_inv
xinv_lo1 lob1 lo1 vdd vss dac_inv
xgate_hi0 p2d ntest dp0 hi0 hib0 vdd vss dac_oai
xgate_lo0 p2d ntest dn0 kickt lo0 lob0 vdd vss dac_oai5
xinv_hi0 hib0 hi0 vdd vss dac_inv
xinv_lo0 lob0 lo0 vdd vss dac_inv

* TOP PLATES
* Both devices are low-threshold: near 0.9 V a standard PMOS is off at
* ss_cold and the low-threshold NMOS alone is about 44 kOhm um, which left a
* 10 ns time constant on the 0.5 pF a side. Sized as the Cs1 switches, with
* 24 um of NMOS in the p2 path; the reset has all of p1.
xtop_p_cm_n topp p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop_p_cm_p topp p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_p_n topp p2 outp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtop_p_p topp p2b outp vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xtop_n_cm_n topn p1e vcm vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xtop_n_cm_p topn p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xtop_n_n topn p2 outn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.15 ad=6.96 as=6.96 pd=48.58 ps=48.58
xtop_n_p topn p2b outn vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58

* UNIT 3, 8 CELLS A SIDE
* term -v: reset in p1, p side driven to vrefp on dp in p2, which pulls x1
* down. A PMOS passes vrefp and an NMOS vrefn with 1.4 V of drive, so 2 and
* 1 um give a few hundred ohms, well below the OTA settling time constant.
* The reset to vcm is a low-threshold pair of 2/4 um, 0.7 ns at ss_cold.
xc_3p0 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p1 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p2 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p3 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p4 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p5 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p6 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3p7 topp bp3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xref3p_hi bp3 hib3 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3p_lo bp3 lo3 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm3p_n bp3 reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm3p_p bp3 resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_3n0 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n1 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n2 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n3 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n4 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n5 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n6 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_3n7 topn bn3 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xref3n_hi bn3 lob3 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref3n_lo bn3 hi3 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm3n_n bn3 reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm3n_p bn3 resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UNIT 2, 8 CELLS A SIDE
xc_2p0 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2p1 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2p2 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2p3 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2p4 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2p5 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2p6 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2p7 topp bp2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xref2p_hi bp2 hib2 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2p_lo bp2 lo2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm2p_n bp2 reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm2p_p bp2 resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_2n0 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2n1 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2n2 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2n3 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2n4 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2n5 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2n6 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_2n7 topn bn2 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xref2n_hi bn2 lob2 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2n_lo bn2 hi2 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm2n_n bn2 reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm2n_p bn2 resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UNIT 1, 8 CELLS A SIDE
xc_1p0 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1p1 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1p2 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1p3 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1p4 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1p5 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1p6 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1p7 topp bp1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xref1p_hi bp1 hib1 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1p_lo bp1 lo1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm1p_n bp1 reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm1p_p bp1 resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_1n0 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1n1 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1n2 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1n3 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1n4 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1n5 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1n6 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_1n7 topn bn1 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xref1n_hi bn1 lob1 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref1n_lo bn1 hi1 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm1n_n bn1 reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm1n_p bn1 resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* UNIT 0, 8 CELLS A SIDE
xc_0p0 topp bp0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0p1 topp bp0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0p2 topp bp0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0p3 topp bp0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0p4 topp bp0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0p5 topp bp0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0p6 topp bp0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0p7 topp bp0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xref0p_hi bp0 hib0 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref0p_lo bp0 lo0 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm0p_n bp0 reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm0p_p bp0 resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xc_0n0 topn bn0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0n1 topn bn0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0n2 topn bn0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0n3 topn bn0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0n4 topn bn0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0n5 topn bn0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0n6 topn bn0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xc_0n7 topn bn0 sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xref0n_hi bn0 lob0 vrefp vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref0n_lo bn0 hi0 vrefn vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcm0n_n bn0 reset vcm vss sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcm0n_p bn0 resetb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PARASITICS
* MIM bottom plate (metal 3) to substrate, about 6 % of a branch (7.5 fF),
* plus 1 fF of local routing
cbp_3p bp3 vss 8.5f
cbp_3n bn3 vss 8.5f
cbp_2p bp2 vss 8.5f
cbp_2n bn2 vss 8.5f
cbp_1p bp1 vss 8.5f
cbp_1n bn1 vss 8.5f
cbp_0p bp0 vss 8.5f
cbp_0n bn0 vss 8.5f
* Plate-to-plate coupling of a drawn unit and its route, which the kit's MIM
* model leaves out. In the extracted first integrator Cs1 carries 1.28 fF a
* unit above its model value (0.835 fF of it in a lone unit). These units
* will be drawn the same way, so each branch carries eight times that.
cpe_3p topp bp3 10.2f
cpe_3n topn bn3 10.2f
cpe_2p topp bp2 10.2f
cpe_2n topn bn2 10.2f
cpe_1p topp bp1 10.2f
cpe_1n topn bn1 10.2f
cpe_0p topp bp0 10.2f
cpe_0n topn bn0 10.2f
* top-plate net across the four branches, about 100 um of metal 4
cw_topp topp vss 10f
cw_topn topn vss 10f

.ends dac
