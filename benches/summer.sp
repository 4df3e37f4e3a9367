summer weights, threshold scale and kickback with the quantizer as load

.include spice/quantizer.spice

* SUPPLIES AND REFERENCES
* The quantizer has its own supply so that its power can be read.
vsupply vdd 0 {vdd}
vsupply_q vddq 0 {vdd}
vrefp_source vrefp_src 0 1.4
rrefp_out vrefp_src vrefp 10
crefp vrefp 0 100n
vrefn_source vrefn_src 0 0.4
rrefn_out vrefn_src vrefn 10
crefn vrefn 0 100n
vcm_source vcm_src 0 0.9
rcm_out vcm_src vcm 10
ccm vcm 0 100n

* CLOCK
vclock clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclock clk_src clk 50
cclock clk 0 0.5p
xphases clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat done vdd 0 phases

* INPUTS
* Four cycles at zero, then three cycles each of u = +0.2 V, u = -0.2 V,
* x2 = +0.4 V and x2 = -0.4 V (all differential). Taking each weight from a
* pair of opposite inputs removes the offset and the even-order error of the
* summing node. u comes from a 50 Ohm pin with 1 pF of pad; x1 and x2 stand
* for the OTA outputs (300 Ohm closed loop) with their routes.
vup up_src 0 PWL(0 0.9 80n 0.9 80.1n 1.0 140n 1.0 140.1n 0.8 200n 0.8 200.1n 0.9)
vun un_src 0 PWL(0 0.9 80n 0.9 80.1n 0.8 140n 0.8 140.1n 1.0 200n 1.0 200.1n 0.9)
vx2p x2p_src 0 PWL(0 0.9 200n 0.9 200.1n 1.1 260n 1.1 260.1n 0.7 320n 0.7 320.1n 0.9)
vx2n x2n_src 0 PWL(0 0.9 200n 0.9 200.1n 0.7 260n 0.7 260.1n 1.1 320n 1.1 320.1n 0.9)
vx1p x1p_src 0 0.9
vx1n x1n_src 0 0.9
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

* CODES
* A2 = -4 (sign-magnitude 100100) first; the second run sets +20 (010100).
va5 a5_src 0 1.8
va4 a4_src 0 0
va3 a3_src 0 0
va2 a2_src 0 1.8
va1 a1_src 0 0
va0 a0_src 0 0
vtest test_src 0 0
ra5 a5_src a5 1k
ra4 a4_src a4 1k
ra3 a3_src a3 1k
ra2 a2_src a2 1k
ra1 a1_src a1 1k
ra0 a0_src a0 1k
rtest test_src test 1k

* DEVICES UNDER TEST
xsummer up un x1p x1n x2p x2n vcm a5 a4 a3 a2 a1 a0 test yp yn
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd 0 summer
cw_yp yp 0 10f
cw_yn yn 0 10f
xquantizer yp yn vrefp vrefn test dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 d3 d2 d1 d0 lat done vddq 0 quantizer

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

.control
set num_threads=1
save yp yn lat p2e vdd i(vsupply_q) i(vrefp_source) xquantizer.r2 xquantizer.r1
tran 0.1n 320n
let ydiff = v(yp) - v(yn)
let rdiff = v(xquantizer.r2) - v(xquantizer.r1)

* Summing node at the end of p1 in the last cycle of each step
meas tran yup find ydiff at=129.8n
meas tran yun find ydiff at=189.8n
meas tran yxp find ydiff at=249.8n
meas tran yxn find ydiff at=309.8n
let scale = (yup - yun)/0.4
let ratio = ((yxp - yxn)/0.8)/scale
let err = 100*abs(ratio/(-0.5) - 1)
echo "scale = $&scale"
set scale_value = "$&scale"
echo "a2_weight_neg4 = $&ratio"
echo "a2_error_pct = $&err"

* Kickback in cycle 5 (y = +0.2 FS, so comparators 0 and 1 go high and 2
* and 3 low): largest change of the differential summing node from lat
* rising until the p2 reset, and of the 39 mV tap pair for 2 ns
meas tran tlat when v(lat)=0.9 rise=6
meas tran tres when v(p2e)=0.9 rise=6
meas tran ylat find ydiff at=tlat
meas tran ymax max ydiff from=tlat to=tres
meas tran ymin min ydiff from=tlat to=tres
let tend = tlat + 2n
meas tran rlat find rdiff at=tlat
meas tran rmax max rdiff from=tlat to=tend
meas tran rmin min rdiff from=tlat to=tend
let kick = 1e3*max(abs(ymax - ylat), abs(ymin - ylat))
let tapkick = 1e3*max(abs(rmax - rlat), abs(rmin - rlat))
echo "kickback_mv = $&kick"
echo "tap_kickback_mv = $&tapkick"

* Power over the first four cycles
meas tran iq avg i(vsupply_q) from=0 to=80n
meas tran iref avg i(vrefp_source) from=0 to=80n
let pcomp = -1e3*iq*1.8
let pladder = -1e3*iref*1.0
echo "comparators_mw = $&pcomp"
echo "ladder_mw = $&pladder"

* Second code, A2 = +20
alter va5 dc=0
alter va4 dc=1.8
tran 0.1n 320n
let zdiff = v(yp) - v(yn)
meas tran zxp find zdiff at=249.8n
meas tran zxn find zdiff at=309.8n
let w20 = ((zxp - zxn)/0.8)/$scale_value
echo "a2_weight_pos20 = $&w20"
.endc
.end
