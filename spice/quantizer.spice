.subckt quantizer sump sumn vrefp vrefn test dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 d3 d2 d1 d0 lat vdd vss

* LADDER
xladder vrefp vrefn r3 r2 rm r1 r0 vss ladder

* COMPARATORS
* thresholds of +107, +36, -36 and -107 mV at the summing node, which the
* summer's scale of 0.145 places near y = +3/4, +1/4, -1/4 and -3/4 FS
xcmp3 sump sumn r3 r0 lat dp3 dn3 d3 d3b vdd vss comparator
xcmp2 sump sumn ref2p ref2n lat dp2 dn2 d2 d2b vdd vss comparator
xcmp1 sump sumn r1 r2 lat dp1 dn1 d1 d1b vdd vss comparator
xcmp0 sump sumn r0 r3 lat dp0 dn0 d0 d0b vdd vss comparator

* TEST RE-REFERENCE
* TEST moves both references of comparator 2 to rm (threshold zero). Each
* reference gate keeps 0.2 pF of its own behind the switch; without it the
* gate floats during evaluation, takes twice the common-mode kick of the
* summing node and the threshold collapses. Minimum inverter; 1/2 um switches
* settle the 0.2 pF in about 0.2 ns.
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

* WIRE LOADS
* latched code to the output pins, about 100 um each
cw_d3 d3 vss 10f
cw_d2 d2 vss 10f
cw_d1 d1 vss 10f
cw_d0 d0 vss 10f

.ends quantizer
