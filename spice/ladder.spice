.subckt ladder vrefp vrefn r3 r2 rm r1 r0 vss

* UNIT RESISTORS
* 68 equal units of about 0.74 kOhm (w 1.41, l 2), so every tap is a ratio
* of unit counts and the head resistance tracks. Outer strings of 31 units put
* the 3/4 FS taps at 6/68 of vrefp - vrefn, which matches the summer's
* scale times the coupling into the comparators' preamplifiers.

* VREFP TO R3, 31 UNITS
xr0 vrefp n1 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr1 n1 n2 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr2 n2 n3 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr3 n3 n4 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr4 n4 n5 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr5 n5 n6 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr6 n6 n7 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr7 n7 n8 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr8 n8 n9 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr9 n9 n10 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr10 n10 n11 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr11 n11 n12 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr12 n12 n13 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr13 n13 n14 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr14 n14 n15 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr15 n15 n16 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr16 n16 n17 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr17 n17 n18 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr18 n18 n19 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr19 n19 n20 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr20 n20 n21 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr21 n21 n22 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr22 n22 n23 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr23 n23 n24 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr24 n24 n25 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr25 n25 n26 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr26 n26 n27 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr27 n27 n28 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr28 n28 n29 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr29 n29 n30 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr30 n30 r3 vss sky130_fd_pr__res_high_po w=1.41 l=2

* R3 TO R2, 2 UNITS
xr31 r3 n32 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr32 n32 r2 vss sky130_fd_pr__res_high_po w=1.41 l=2

* R2 TO RM, 1 UNIT
xr33 r2 rm vss sky130_fd_pr__res_high_po w=1.41 l=2

* RM TO R1, 1 UNIT
xr34 rm r1 vss sky130_fd_pr__res_high_po w=1.41 l=2

* R1 TO R0, 2 UNITS
xr35 r1 n36 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr36 n36 r0 vss sky130_fd_pr__res_high_po w=1.41 l=2

* R0 TO VREFN, 31 UNITS
xr37 r0 n38 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr38 n38 n39 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr39 n39 n40 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr40 n40 n41 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr41 n41 n42 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr42 n42 n43 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr43 n43 n44 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr44 n44 n45 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr45 n45 n46 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr46 n46 n47 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr47 n47 n48 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr48 n48 n49 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr49 n49 n50 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr50 n50 n51 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr51 n51 n52 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr52 n52 n53 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr53 n53 n54 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr54 n54 n55 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr55 n55 n56 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr56 n56 n57 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr57 n57 n58 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr58 n58 n59 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr59 n59 n60 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr60 n60 n61 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr61 n61 n62 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr62 n62 n63 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr63 n63 n64 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr64 n64 n65 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr65 n65 n66 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr66 n66 n67 vss sky130_fd_pr__res_high_po w=1.41 l=2
xr67 n67 vrefn vss sky130_fd_pr__res_high_po w=1.41 l=2
* TAP DECOUPLING
* The taps carry no gate. They recharge the comparators' input capacitors
* while done is high, and these capacitors hold them through that charge.
xc_r3 r3 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc_r2 r2 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_rm rm vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14
xc_r1 r1 vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_r0 r0 vss sky130_fd_pr__cap_mim_m3_1 w=14 l=14

* WIRE LOADS
* tap routes to two comparators each, about 50 um of metal 2
cw_r3 r3 vss 5f
cw_r2 r2 vss 5f
cw_rm rm vss 5f
cw_r1 r1 vss 5f
cw_r0 r0 vss 5f

.ends ladder
