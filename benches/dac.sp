DAC step per unit, TEST and KICK, through the quantizer into the first integrator

.include spice/integrator_fe.spice
.include spice/quantizer.spice

* SUPPLIES AND REFERENCES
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

* BIAS
vbias_rail bias_rail 0 1.8
ibias_source bias_rail ibias 10u
rbias_out bias_rail ibias 10Meg
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* CLOCK
vclock clk_src 0 pulse(0 {vdd} 0 100p 100p 9.9n 20n)
rclock clk_src clk 50
cclock clk 0 0.5p
xphases clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat done vdd 0 phases

* SUMMING NODE DRIVE
* y at the comparators, set during p1: zero for five cycles, then one cycle
* each of +0.2, -0.2, +0.07, -0.07 V and zero (v = +1, -1, +1/2, -1/2, 0),
* then +0.2 V under TEST. As from the summer, y holds its level in p1 and
* returns to zero in p2, while done resets the comparators' preamplifier
* gates. The summer's 0.7 pF behind 1 kOhm stands for the floating summing
* node.
vyp yp_level 0 PWL(0 0.9 100n 0.9 100.1n 1.0 120n 1.0 120.1n 0.8 140n 0.8 140.1n 0.935 160n 0.935 160.1n 0.865 180n 0.865 180.1n 0.9 200n 0.9 200.1n 1.0)
vyn yn_level 0 PWL(0 0.9 100n 0.9 100.1n 0.8 120n 0.8 120.1n 1.0 140n 1.0 140.1n 0.865 160n 0.865 160.1n 0.935 180n 0.935 180.1n 0.9 200n 0.9 200.1n 0.8)
byp yp_src 0 v = 0.9 + (v(yp_level) - 0.9)*v(p1)/v(vdd)
byn yn_src 0 v = 0.9 + (v(yn_level) - 0.9)*v(p1)/v(vdd)
ryp yp_src yp 1k
ryn yn_src yn 1k
cyp yp 0 0.7p
cyn yn 0 0.7p
xquantizer yp yn vrefp vrefn test dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 d3 d2 d1 d0 lat done vdd 0 quantizer

* TEST AND KICK
* TEST from 200 ns, KICK over the p2 that starts at 250 ns. KICK changes
* 2 ns into p1, as the calibrator drives it, because a KICK that falls on
* the CLK edge restores the DAC bottom plates while p2 still joins the top
* plates to the summing node and takes back part of the kick.
vtest test_src 0 PWL(0 0 200n 0 200.1n 1.8)
rtest test_src test 1k
vkick kick_src 0 PWL(0 0 242n 0 242.1n 1.8 262n 1.8 262.1n 0)
rkick kick_src kick 1k

* DEVICES UNDER TEST
* The ammeters read the charge that the DAC delivers to each summing node.
xdac dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 vrefp vrefn vcm dacp dacn test kick
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd 0 dac
vmeter_p dacp sum1p 0
vmeter_n dacn sum1n 0
cw_sum1p sum1p 0 8f
cw_sum1n sum1n 0 8f

* FIRST INTEGRATOR
* u and x2 at vcm through their pins, G = 0 and CLEAR low, so x1 moves by -v
vup up_src 0 0.9
rup up_src up 50
cup up 0 1p
vun un_src 0 0.9
run un_src un 50
cun un 0 1p
cx2p x2p 0 30f
cx2n x2n 0 30f
rx2p vcm x2p 300
rx2n vcm x2n 300
vlow low 0 0
xfe up un x2p x2n sum1p sum1n sum1p sum1n x1p x1n vcm low low low low low low test low
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd 0 integrator_fe
* the c2 bank and the summer on x1
cx1p x1p 0 150f
cx1n x1n 0 150f

* START FROM THE COMMON MODE
* The CMFB has no DC path; the outputs start at vcm and the CMFB line near vbn.
.ic v(x1p)=0.9 v(x1n)=0.9 v(xfe.xota.cmfb)=0.7

.control
set num_threads=1
save x1p x1n i(vmeter_p) i(vmeter_n) lat dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0
tran 0.1n 300n
let x1 = v(x1p) - v(x1n)
let idac = i(vmeter_p) - i(vmeter_n)

* Differential charge into the summing nodes in the p2 of cycles 5 (v = +1),
* 6 (v = -1) and 9 (v = 0), and of the KICK clock; one unit should carry
* 125 fF times 1 V, and 4 units move x1 by 1 V over the 0.5 pF of Ci1
meas tran qfull_up integ idac from=110n to=120n
meas tran qfull_down integ idac from=130n to=140n
meas tran qzero integ idac from=190n to=200n
meas tran qtest integ idac from=210n to=220n
meas tran qkick integ idac from=250n to=260n
let unit_fc = 1e15*(qfull_up - qfull_down)/8
let unit_x1 = 1e3*unit_fc/500
let zero_fc = 1e15*qzero
let test_fc = 1e15*qtest
let kick_fc = 1e15*qkick
echo "dac_unit_fc = $&unit_fc"
echo "dac_unit_x1_mv = $&unit_x1"
echo "dac_zero_fc = $&zero_fc"
echo "dac_test_fc = $&test_fc"
echo "dac_kick_fc = $&kick_fc"

* x1 at the end of p1, before and after each p2
meas tran xa find x1 at=109.8n
meas tran xb find x1 at=129.8n
meas tran xc find x1 at=149.8n
meas tran xd find x1 at=169.8n
meas tran xe find x1 at=189.8n
meas tran xf find x1 at=209.8n
meas tran xg find x1 at=249.8n
meas tran xh find x1 at=269.8n
meas tran xi find x1 at=289.8n
let full_up = 1e3*(xb - xa)
let full_down = 1e3*(xc - xb)
let half_up = 1e3*(xd - xc)
let half_down = 1e3*(xe - xd)
let zero_step = 1e3*(xf - xe)
let unit = (full_down - full_up)/8
let test_hold = 1e3*(xg - xf)
let kick_step = 1e3*(xh - xg)
let after_kick = 1e3*(xi - xh)
echo "step_full_up_mv = $&full_up"
echo "step_full_down_mv = $&full_down"
echo "step_half_up_mv = $&half_up"
echo "step_half_down_mv = $&half_down"
echo "step_zero_mv = $&zero_step"
echo "dac_unit_mv = $&unit"
echo "test_hold_mv = $&test_hold"
echo "kick_step_mv = $&kick_step"
echo "after_kick_mv = $&after_kick"
.endc
.end
