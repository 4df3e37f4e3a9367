summer weights and the quantizer's static thresholds through the real cells

.include spice/quantizer.spice

* SUPPLY AND REFERENCES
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

* PHASES
* 100 ns period, p1 first, slow enough for every branch to settle. The edges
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

* INPUTS
* +0.5 V then -0.5 V differential, u in clocks 2 and 3, x1 in 4 and 5 and
* x2 over 6 to 15 with one a2 bit a pair, so that charge injection and the
* comparators' kickback cancel in each weight; changed in mid-p2, while every bottom plate sits on vcm; u from 50 Ohm
* with 1 pF of pad, x1 and x2 from the OTA outputs (300 Ohm closed loop)
* with their routes
vup up_src 0 pwl(0 0.9 175n 0.9 175.1n 1.15 275n 1.15 275.1n 0.65 375n 0.65 375.1n 0.9)
vun un_src 0 pwl(0 0.9 175n 0.9 175.1n 0.65 275n 0.65 275.1n 1.15 375n 1.15 375.1n 0.9)
vx1p x1p_src 0 pwl(0 0.9 375n 0.9 375.1n 1.15 475n 1.15 475.1n 0.65 575n 0.65 575.1n 0.9)
vx1n x1n_src 0 pwl(0 0.9 375n 0.9 375.1n 0.65 475n 0.65 475.1n 1.15 575n 1.15 575.1n 0.9)
vx2p x2p_src 0 pwl(0 0.9 575n 0.9 575.1n 1.15 675n 1.15 675.1n 0.65 775n 0.65 775.1n 1.15 875n 1.15
+ 875.1n 0.65 975n 0.65 975.1n 1.15 1075n 1.15 1075.1n 0.65 1175n 0.65 1175.1n 1.15 1275n 1.15
+ 1275.1n 0.65 1375n 0.65 1375.1n 1.15 1475n 1.15 1475.1n 0.65 1575n 0.65 1575.1n 0.9)
vx2n x2n_src 0 pwl(0 0.9 575n 0.9 575.1n 0.65 675n 0.65 675.1n 1.15 775n 1.15 775.1n 0.65 875n 0.65
+ 875.1n 1.15 975n 1.15 975.1n 0.65 1075n 0.65 1075.1n 1.15 1175n 1.15 1175.1n 0.65 1275n 0.65
+ 1275.1n 1.15 1375n 1.15 1375.1n 0.65 1475n 0.65 1475.1n 1.15 1575n 1.15 1575.1n 0.9)
rup up_src up 50
run un_src un 50
cup up 0 1p
cun un 0 1p
rx1p x1p_src x1p 300
rx1n x1n_src x1n 300
cx1p x1p 0 25f
cx1n x1n 0 25f
rx2p x2p_src x2p 300
rx2n x2n_src x2n 300
cx2p x2p 0 30f
cx2n x2n 0 30f

* CODE PINS
* one a2 bit at a time for two clocks, positive sign
va0 a0_src 0 pwl(0 0 575n 0 575.1n {vdd} 775n {vdd} 775.1n 0)
va1 a1_src 0 pwl(0 0 775n 0 775.1n {vdd} 975n {vdd} 975.1n 0)
va2 a2_src 0 pwl(0 0 975n 0 975.1n {vdd} 1175n {vdd} 1175.1n 0)
va3 a3_src 0 pwl(0 0 1175n 0 1175.1n {vdd} 1375n {vdd} 1375.1n 0)
va4 a4_src 0 pwl(0 0 1375n 0 1375.1n {vdd} 1575n {vdd} 1575.1n 0)
va5 a5_src 0 0
vtest test_src 0 0
ra0 a0_src a0 1k
ra1 a1_src a1 1k
ra2 a2_src a2 1k
ra3 a3_src a3 1k
ra4 a4_src a4 1k
ra5 a5_src a5 1k
rtest test_src test 1k

* DEVICES UNDER TEST
xsummer up un x1p x1n x2p x2n vcm a5 a4 a3 a2 a1 a0 test yp yn
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd 0 summer
cw_yp yp 0 10f
cw_yn yn 0 10f
xquantizer yp yn vrefp vrefn test dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 d3 d2 d1 d0 lat done vdd 0 quantizer

* DAC GATING LOAD
* one gate input and 50 um of route on each raw output
cdp3 dp3 0 6f
cdp2 dp2 0 6f
cdp1 dp1 0 6f
cdp0 dp0 0 6f
cdn3 dn3 0 6f
cdn2 dn2 0 6f
cdn1 dn1 0 6f
cdn0 dn0 0 6f

* SOLVER
* The smallest weight moves y by 4.5 mV. Against reltol=1e-4, vntol=1e-7
* and abstol=1e-12 these tolerances moved the weights by under 1e-5 and took
* 14 s where those took 24 s.
.option reltol=3e-4 vntol=1e-6 abstol=1e-11

.control
set num_threads=1
save yp yn up un x1p x1n x2p x2n xquantizer.r3 xquantizer.r2 xquantizer.r1 xquantizer.r0
+ xquantizer.xcmp2.gp xquantizer.xcmp2.gn
tran 0.5n 1600n 0 2n
let yd = v(yp) - v(yn)
let ud = v(up) - v(un)
let x1d = v(x1p) - v(x1n)
let x2d = v(x2p) - v(x2n)
let outer = v(xquantizer.r3) - v(xquantizer.r0)
let inner = v(xquantizer.r2) - v(xquantizer.r1)
let gate = v(xquantizer.xcmp2.gp) - v(xquantizer.xcmp2.gn)
linearize yd ud x1d x2d outer inner gate

* WEIGHTS
* The summer tracks its inputs on the bottom plates in p1 with its top plate
* floating, so y at the end of p1 is the weighted sum. y and the inputs are
* read at the end of p1 (48 ns) of each clock, 0.5 ns grid
let summer_scale = (yd[496] - yd[696])/(ud[496] - ud[696])
let a1_weight = (yd[896] - yd[1096])/(x1d[896] - x1d[1096])/summer_scale
echo "summer_scale = $&summer_scale"
echo "summer_a1 = $&a1_weight"
let a2bit = vector(5)
let k = 0
while k < 5
  let ia = 200*(6 + 2*k) + 96
  let ib = ia + 200
  let a2bit[k] = (yd[ia] - yd[ib])/(x2d[ia] - x2d[ib])/summer_scale
  let k = k + 1
end
let summer_a2_bit0 = a2bit[0]
let summer_a2_bit1 = a2bit[1]
let summer_a2_bit2 = a2bit[2]
let summer_a2_bit3 = a2bit[3]
let summer_a2_bit4 = a2bit[4]
echo "summer_a2_bit0 = $&summer_a2_bit0"
echo "summer_a2_bit1 = $&summer_a2_bit1"
echo "summer_a2_bit2 = $&summer_a2_bit2"
echo "summer_a2_bit3 = $&summer_a2_bit3"
echo "summer_a2_bit4 = $&summer_a2_bit4"

* STATIC THRESHOLDS
* Ladder tap differences at the end of the last p1, over the u weight and
* over the share of y that reaches the preamplifier gates through their
* coupling capacitors (comparator 2, between the two u clocks). Comparators
* 3 and 0 take the outer pair, 2 and 1 the inner pair.
let coupling_share = (gate[496] - gate[696])/(yd[496] - yd[696])
echo "coupling_share = $&coupling_share"
let threshold_outer_fs = outer[3096]/(summer_scale*coupling_share)
let threshold_inner_fs = inner[3096]/(summer_scale*coupling_share)
echo "threshold_outer_fs = $&threshold_outer_fs"
echo "threshold_inner_fs = $&threshold_inner_fs"
.endc
.end
