first integrator capacitor ratios and OTA offset through the real cells
* The same deck is one of the model's block simulations, so it is kept short:
* CLEAR holds four clocks, since the OTA's common-mode line starts near its
* bias as in the loop.

.include spice/integrator_fe.spice

* SUPPLY, REFERENCES AND BIAS
vsupply vdd 0 {vdd}
vrefp_source vrefp_src 0 1.4
rrefp_out vrefp_src vrefp 10
crefp vrefp 0 100n
vrefn_source vrefn_src 0 0.4
rrefn_out vrefn_src vrefn 10
crefn vrefn 0 100n
vcm_source vcm_src 0 0.9
rcm_out vcm_src vcm 10
ccm vcm 0 100n
vbias_rail bias_rail 0 1.8
ibias_source bias_rail ibias 10u
rbias_out bias_rail ibias 10Meg
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* PHASES
* 100 ns period, p1 first. The clock runs five times slower than in the loop
* so that every step has settled long before its phase ends, because
* settling error and OTA gain are separate model parameters and must stay
* out of the ratios. The edges are spaced as in the loop: early, plain and
* late copies 0.1 ns apart on both edges, and the dead time from the late
* copy of one phase to the early copy of the next. The comparator clock
* falls 1 ns before p2 ends.
.param dead=0.3n
vp1e p1e_src 0 pulse({vdd} 0 48.5n 0.1n 0.1n {49.2n + dead} 100n)
vp1 p1_src 0 pulse({vdd} 0 48.6n 0.1n 0.1n {49.2n + dead} 100n)
vp1d p1d_src 0 pulse({vdd} 0 48.7n 0.1n 0.1n {49.2n + dead} 100n)
vp1eb p1eb_src 0 pulse(0 {vdd} 48.5n 0.1n 0.1n {49.2n + dead} 100n)
vp1b p1b_src 0 pulse(0 {vdd} 48.6n 0.1n 0.1n {49.2n + dead} 100n)
vp1db p1db_src 0 pulse(0 {vdd} 48.7n 0.1n 0.1n {49.2n + dead} 100n)
vp2e p2e_src 0 pulse(0 {vdd} {48.8n + dead} 0.1n 0.1n {48.6n - dead} 100n)
vp2 p2_src 0 pulse(0 {vdd} {48.9n + dead} 0.1n 0.1n {48.6n - dead} 100n)
vp2d p2d_src 0 pulse(0 {vdd} {49n + dead} 0.1n 0.1n {48.6n - dead} 100n)
vp2eb p2eb_src 0 pulse({vdd} 0 {48.8n + dead} 0.1n 0.1n {48.6n - dead} 100n)
vp2b p2b_src 0 pulse({vdd} 0 {48.9n + dead} 0.1n 0.1n {48.6n - dead} 100n)
vp2db p2db_src 0 pulse({vdd} 0 {49n + dead} 0.1n 0.1n {48.6n - dead} 100n)
vlat lat_src 0 pulse(0 {vdd} 48.8n 0.1n 0.1n 47.7n 100n)
rp1e p1e_src p1e 100
rp1 p1_src p1 100
rp1d p1d_src p1d 100
rp1eb p1eb_src p1eb 100
rp1b p1b_src p1b 100
rp1db p1db_src p1db 100
rp2e p2e_src p2e 100
rp2 p2_src p2 100
rp2d p2d_src p2d 100
rp2eb p2eb_src p2eb 100
rp2b p2b_src p2b 100
rp2db p2db_src p2db 100
rlat lat_src lat 100

* INPUT U
* +0.5 V then -0.5 V differential in clocks 4 and 5, from 50 Ohm and 1 pF
* of pad a side; changed in mid-p2, so it is still while Cs1 samples it
vup up_src 0 pwl(0 0.9 375n 0.9 375.1n 1.15 475n 1.15 475.1n 0.65 575n 0.65 575.1n 0.9)
vun un_src 0 pwl(0 0.9 375n 0.9 375.1n 0.65 475n 0.65 475.1n 1.15 575n 1.15 575.1n 0.9)
rup up_src up 50
run un_src un 50
cup up 0 1p
cun un 0 1p

* X2 DRIVE
* +0.5 V and -0.5 V differential in turn over clocks 6 to 17, from the
* second OTA (300 Ohm closed loop) and its route; changed in mid-p1, so it is
* still while the g bank is driven in p2
vx2p x2p_src 0 pwl(0 0.9 625n 0.9 625.1n 1.15 725n 1.15 725.1n 0.65 825n 0.65 825.1n 1.15
+ 925n 1.15 925.1n 0.65 1025n 0.65 1025.1n 1.15 1125n 1.15 1125.1n 0.65 1225n 0.65 1225.1n 1.15
+ 1325n 1.15 1325.1n 0.65 1425n 0.65 1425.1n 1.15 1525n 1.15 1525.1n 0.65 1625n 0.65 1625.1n 1.15
+ 1725n 1.15 1725.1n 0.65 1825n 0.65 1825.1n 0.9)
vx2n x2n_src 0 pwl(0 0.9 625n 0.9 625.1n 0.65 725n 0.65 725.1n 1.15 825n 1.15 825.1n 0.65
+ 925n 0.65 925.1n 1.15 1025n 1.15 1025.1n 0.65 1125n 0.65 1125.1n 1.15 1225n 1.15 1225.1n 0.65
+ 1325n 0.65 1325.1n 1.15 1425n 1.15 1425.1n 0.65 1525n 0.65 1525.1n 1.15 1625n 1.15 1625.1n 0.65
+ 1725n 0.65 1725.1n 1.15 1825n 1.15 1825.1n 0.9)
rx2p x2p_src x2p 300
rx2n x2n_src x2n 300
cx2p x2p 0 30f
cx2n x2n 0 30f

* CODE PINS
* One g bit at a time for two clocks, changed in mid-p1 while the bank
* resets. CLEAR holds the OTA in unity feedback for four clocks while the
* common mode settles, and the differential output then is its offset.
vg0 g0_src 0 pwl(0 0 620n 0 620.1n {vdd} 820n {vdd} 820.1n 0)
vg1 g1_src 0 pwl(0 0 820n 0 820.1n {vdd} 1020n {vdd} 1020.1n 0)
vg2 g2_src 0 pwl(0 0 1020n 0 1020.1n {vdd} 1220n {vdd} 1220.1n 0)
vg3 g3_src 0 pwl(0 0 1220n 0 1220.1n {vdd} 1420n {vdd} 1420.1n 0)
vg4 g4_src 0 pwl(0 0 1420n 0 1420.1n {vdd} 1620n {vdd} 1620.1n 0)
vg5 g5_src 0 pwl(0 0 1620n 0 1620.1n {vdd} 1820n {vdd} 1820.1n 0)
rg0 g0_src g0 1k
rg1 g1_src g1 1k
rg2 g2_src g2 1k
rg3 g3_src g3 1k
rg4 g4_src g4 1k
rg5 g5_src g5 1k
vclear clear_src 0 pwl(0 {vdd} 420n {vdd} 420.1n 0)
rclear clear_src clear 1k
vtest test_src 0 0
rtest test_src test 1k
vkick kick_src 0 0
rkick kick_src kick 1k

* COMPARATOR DECISIONS
* Raw comparator outputs for the DAC through 1 kOhm, high from 0.5 ns after
* p2d rises until 0.9 ns before p2 ends, when the comparators precharge on
* the clock edge, so the DAC must hold its drive to the end of p2 by itself.
* Clocks 18 to 25 drive the units as
*   18: + + - -   19: - + - -   20: + + + -   21: + - + -
*   22: + - + -   23: + - - -   24: + + - +   25: + + - -
* (units 3 2 1 0), so each pair flips one unit and x1 stays within 0.5 V.
.param hi={vdd}
vdp3 dp3_src 0 pwl(0 0 1849.9n 0 1850n {hi} 1896.7n {hi} 1896.8n 0 2049.9n 0 2050n {hi}
+ 2096.7n {hi} 2096.8n 0 2149.9n 0 2150n {hi} 2196.7n {hi} 2196.8n 0 2249.9n 0 2250n {hi}
+ 2296.7n {hi} 2296.8n 0 2349.9n 0 2350n {hi} 2396.7n {hi} 2396.8n 0 2449.9n 0 2450n {hi}
+ 2496.7n {hi} 2496.8n 0 2549.9n 0 2550n {hi} 2596.7n {hi} 2596.8n 0)
vdp2 dp2_src 0 pwl(0 0 1849.9n 0 1850n {hi} 1896.7n {hi} 1896.8n 0 1949.9n 0 1950n {hi}
+ 1996.7n {hi} 1996.8n 0 2049.9n 0 2050n {hi} 2096.7n {hi} 2096.8n 0 2449.9n 0 2450n {hi}
+ 2496.7n {hi} 2496.8n 0 2549.9n 0 2550n {hi} 2596.7n {hi} 2596.8n 0)
vdp1 dp1_src 0 pwl(0 0 2049.9n 0 2050n {hi} 2096.7n {hi} 2096.8n 0 2149.9n 0 2150n {hi}
+ 2196.7n {hi} 2196.8n 0 2249.9n 0 2250n {hi} 2296.7n {hi} 2296.8n 0)
vdp0 dp0_src 0 pwl(0 0 2449.9n 0 2450n {hi} 2496.7n {hi} 2496.8n 0)
vdn3 dn3_src 0 pwl(0 0 1949.9n 0 1950n {hi} 1996.7n {hi} 1996.8n 0)
vdn2 dn2_src 0 pwl(0 0 2149.9n 0 2150n {hi} 2196.7n {hi} 2196.8n 0 2249.9n 0 2250n {hi}
+ 2296.7n {hi} 2296.8n 0 2349.9n 0 2350n {hi} 2396.7n {hi} 2396.8n 0)
vdn1 dn1_src 0 pwl(0 0 1849.9n 0 1850n {hi} 1896.7n {hi} 1896.8n 0 1949.9n 0 1950n {hi}
+ 1996.7n {hi} 1996.8n 0 2349.9n 0 2350n {hi} 2396.7n {hi} 2396.8n 0 2449.9n 0 2450n {hi}
+ 2496.7n {hi} 2496.8n 0 2549.9n 0 2550n {hi} 2596.7n {hi} 2596.8n 0)
vdn0 dn0_src 0 pwl(0 0 1849.9n 0 1850n {hi} 1896.7n {hi} 1896.8n 0 1949.9n 0 1950n {hi}
+ 1996.7n {hi} 1996.8n 0 2049.9n 0 2050n {hi} 2096.7n {hi} 2096.8n 0 2149.9n 0 2150n {hi}
+ 2196.7n {hi} 2196.8n 0 2249.9n 0 2250n {hi} 2296.7n {hi} 2296.8n 0 2349.9n 0 2350n {hi}
+ 2396.7n {hi} 2396.8n 0 2549.9n 0 2550n {hi} 2596.7n {hi} 2596.8n 0)
rdp3 dp3_src dp3 1k
rdp2 dp2_src dp2 1k
rdp1 dp1_src dp1 1k
rdp0 dp0_src dp0 1k
rdn3 dn3_src dn3 1k
rdn2 dn2_src dn2 1k
rdn1 dn1_src dn1 1k
rdn0 dn0_src dn0 1k

* DEVICES UNDER TEST
xdac dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 vrefp vrefn vcm sump sumn test kick
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd 0 dac
cw_sump sump 0 8f
cw_sumn sumn 0 8f
xfe up un x2p x2n sump sumn sump sumn x1p x1n vcm g5 g4 g3 g2 g1 g0 test clear
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd 0 integrator_fe
* the c2 bank and the summer's x1 branch, with the route
cx1p x1p 0 150f
cx1n x1n 0 150f

.ic v(x1p)=0.9 v(x1n)=0.9 v(xfe.xota_cmfb)=0.7

* SOLVER
* A ratio must resolve 0.01 % of a 16 mV step. Against reltol=1e-4,
* vntol=1e-7 and abstol=1e-12 these tolerances moved the ratios by under
* 0.01 % and took two thirds of the time.
.option reltol=3e-4 vntol=1e-6 abstol=1e-11

.control
set num_threads=1
save x1p x1n sump sumn up un x2p x2n vrefp vrefn
tran 0.5n 2650n 0 2n
let xd = v(x1p) - v(x1n)
let sd = v(sump) - v(sumn)
let ud = v(up) - v(un)
let wd = v(x2p) - v(x2n)
let rd = v(vrefp) - v(vrefn)
linearize xd sd ud wd rd

* STEPS
* Each ratio comes from a pair of clocks with opposite drive, so offset and
* charge injection cancel. A step runs from the end of p1 to the end of p2.
* Finite OTA gain leaves the summing node off ground. Charge conservation
* at that node gives each step as
*   dx1 = (branch charge)/Ci1 + dvs (1 + Cp/Ci1) + vs (Cbranches/Ci1)
* with vs at the end of p2. The last two terms are removed with the
* capacitances at their nominal values and Cp (OTA gate, wiring and switch
* junctions) estimated at 0.4 Ci1; only their signal part survives the
* pairing, so an error of half in either leaves under 0.01 %. Every g unit's
* top plate reaches the summing node in p2, selected or not (63/32 of Ci1).
* An undriven DAC unit floats on its 9 fF of bottom plate and counts as 0.07
* of its 125 fF.
let cp = 0.4
let ktot = vector(26)
let n = 0
while n < 26
  let ktot[n] = 0
  let n = n + 1
end
let n = 4
while n < 18
  let ktot[n] = 1.09 + 63/32
  let n = n + 1
end
let n = 18
while n < 26
  let ktot[n] = 2 + 63/32
  let n = n + 1
end

* index of the end of p1 (48 ns) and of p2 (97 ns) in the 0.5 ns grid
let step = vector(26)
let drive = vector(26)
let n = 3
while n < 26
  let ia = 200*n + 96
  let ib = 200*n + 194
  let dx = xd[ib] - xd[ia]
  let corr = (sd[ib] - sd[ia])*(1 + cp) + sd[ib]*ktot[n]
  let step[n] = dx - corr
  let n = n + 1
end

* OTA INPUT OFFSET
* differential output in unity feedback at the end of p1 of clock 11
let offset_mv = 1e3*xd[200*3 + 96]
echo "ota1_offset_mv = $&offset_mv"

* CS1 TO CI1
let u_a = ud[200*4 + 96]
let u_b = ud[200*5 + 96]
let cs1_ci1 = (step[4] - step[5])/(u_a - u_b)
echo "cs1_ci1 = $&cs1_ci1"

* G BITS TO CI1
let gbit = vector(6)
let k = 0
while k < 6
  let na = 6 + 2*k
  let w_a = wd[200*na + 194]
  let w_b = wd[200*(na + 1) + 194]
  let gbit[k] = -(step[na] - step[na + 1])/(w_a - w_b)
  let k = k + 1
end
let g0_ci1 = gbit[0]
let g1_ci1 = gbit[1]
let g2_ci1 = gbit[2]
let g3_ci1 = gbit[3]
let g4_ci1 = gbit[4]
let g5_ci1 = gbit[5]
echo "g0_ci1 = $&g0_ci1"
echo "g1_ci1 = $&g1_ci1"
echo "g2_ci1 = $&g2_ci1"
echo "g3_ci1 = $&g3_ci1"
echo "g4_ci1 = $&g4_ci1"
echo "g5_ci1 = $&g5_ci1"

* each bit's error in g LSBs (1/32)
let g0_error_lsb = 32*g0_ci1 - 1
let g1_error_lsb = 32*g1_ci1 - 2
let g2_error_lsb = 32*g2_ci1 - 4
let g3_error_lsb = 32*g3_ci1 - 8
let g4_error_lsb = 32*g4_ci1 - 16
let g5_error_lsb = 32*g5_ci1 - 32
echo "g0_error_lsb = $&g0_error_lsb"
echo "g1_error_lsb = $&g1_error_lsb"
echo "g2_error_lsb = $&g2_error_lsb"
echo "g3_error_lsb = $&g3_error_lsb"
echo "g4_error_lsb = $&g4_error_lsb"
echo "g5_error_lsb = $&g5_error_lsb"

* LATE CHARGE
* Share of a step that reaches x1 only in the following p1, after the top
* plates have left the summing node, for Cs1, each g bit and each DAC unit.
* The c2 bank has sampled x1 by then, so in the loop this part acts like
* settling error.
let late = vector(26)
let n = 4
while n < 26
  let late[n] = xd[200*(n + 1) + 96] - xd[200*n + 194]
  let n = n + 1
end
let cs1_late_pct = 100*(late[4] - late[5])/(step[4] - step[5])
echo "cs1_late_pct = $&cs1_late_pct"
let glate = vector(6)
let k = 0
while k < 6
  let na = 6 + 2*k
  let glate[k] = 100*(late[na] - late[na + 1])/(step[na] - step[na + 1])
  let k = k + 1
end
let g0_late_pct = glate[0]
let g1_late_pct = glate[1]
let g2_late_pct = glate[2]
let g3_late_pct = glate[3]
let g4_late_pct = glate[4]
let g5_late_pct = glate[5]
echo "g0_late_pct = $&g0_late_pct"
echo "g1_late_pct = $&g1_late_pct"
echo "g2_late_pct = $&g2_late_pct"
echo "g3_late_pct = $&g3_late_pct"
echo "g4_late_pct = $&g4_late_pct"
echo "g5_late_pct = $&g5_late_pct"
let dlate = vector(4)
let k = 0
while k < 4
  let na = 18 + 2*(3 - k)
  let dlate[k] = 100*(late[na] - late[na + 1])/(step[na] - step[na + 1])
  let k = k + 1
end
let dac0_late_pct = dlate[0]
let dac1_late_pct = dlate[1]
let dac2_late_pct = dlate[2]
let dac3_late_pct = dlate[3]
echo "dac0_late_pct = $&dac0_late_pct"
echo "dac1_late_pct = $&dac1_late_pct"
echo "dac2_late_pct = $&dac2_late_pct"
echo "dac3_late_pct = $&dac3_late_pct"

* DAC UNITS TO CS1
* each unit swings its bottom plates by the whole reference in either clock
let dacunit = vector(4)
let k = 0
while k < 4
  let na = 18 + 2*(3 - k)
  let r_a = rd[200*na + 194]
  let r_b = rd[200*(na + 1) + 194]
  let dacunit[k] = -(step[na] - step[na + 1])/(r_a + r_b)/cs1_ci1
  let k = k + 1
end
let dac0_cs1 = dacunit[0]
let dac1_cs1 = dacunit[1]
let dac2_cs1 = dacunit[2]
let dac3_cs1 = dacunit[3]
echo "dac0_cs1 = $&dac0_cs1"
echo "dac1_cs1 = $&dac1_cs1"
echo "dac2_cs1 = $&dac2_cs1"
echo "dac3_cs1 = $&dac3_cs1"
.endc
.end
