first integrator alone: OTA gain in integrating-phase feedback with its real loads
* Every phase line is held at DC in its p2 state, so Cs1, Ci1 and the g units
* of G = 49 sit on the summing nodes, and x1 drives the c2 bank (C2 = 2) and
* the summer as in the loop. The loop is broken at the OTA-input pins by a
* series AC source, and 1 GH inductors from each output to its summing node
* set the DC point. A clamped servo reaches the CMFB line through another
* inductor for the operating point only. The gain is v(x1)/v(gate) at 1 kHz.

.include spice/integrator_fe.spice
.include spice/bank_c2.spice
.include spice/summer.spice
.include spice/bias.spice

.option rshunt=1e12

* SUPPLIES AND BIAS
vsupply vdd 0 {vdd}
vcm_source vcm_src 0 0.9
rcm_out vcm_src vcm 1.5
ccm vcm 0 100n
ibias_source vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vdd 0 bias

* INPUTS
* u and x2 rest at vcm behind their source impedances
vu_source u_src 0 0.9
rup u_src up 50
run u_src un 50
cup up 0 1p
cun un 0 1p
rx2p vcm x2p 50
rx2n vcm x2n 50

* PHASES AND CODES
vhigh high 0 {vdd}
vlow low 0 0

* FIRST INTEGRATOR
* G = 49 (110001), TEST and CLEAR low; phase pins p1 p1b p1e p1eb p1d p1db
* p2 p2b p2e p2eb p2d p2db lat in their p2 states
xfe up un x2p x2n sump sumn gatep gaten x1p x1n vcm high high low low low high low low
+ low high low high low high high low high low high low low vbn vbnc vbp vbpc vdd 0 integrator_fe
vbreak_p gatep sump dc 0 ac 0.5
vbreak_n gaten sumn dc 0 ac -0.5
ldc_p x1p sump 1e9
ldc_n x1n sumn 1e9
ecm cm 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(x1p)+v(x1n))/2 - 0.9)))}
lcm cm xfe.xota.cmfb 1e9

* LOADS
* The c2 bank's summing nodes are the second integrator's virtual ground.
xc2 c2p c2n x1p x1n vcm low low high low
+ low high low high low high high low high low high low low vdd 0 bank_c2
rc2p c2p vcm 50
rc2n c2n vcm 50
xsummer up un x1p x1n x2p x2n vcm low high low high low low low yp yn
+ low high low high low high high low high low high low low vdd 0 summer
cyp yp 0 10f
cyn yn 0 10f

.control
set num_threads=1
ac dec 10 100 1meg
let gain = db((v(x1p) - v(x1n))/(v(gatep) - v(gaten)))
meas ac gain_db find gain at=1k
.endc
.end
