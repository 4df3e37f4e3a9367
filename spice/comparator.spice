.subckt comparator inp inn refp refn clk outp outn q qb vdd vss

* INPUT PAIRS
* 4.8 um2 a device keeps the offset of both pairs together under 5 mV sigma
xm1 xa inp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm2 xb inn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm3 xa refn tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58
xm4 xb refp tail vss sky130_fd_pr__nfet_01v8 w=12 l=0.4 ad=3.48 as=3.48 pd=24.58 ps=24.58

* TAIL
* wide, so the input pairs and not the tail set the first integration at ss_cold
xm5 tail clk vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58

* LATCH
* short for regeneration speed, with enough area to keep the latch offset
* small after the gain of the first integration
xm6 ya yb xa vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm7 yb ya xb vss sky130_fd_pr__nfet_01v8 w=3 l=0.2 ad=0.87 as=0.87 pd=6.58 ps=6.58
xm8 ya yb vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm9 yb ya vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PRECHARGE
* minimum devices restore all four nodes well within the precharge
xm10 xa clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 xb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm12 ya clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm13 yb clk vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* RAW OUTPUTS
* outp rises when the inp side wins; sized for the DAC gating gates and the latch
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

.ends comparator
