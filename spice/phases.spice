* LOCAL GATES
* Drain and source areas use the 0.29 um contacted diffusion of the kit's minimum rules.
.subckt phases_inv in out vdd vss wn=0.84 wp=2 l=0.15
xn out in vss vss sky130_fd_pr__nfet_01v8 w={wn} l={l} ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xp out in vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l={l} ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phases_inv

.subckt phases_nand a b out vdd vss wn=1.68 wp=2
xna out a mid vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb mid b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa out a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phases_nand

.subckt phases_nor a b out vdd vss wn=0.84 wp=4
xna out a vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xnb out b vss vss sky130_fd_pr__nfet_01v8 w={wn} l=0.15 ad={0.29*wn} as={0.29*wn} pd={2*wn+0.58} ps={2*wn+0.58}
xpa mid a vdd vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
xpb out b mid vdd sky130_fd_pr__pfet_01v8 w={wp} l=0.15 ad={0.29*wp} as={0.29*wp} pd={2*wp+0.58} ps={2*wp+0.58}
.ends phases_nor

* Two tapered stages, non-inverting. The full-size last stage (16/48 um) is
* for the bottom-plate and summing-node lines, about 0.3 pF each in the
* modulator, so the edge stays under 150 ps at the slow corner.
.subckt phases_driver in out vdd vss wn=16 wp=48
xa in mid vdd vss phases_inv wn={wn/4} wp={wp/4}
xb mid out vdd vss phases_inv wn={wn} wp={wp}
.ends phases_driver

.subckt phases clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd vss

* CLOCK INPUT
xin0 clk clkb vdd vss phases_inv wn=1 wp=2.5
xin1 clkb clkt vdd vss phases_inv wn=1 wp=2.5

* NON-OVERLAP LATCH
* Each side starts only after the other side's last output (p1db, p2db) has
* gone inactive at the pin, then through a delay of six long-channel inverters,
* so a slow heavily loaded line cannot eat the dead time.
xnand1 clkt done2 start1 vdd vss phases_nand
xnand2 clkb done1 start2 vdd vss phases_nand
xdly1a p1db dly1a vdd vss phases_inv wn=0.42 wp=1 l=0.5
xdly1b dly1a dly1b vdd vss phases_inv wn=0.42 wp=1 l=0.5
xdly1c dly1b dly1c vdd vss phases_inv wn=0.42 wp=1 l=0.5
xdly1d dly1c dly1d vdd vss phases_inv wn=0.42 wp=1 l=0.5
xdly1e dly1d dly1e vdd vss phases_inv wn=0.42 wp=1 l=0.5
xdly1f dly1e done1 vdd vss phases_inv wn=0.42 wp=1 l=0.5
xdly2a p2db dly2a vdd vss phases_inv wn=0.42 wp=1 l=0.5
xdly2b dly2a dly2b vdd vss phases_inv wn=0.42 wp=1 l=0.5
xdly2c dly2b dly2c vdd vss phases_inv wn=0.42 wp=1 l=0.5
xdly2d dly2c dly2d vdd vss phases_inv wn=0.42 wp=1 l=0.5
xdly2e dly2d dly2e vdd vss phases_inv wn=0.42 wp=1 l=0.5
xdly2f dly2e done2 vdd vss phases_inv wn=0.42 wp=1 l=0.5

* P1 CHAIN
* Taps four inverters apart give about 0.1 ns between early, normal and late.
xc1_1 start1 t1_1 vdd vss phases_inv
xc1_2 t1_1 t1_2 vdd vss phases_inv
xc1_3 t1_2 t1_3 vdd vss phases_inv
xc1_4 t1_3 t1_4 vdd vss phases_inv
xc1_5 t1_4 t1_5 vdd vss phases_inv
xc1_6 t1_5 t1_6 vdd vss phases_inv
xc1_7 t1_6 t1_7 vdd vss phases_inv
xc1_8 t1_7 t1_8 vdd vss phases_inv
xc1_9 t1_8 t1_9 vdd vss phases_inv
xc1_10 t1_9 t1_10 vdd vss phases_inv

* P2 CHAIN
xc2_1 start2 t2_1 vdd vss phases_inv
xc2_2 t2_1 t2_2 vdd vss phases_inv
xc2_3 t2_2 t2_3 vdd vss phases_inv
xc2_4 t2_3 t2_4 vdd vss phases_inv
xc2_5 t2_4 t2_5 vdd vss phases_inv
xc2_6 t2_5 t2_6 vdd vss phases_inv
xc2_7 t2_6 t2_7 vdd vss phases_inv
xc2_8 t2_7 t2_8 vdd vss phases_inv
xc2_9 t2_8 t2_9 vdd vss phases_inv
xc2_10 t2_9 t2_10 vdd vss phases_inv

* OUTPUT DRIVERS
* p1 and p2e carry only the c2 bank and the CMFB switches (about 0.1 pF),
* so they get half the driver.
xdrv_p1e t1_1 p1e vdd vss phases_driver
xdrv_p1eb t1_2 p1eb vdd vss phases_driver
xdrv_p1 t1_5 p1 vdd vss phases_driver wn=8 wp=24
xdrv_p1b t1_6 p1b vdd vss phases_driver wn=8 wp=24
xdrv_p1d t1_9 p1d vdd vss phases_driver
xdrv_p1db t1_10 p1db vdd vss phases_driver
xdrv_p2e t2_1 p2e vdd vss phases_driver wn=8 wp=24
xdrv_p2eb t2_2 p2eb vdd vss phases_driver wn=8 wp=24
xdrv_p2 t2_5 p2 vdd vss phases_driver
xdrv_p2b t2_6 p2b vdd vss phases_driver
xdrv_p2d t2_9 p2d vdd vss phases_driver
xdrv_p2db t2_10 p2db vdd vss phases_driver

* COMPARATOR CLOCK
* lat rises once p1d has opened the summer's bottom plates, so y is frozen
* while the comparators decide, and falls straight from the clock edge,
* ahead of the end of p2.
xlatch_gate clkt p1d latch_n vdd vss phases_nor
xdrv_lat latch_n lat vdd vss phases_driver wn=8 wp=24

.ends phases
