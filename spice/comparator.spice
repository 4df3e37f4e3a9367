.subckt comparator inp inn refp refn clk rst outp outn q qb vdd vss

* INPUT COUPLING
* The inputs reach the preamplifier through 200 fF, and rst pulls its gates
* to the references once every comparator has decided, while the summer holds
* y at zero. A gate then sits at its reference plus the share of y that
* couples through, so the threshold is a difference of references and the
* floating summing node's common mode drops out. p takes refn and n takes
* refp, so outp rises for inp - inn above refp - refn. The capacitors are
* large against the preamplifier gates, whose capacitance moves with bias
* and corner, so that share stays near 0.9.
xc_inp gp inp sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_inn gn inn sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* bottom plates on the inputs, about 6 %
cb_inp inp vss 12f
cb_inn inn vss 12f
* Transmission gates, because at ss_cold with its body effect an NMOS alone
* does not pass the 0.94 V tap.
xm_rstb_n rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_rstb_p rstb rst vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_rstp_n gp rst refn vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_rstp_p gp rstb refn vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm_rstn_n gn rst refp vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm_rstn_p gn rstb refp vdd sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.24 as=0.24 pd=2.26 ps=2.26

* PREAMPLIFIER
* Static, so no evaluation reaches the inputs. Regular threshold devices for
* matching: 3.2 um2 each gives about 2.7 mV sigma for the pair, and keeps
* the gate capacitance small against the coupling capacitors.
xm_pin lm gp pcs vss sky130_fd_pr__nfet_01v8 w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xm_pinn lp gn pcs vss sky130_fd_pr__nfet_01v8 w=4 l=0.8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* about 20 uA at tt; the tail and the loads are the same poly, so the output
* common mode tracks across corners
xr_tail pcs vss vss sky130_fd_pr__res_high_po_0p35 l=10
xr_loadp vdd lp vss sky130_fd_pr__res_high_po_0p69 l=90
xr_loadm vdd lm vss sky130_fd_pr__res_high_po_0p69 l=90

* LATCH INPUT PAIR
xm1 xa lp tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58
xm2 xb lm tail vss sky130_fd_pr__nfet_01v8 w=6 l=0.3 ad=1.74 as=1.74 pd=12.58 ps=12.58

* TAIL
xm5 tail clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* LATCH
xm6 ya yb xa vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm7 yb ya xb vss sky130_fd_pr__nfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm8 ya yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58
xm9 yb ya vdd vdd sky130_fd_pr__pfet_01v8 w=1.5 l=0.2 ad=0.435 as=0.435 pd=3.58 ps=3.58

* PRECHARGE
xm10 xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm11 xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm12 ya clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78
xm13 yb clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* RAW OUTPUTS
* outp rises when the inp side wins; they drive the DAC gating, the SR latch
* and the done gate
xm14 outp ya vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xm15 outp ya vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98
xm16 outn yb vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xm17 outn yb vdd vdd sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.35 as=0.35 pd=2.98 ps=2.98

* SR LATCH
* minimum NOR gates: outp sets q, outn resets it, and both are low in precharge
xm18 q outn vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm19 q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm20 q1 outn vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm21 q qb q1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm22 qb outp vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm23 qb q vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xm24 qb1 outp vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xm25 qb q qb1 vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26

* WIRE LOADS
* internal nodes, about 1 fF each of local metal
cxa xa vss 1f
cxb xb vss 1f
cya ya vss 1f
cyb yb vss 1f
clp lp vss 2f
clm lm vss 2f
cgp gp vss 2f
cgn gn vss 2f

.ends comparator
