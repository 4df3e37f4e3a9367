* LOCAL GATES
* Drain and source areas use the 0.29 um contacted diffusion of the kit's minimum rules.
.subckt phases_inv in out vdd vss wn=0.42 wp=1 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phases_inv

.subckt phases_nor a b out vdd vss wn=1 wp=3
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phases_nor

.subckt phases_nand a b out vdd vss wn=1 wp=1.5
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phases_nand

* out = not (a and b and (c or d))
.subckt phases_start a b c d out vdd vss wn=1.5 wp=1.5
xna out a m1 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb m1 b m2 vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnc m2 c vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnd m2 d vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpc out c m3 vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={0.58*wp} as={0.58*wp} pd={4*wp+0.58} ps={4*wp+0.58}
xpd m3 d vdd vdd sky130_fd_pr__pfet_01v8 w={2*wp} l=0.15 ad={0.58*wp} as={0.58*wp} pd={4*wp+0.58} ps={4*wp+0.58}
.ends phases_start

.subckt phases clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat done vdd vss

* CLOCK INPUT
xin clk ckb vdd vss phases_inv wn=1 wp=2.5

* COMPARATOR CLOCK
* lat follows the pin directly, so the comparators start as p1 begins to
* close. Their preamplifiers keep the evaluation off the summing node, so
* y need not be frozen first.
xlat clk lat vdd vss phases_inv wn=4 wp=12

* DEAD TIME
* Each side starts once the other side's last line (p1d, p2d) has fallen
* through a three-inverter sense. On the p2 to p1 edge the sense is minimum
* length, because the extracted first integrator's load on p2d already gives
* 0.55 ns at ss_hot; the p1 to p2 edge also waits for done, so its middle
* stage stays long.
xs1a p2d s1a vdd vss phases_inv wn=0.42 wp=1
xs1b s1a s1b vdd vss phases_inv wn=0.42 wp=1 l=0.15
xs1c s1b p2off vdd vss phases_inv wn=0.42 wp=1
xs2a p1d s2a vdd vss phases_inv wn=0.42 wp=1
xs2b s2a s2b vdd vss phases_inv wn=0.42 wp=1 l=0.6
xs2c s2b p1off vdd vss phases_inv wn=0.42 wp=1

* P2 RELEASE
* p2 waits for the quantizer's done as well, so the summer reset and the
* DAC charge never reach an undecided comparator. A four-stage delay from
* CLK falling stands in for done if a comparator hangs.
xfb1 ckb fb1 vdd vss phases_inv wn=0.42 wp=1 l=0.55
xfb2 fb1 fb2 vdd vss phases_inv wn=0.42 wp=1 l=0.6
xfb3 fb2 fb3 vdd vss phases_inv wn=0.42 wp=1 l=0.6
xfb4 fb3 fallback vdd vss phases_inv wn=0.42 wp=1 l=0.6

* START GATES
xstart1 clk p2off start1 vdd vss phases_nand
xstart2 ckb p1off done fallback start2 vdd vss phases_start
xpre1 start1 go1 vdd vss phases_inv wn=4 wp=12
xpre2 start2 go2 vdd vss phases_inv wn=3 wp=9

* P1 LINES
* One chain of drivers, each line driving the next, so that the early copy
* always falls first and the late copy last. Widths follow the line loads.
xp1eb go1 p1eb vdd vss phases_inv wn=16 wp=48
xp1e p1eb p1e vdd vss phases_inv wn=8 wp=24
xp1b p1e p1b vdd vss phases_inv wn=5 wp=15
xp1 p1b p1 vdd vss phases_inv wn=12 wp=36
xp1db p1 p1db vdd vss phases_inv wn=20 wp=60
xp1d p1db p1d vdd vss phases_inv wn=8 wp=24

* P2 LINES
* p2d rises with p2e but falls about 0.5 ns after p2, because the banks gate
* their top-plate switches from p2 and their bottom-plate switches from p2d,
* each through two slow gates of their own. A bottom plate that lets go
* while its top plate still touches the summing node moves charge into Ci1.
xp2eb go2 p2eb vdd vss phases_inv wn=8 wp=24
xp2e p2eb p2e vdd vss phases_inv wn=6 wp=18
xp2b p2e p2b vdd vss phases_inv wn=10 wp=30
xp2 p2b p2 vdd vss phases_inv wn=9 wp=27
xhold2a p2 hold2a vdd vss phases_inv wn=0.42 wp=1 l=0.4
xhold2b hold2a hold2 vdd vss phases_inv wn=0.42 wp=1 l=0.4
xlate2 go2 hold2 late2b vdd vss phases_nor
xlate2i late2b late2 vdd vss phases_inv wn=3 wp=9
xp2db late2 p2db vdd vss phases_inv wn=10 wp=30
xp2d p2db p2d vdd vss phases_inv wn=8 wp=24

.ends phases
