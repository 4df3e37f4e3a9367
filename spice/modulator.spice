.subckt modulator vdd vss clk inp inn vrefp vrefn vcm ibias g5 g4 g3 g2 g1 g0 c2_3 c2_2 c2_1 c2_0
+ a2_5 a2_4 a2_3 a2_2 a2_1 a2_0 test kick clear d3 d2 d1 d0

* CLOCKS AND BIAS
xphases clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat done vdd vss phases
xbias ibias vbn vbnc vbp vbpc vdd vss bias

* RESONATOR
* Each integrator's summing nodes and OTA gates are joined here.
xfe inp inn x2p x2n sum1p sum1n sum1p sum1n x1p x1n vcm g5 g4 g3 g2 g1 g0 test clear
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd vss integrator_fe
xbe x1p x1n sum2p sum2n sum2p sum2n x2p x2n vcm c2_3 c2_2 c2_1 c2_0 clear
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd vss integrator_be

* FEEDFORWARD AND QUANTIZER
xsummer inp inn x1p x1n x2p x2n vcm a2_5 a2_4 a2_3 a2_2 a2_1 a2_0 test yp yn
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd vss summer
xquantizer yp yn vrefp vrefn test dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 d3 d2 d1 d0 lat done vdd vss quantizer

* FEEDBACK DAC
xdac dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 vrefp vrefn vcm sum1p sum1n test kick
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd vss dac

* WIRE LOADS
* Estimates for the routes between blocks, at about 0.1 fF/um for a metal 2
* line over substrate, lengths from a floorplan with the first integrator
* in the middle.
cw_x1p x1p vss 25f           $ 250 um to the c2 bank and the summer
cw_x1n x1n vss 25f
cw_x2p x2p vss 30f           $ 300 um to the g bank and the summer
cw_x2n x2n vss 30f
cw_sum1p sum1p vss 8f        $ 80 um to the DAC top plates, kept short
cw_sum1n sum1n vss 8f
cw_yp yp vss 10f             $ 100 um summer to comparators
cw_yn yn vss 10f
cw_dp3 dp3 vss 5f            $ comparator to DAC gating, 50 um each
cw_dp2 dp2 vss 5f
cw_dp1 dp1 vss 5f
cw_dp0 dp0 vss 5f
cw_dn3 dn3 vss 5f
cw_dn2 dn2 vss 5f
cw_dn1 dn1 vss 5f
cw_dn0 dn0 vss 5f
cw_inp inp vss 30f           $ pad to Cs1 and the summer
cw_inn inn vss 30f
cw_vrefp vrefp vss 40f       $ pad to the DAC and the ladder
cw_vrefn vrefn vss 40f
cw_vcm vcm vss 80f           $ reaches every bank
cw_p1 p1 vss 50f             $ phase lines run about 500 um through every block
cw_p1b p1b vss 50f
cw_p1e p1e vss 50f
cw_p1eb p1eb vss 50f
cw_p1d p1d vss 50f
cw_p1db p1db vss 50f
cw_p2 p2 vss 50f
cw_p2b p2b vss 50f
cw_p2e p2e vss 50f
cw_p2eb p2eb vss 50f
cw_p2d p2d vss 50f
cw_p2db p2db vss 50f
cw_lat lat vss 30f           $ comparators only

.ends modulator
