.subckt quantizer sump sumn vrefp vrefn test dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 d3 d2 d1 d0 lat done vdd vss

* LADDER
xladder vrefp vrefn r3 r2 rm r1 r0 vss ladder

* COMPARATORS
* Thresholds of +88, +29, -29 and -88 mV at the preamplifier gates. With
* the summer's scale and the coupling of each comparator's input capacitors
* they sit at y = +3/4, +1/4, -1/4 and -3/4 FS. done resets the gates to the
* taps while the summer holds y at zero.
xcmp3 sump sumn r3 r0 lat done dp3 dn3 d3 d3b vdd vss comparator
xcmp2 sump sumn ref2p ref2n lat done dp2 dn2 d2 d2b vdd vss comparator
xcmp1 sump sumn r1 r2 lat done dp1 dn1 d1 d1b vdd vss comparator
xcmp0 sump sumn r0 r3 lat done dp0 dn0 d0 d0b vdd vss comparator

* TEST RE-REFERENCE
* TEST moves both references of comparator 2 to rm (threshold zero). Each
* reference gate keeps 0.2 pF of its own behind the switch, so the little
* kick that passes the preamplifier does not move it.
xtest_n ntest test vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xtest_p ntest test vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xref2p_n r2 ntest ref2p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref2p_p r2 test ref2p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2p_tn rm test ref2p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref2p_tp rm ntest ref2p vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2n_n r1 ntest ref2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref2n_p r1 test ref2n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xref2n_tn rm test ref2n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xref2n_tp rm ntest ref2n vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xc_ref2p ref2p vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
xc_ref2n ref2n vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* DONE
* High once every comparator has raised one of its raw outputs; both are low
* in precharge. The four-high PMOS stack is sized for the rising edge, which
* releases p2.
xund3_na und3 dp3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xund3_nb und3 dn3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xund3_pa und3_m dp3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xund3_pb und3 dn3 und3_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xund2_na und2 dp2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xund2_nb und2 dn2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xund2_pa und2_m dp2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xund2_pb und2 dn2 und2_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xund1_na und1 dp1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xund1_nb und1 dn1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xund1_pa und1_m dp1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xund1_pb und1 dn1 und1_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xund0_na und0 dp0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xund0_nb und0 dn0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xund0_pa und0_m dp0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xund0_pb und0 dn0 und0_m vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdone_n3 done und3 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdone_n2 done und2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdone_n1 done und1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdone_n0 done und0 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xdone_p3 done_m3 und3 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_p2 done_m2 und2 done_m3 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_p1 done_m1 und1 done_m2 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdone_p0 done und0 done_m1 vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* WIRE LOADS
* latched code to the output pins, about 100 um each
cw_d3 d3 vss 10f
cw_d2 d2 vss 10f
cw_d1 d1 vss 10f
cw_d0 d0 vss 10f
cw_done done vss 10f         $ to the phase generator, about 100 um

.ends quantizer
