second integrator capacitor ratios and OTA offset through the real cells

.include spice/integrator_be.spice

* SUPPLY, COMMON MODE AND BIAS
vsupply vdd 0 {vdd}
vcm_source vcm_src 0 0.9
rcm_out vcm_src vcm 10
ccm vcm 0 100n
vbias_rail bias_rail 0 1.8
ibias_source bias_rail ibias 10u
rbias_out bias_rail ibias 10Meg
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* PHASES
* 100 ns period, p1 first, slow enough for every step to settle. The edges
* are spaced as in the loop: early, plain and late copies 0.1 ns apart on
* both edges, and the dead time from the late copy of one phase to the
* early copy of the next.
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

* X1 DRIVE
* +0.5 V and -0.5 V differential in turn over clocks 12 to 19, one pair for
* each c2 bit, from the first OTA (300 Ohm closed loop) and its route; changed in
* mid-p1, so it is still while the c2 bank samples it in p2
vx1p x1p_src 0 pwl(0 0.9 1225n 0.9 1225.1n 1.15 1325n 1.15 1325.1n 0.65 1425n 0.65 1425.1n 1.15
+ 1525n 1.15 1525.1n 0.65 1625n 0.65 1625.1n 1.15 1725n 1.15 1725.1n 0.65 1825n 0.65 1825.1n 1.15
+ 1925n 1.15 1925.1n 0.65 2025n 0.65 2025.1n 0.9)
vx1n x1n_src 0 pwl(0 0.9 1225n 0.9 1225.1n 0.65 1325n 0.65 1325.1n 1.15 1425n 1.15 1425.1n 0.65
+ 1525n 0.65 1525.1n 1.15 1625n 1.15 1625.1n 0.65 1725n 0.65 1725.1n 1.15 1825n 1.15 1825.1n 0.65
+ 1925n 0.65 1925.1n 1.15 2025n 1.15 2025.1n 0.9)
rx1p x1p_src x1p 300
rx1n x1n_src x1n 300
cx1p x1p 0 25f
cx1n x1n 0 25f

* CODE PINS
* CLEAR holds the OTA in unity feedback for twelve clocks while the common
* mode settles, and the differential output then is its offset. A bit must
* hold from the p2 that samples its first clock to the p1 that takes its
* second, so the code changes in the dead time after that p1.
vc0 c0_src 0 pwl(0 0 1249n 0 1249.1n {vdd} 1449n {vdd} 1449.1n 0)
vc1 c1_src 0 pwl(0 0 1449n 0 1449.1n {vdd} 1649n {vdd} 1649.1n 0)
vc2 c2_src 0 pwl(0 0 1649n 0 1649.1n {vdd} 1849n {vdd} 1849.1n 0)
vc3 c3_src 0 pwl(0 0 1849n 0 1849.1n {vdd} 2049n {vdd} 2049.1n 0)
rc0 c0_src c0 1k
rc1 c1_src c1 1k
rc2 c2_src c2 1k
rc3 c3_src c3 1k
vclear clear_src 0 pwl(0 {vdd} 1220n {vdd} 1220.1n 0)
rclear clear_src clear 1k

* DEVICE UNDER TEST
xbe x1p x1n sum2p sum2n sum2p sum2n x2p x2n vcm c3 c2 c1 c0 clear
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd 0 integrator_be
* the g bank at the 5 MHz codes (0.77 pF), the summer's a2 bank and the route
cx2p x2p 0 0.9p
cx2n x2n 0 0.9p

.ic v(x2p)=0.9 v(x2n)=0.9

* SOLVER
* A ratio must resolve 0.01 % of a 60 mV step, far below the default
* tolerances.
.option reltol=1e-4 vntol=1e-7 abstol=1e-12

.control
set num_threads=1
save x1p x1n x2p x2n sum2p sum2n
tran 0.5n 2100n 0 2n
let xd = v(x2p) - v(x2n)
let sd = v(sum2p) - v(sum2n)
let wd = v(x1p) - v(x1n)
linearize xd sd wd

* STEPS
* The c2 bank samples x1 in p2 and the integrator takes the charge in the
* next p1. The same charge balance as in the first integrator's deck holds
* over that p1: Cp is estimated at 0.4 Ci2, and only the selected
* units reach the summing node.
let cp = 0.4
let ktot = vector(20)
let n = 0
while n < 20
  let ktot[n] = 0
  let n = n + 1
end
let ktot[12] = 1/8
let ktot[13] = 1/8
let ktot[14] = 2/8
let ktot[15] = 2/8
let ktot[16] = 4/8
let ktot[17] = 4/8
let ktot[18] = 8/8
let ktot[19] = 8/8

* index of the end of p2 (97 ns) and of the next p1 (48 ns) in the 0.5 ns grid
let step = vector(20)
let n = 12
while n < 20
  let ia = 200*n + 194
  let ib = 200*(n + 1) + 96
  let dx = xd[ib] - xd[ia]
  let corr = (sd[ib] - sd[ia])*(1 + cp) + sd[ib]*ktot[n]
  let step[n] = dx - corr
  let n = n + 1
end

* OTA INPUT OFFSET
* differential output in unity feedback at the end of p1 of clock 11
let offset_mv = 1e3*xd[200*11 + 96]
echo "ota2_offset_mv = $&offset_mv"

* C2 BITS TO CI2
let cbit = vector(4)
let k = 0
while k < 4
  let na = 12 + 2*k
  let w_a = wd[200*na + 194]
  let w_b = wd[200*(na + 1) + 194]
  let cbit[k] = (step[na] - step[na + 1])/(w_a - w_b)
  let k = k + 1
end
let c2_0_ci2 = cbit[0]
let c2_1_ci2 = cbit[1]
let c2_2_ci2 = cbit[2]
let c2_3_ci2 = cbit[3]
echo "c2_0_ci2 = $&c2_0_ci2"
echo "c2_1_ci2 = $&c2_1_ci2"
echo "c2_2_ci2 = $&c2_2_ci2"
echo "c2_3_ci2 = $&c2_3_ci2"

* LATE CHARGE
* Share of a step that reaches x2 only in the following p2, after the top
* plates have left the summing node. The g bank and the summer take x2 at
* the end of p2 and of p1, so in the loop this part acts like settling error.
let late = vector(20)
let n = 12
while n < 20
  let late[n] = xd[200*(n + 1) + 194] - xd[200*(n + 1) + 96]
  let n = n + 1
end
let clate = vector(4)
let k = 0
while k < 4
  let na = 12 + 2*k
  let clate[k] = 100*(late[na] - late[na + 1])/(step[na] - step[na + 1])
  let k = k + 1
end
let c2_0_late_pct = clate[0]
let c2_1_late_pct = clate[1]
let c2_2_late_pct = clate[2]
let c2_3_late_pct = clate[3]
echo "c2_0_late_pct = $&c2_0_late_pct"
echo "c2_1_late_pct = $&c2_1_late_pct"
echo "c2_2_late_pct = $&c2_2_late_pct"
echo "c2_3_late_pct = $&c2_3_late_pct"
.endc
.end
