* LOCAL GATES
* Drain and source areas use the 0.29 um contacted diffusion of the kit's minimum rules.
.subckt summer_inv in out vdd vss wn=0.42 wp=0.84
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends summer_inv

.subckt summer_nand a b out vdd vss wn=0.42 wp=0.42
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends summer_nand

.subckt summer_nor a b out vdd vss wn=0.42 wp=0.84
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends summer_nor

* Transmission gate, on while en is high. Both devices are low-threshold, because
* near the 0.9 V common mode a standard PMOS is off at ss_cold and a standard
* NMOS has about 0.2 V of overdrive.
.subckt summer_tg a b en enb vdd vss wn=1 wp=2
xn a en b vss sky130_fd_pr__nfet_01v8_lvt w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp a enb b vdd sky130_fd_pr__pfet_01v8_lvt w={wp} l=0.35 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends summer_tg

.subckt summer up un x1p x1n x2p x2n vcm a5 a4 a3 a2 a1 a0 test sump sumn
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd vss

* CONTROL
* Minimum gates. The input branch tracks in p1 unless TEST holds it at vcm;
* the bit selects are static.
xinv_test test ntest vdd vss summer_inv
xnand_track p1d ntest trackb vdd vss summer_nand
xinv_track trackb track vdd vss summer_inv
xnor_hold p2d test holdb vdd vss summer_nor
xinv_hold holdb hold vdd vss summer_inv
xinv_sign a5 nsign vdd vss summer_inv

xnand_sel0 a0 ntest selb0 vdd vss summer_nand
xinv_sel0 selb0 sel0 vdd vss summer_inv
xnand_sel1 a1 ntest selb1 vdd vss summer_nand
xinv_sel1 selb1 sel1 vdd vss summer_inv
xnand_sel2 a2 ntest selb2 vdd vss summer_nand
xinv_sel2 selb2 sel2 vdd vss summer_inv
xnand_sel3 a3 ntest selb3 vdd vss summer_nand
xinv_sel3 selb3 sel3 vdd vss summer_inv
xnand_sel4 a4 ntest selb4 vdd vss summer_nand
xinv_sel4 selb4 sel4 vdd vss summer_inv

* TOP PLATE RESET
* A latch set by p2d and cleared by p1e holds the reset through the dead
* time, because the comparators start their precharge at the clock edge and
* kick the summing node by about 0.1 V of common mode. The top plate is then
* released on that kick with the bottom plates still at vcm, so the summing
* node enters p1 at the ladder's common mode, which the comparators need to
* keep their signal and reference pairs balanced.
* 2/8 um gates switch the 12/24 um reset gates in about 0.3 ns
xnor_set p1e resetb reset vdd vss summer_nor wn=2 wp=8
xnor_clear p2d reset resetb vdd vss summer_nor wn=2 wp=8
* The latch takes two gate delays to clear, while the x1 and a2 bottom plates
* start to track 0.2 ns after p1e. A switch driven by p1e itself is therefore
* placed between the summing node and the latched one, so that the top plate
* is free before any bottom plate moves. 12/24 um a switch resets the 0.75 pF
* node to 0.1 % within p2 at ss_cold.
xtop_p sump topp p1eb p1e vdd vss summer_tg wn=12 wp=24
xtop_n sumn topn p1eb p1e vdd vss summer_tg wn=12 wp=24
xrst_p topp vcm reset resetb vdd vss summer_tg wn=12 wp=24
xrst_n topn vcm reset resetb vdd vss summer_tg wn=12 wp=24

* INPUT BRANCH, P SIDE
* term +u, 8 units; 1.5/3 um switches settle 0.1 pF in 0.2 ns, 0.8 ns at ss_cold
xc_up0 sump bup sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_up1 sump bup sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_up2 sump bup sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_up3 sump bup sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_up4 sump bup sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_up5 sump bup sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_up6 sump bup sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_up7 sump bup sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_up bup up track trackb vdd vss summer_tg wn=1.5 wp=3
xsw_up_cm bup vcm hold holdb vdd vss summer_tg wn=1 wp=2

* X1 BRANCH, P SIDE
* term +a1 x1, 8 units
xc_x1p0 sump bx1p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1p1 sump bx1p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1p2 sump bx1p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1p3 sump bx1p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1p4 sump bx1p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1p5 sump bx1p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1p6 sump bx1p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1p7 sump bx1p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_x1p bx1p x1p p1d p1db vdd vss summer_tg wn=1.5 wp=3
xsw_x1p_cm bx1p vcm p2d p2db vdd vss summer_tg wn=1 wp=2

* INPUT BRANCH, N SIDE
* term +u, 8 units
xc_un0 sumn bun sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_un1 sumn bun sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_un2 sumn bun sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_un3 sumn bun sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_un4 sumn bun sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_un5 sumn bun sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_un6 sumn bun sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_un7 sumn bun sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_un bun un track trackb vdd vss summer_tg wn=1.5 wp=3
xsw_un_cm bun vcm hold holdb vdd vss summer_tg wn=1 wp=2

* X1 BRANCH, N SIDE
* term +a1 x1, 8 units
xc_x1n0 sumn bx1n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1n1 sumn bx1n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1n2 sumn bx1n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1n3 sumn bx1n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1n4 sumn bx1n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1n5 sumn bx1n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1n6 sumn bx1n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_x1n7 sumn bx1n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_x1n bx1n x1n p1d p1db vdd vss summer_tg wn=1.5 wp=3
xsw_x1n_cm bx1n vcm p2d p2db vdd vss summer_tg wn=1 wp=2

* SIGN STEERING
* Static cross-coupling: with a5 high the p-side plates take x2n. The sign
* and bus gates carry the whole bank (up to 0.39 pF) in series with a bit's
* select gate, so they are 8/16 um to keep the path near 1 ns at ss_cold.
xsign_pp x2p sp nsign a5 vdd vss summer_tg wn=8 wp=16
xsign_pn x2n sp a5 nsign vdd vss summer_tg wn=8 wp=16
xsign_nn x2n sn nsign a5 vdd vss summer_tg wn=8 wp=16
xsign_np x2p sn a5 nsign vdd vss summer_tg wn=8 wp=16

* BANK BUS
xbus_p busp sp p1d p1db vdd vss summer_tg wn=8 wp=16
xbus_p_cm busp vcm p2d p2db vdd vss summer_tg wn=4 wp=8
xbus_n busn sn p1d p1db vdd vss summer_tg wn=8 wp=16
xbus_n_cm busn vcm p2d p2db vdd vss summer_tg wn=4 wp=8

* A2 BIT 4, 16 UNITS A SIDE
* term +a2 x2, sign from the steering above. Select gates are 0.25 um of NMOS
* a unit. Idle units sit on vcm in both phases through gates as wide, because
* their top plates follow the summing node.
xc_a4p0 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p1 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p2 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p3 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p4 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p5 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p6 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p7 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p8 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p9 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p10 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p11 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p12 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p13 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p14 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4p15 sump b4p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_a4p b4p busp sel4 selb4 vdd vss summer_tg wn=4 wp=8
xsw_a4p_cm b4p vcm selb4 sel4 vdd vss summer_tg wn=4 wp=8
xc_a4n0 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n1 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n2 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n3 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n4 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n5 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n6 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n7 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n8 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n9 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n10 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n11 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n12 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n13 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n14 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a4n15 sumn b4n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_a4n b4n busn sel4 selb4 vdd vss summer_tg wn=4 wp=8
xsw_a4n_cm b4n vcm selb4 sel4 vdd vss summer_tg wn=4 wp=8

* A2 BIT 3, 8 UNITS A SIDE
xc_a3p0 sump b3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3p1 sump b3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3p2 sump b3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3p3 sump b3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3p4 sump b3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3p5 sump b3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3p6 sump b3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3p7 sump b3p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_a3p b3p busp sel3 selb3 vdd vss summer_tg wn=2 wp=4
xsw_a3p_cm b3p vcm selb3 sel3 vdd vss summer_tg wn=2 wp=4
xc_a3n0 sumn b3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3n1 sumn b3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3n2 sumn b3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3n3 sumn b3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3n4 sumn b3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3n5 sumn b3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3n6 sumn b3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a3n7 sumn b3n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_a3n b3n busn sel3 selb3 vdd vss summer_tg wn=2 wp=4
xsw_a3n_cm b3n vcm selb3 sel3 vdd vss summer_tg wn=2 wp=4

* A2 BIT 2, 4 UNITS A SIDE
xc_a2p0 sump b2p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a2p1 sump b2p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a2p2 sump b2p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a2p3 sump b2p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_a2p b2p busp sel2 selb2 vdd vss summer_tg wn=1 wp=2
xsw_a2p_cm b2p vcm selb2 sel2 vdd vss summer_tg wn=1 wp=2
xc_a2n0 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a2n1 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a2n2 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a2n3 sumn b2n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_a2n b2n busn sel2 selb2 vdd vss summer_tg wn=1 wp=2
xsw_a2n_cm b2n vcm selb2 sel2 vdd vss summer_tg wn=1 wp=2

* A2 BIT 1, 2 UNITS A SIDE
xc_a1p0 sump b1p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a1p1 sump b1p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_a1p b1p busp sel1 selb1 vdd vss summer_tg wn=0.5 wp=1
xsw_a1p_cm b1p vcm selb1 sel1 vdd vss summer_tg wn=0.5 wp=1
xc_a1n0 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xc_a1n1 sumn b1n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_a1n b1n busn sel1 selb1 vdd vss summer_tg wn=0.5 wp=1
xsw_a1n_cm b1n vcm selb1 sel1 vdd vss summer_tg wn=0.5 wp=1

* A2 BIT 0, 1 UNIT A SIDE
xc_a0p0 sump b0p sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_a0p b0p busp sel0 selb0 vdd vss summer_tg wn=0.42 wp=0.84
xsw_a0p_cm b0p vcm selb0 sel0 vdd vss summer_tg wn=0.42 wp=0.84
xc_a0n0 sumn b0n sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xsw_a0n b0n busn sel0 selb0 vdd vss summer_tg wn=0.42 wp=0.84
xsw_a0n_cm b0n vcm selb0 sel0 vdd vss summer_tg wn=0.42 wp=0.84

* PARASITICS
* MIM bottom plate (metal 3) to substrate, about 6 % of the unit (0.75 fF),
* plus about 1 fF of local routing on each bottom-plate net
cbp_up bup vss 7f
cbp_un bun vss 7f
cbp_x1p bx1p vss 7f
cbp_x1n bx1n vss 7f
cbp_4p b4p vss 13f
cbp_4n b4n vss 13f
cbp_3p b3p vss 7f
cbp_3n b3n vss 7f
cbp_2p b2p vss 4f
cbp_2n b2n vss 4f
cbp_1p b1p vss 2.5f
cbp_1n b1n vss 2.5f
cbp_0p b0p vss 2f
cbp_0n b0n vss 2f
* bank bus and steering nodes, about 60 um of metal 2 each
cw_busp busp vss 6f
cw_busn busn vss 6f
cw_sp sp vss 4f
cw_sn sn vss 4f
cw_topp topp vss 2f
cw_topn topn vss 2f
* summing node: top plates of 47 units and the route to the comparators,
* about 15 fF a side; it sets the threshold scale with the comparator gates
cw_sump sump vss 15f
cw_sumn sumn vss 15f

.ends summer
