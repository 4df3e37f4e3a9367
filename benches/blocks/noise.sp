OTA noise of both integrators in their integrating phases, phases held at DC
* The resonator is built from its cells as in the OTA loop-gain deck, with
* every phase line held at DC, at the 5 MHz codes. Each integrator's OTA-input
* pin pair carries a probe source between its summing nodes and its gates.
* The first integrator is put in p2 and the second in p1, each integrating,
* and each run writes the input density referred to the probe with the output
* density at x1 or x2. The 1 GH inductors and the clamped common-mode servo
* only set the operating point.

.include spice/integrator_fe.spice
.include spice/integrator_be.spice
.include spice/quantizer.spice

.option rshunt=1e12

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vcm_source vcm_src 0 0.9
rcm_out vcm_src vcm 1.5
ccm vcm 0 100n
vrefp_source vrefp_src 0 1.4
rrefp_out vrefp_src vrefp 1.5
crefp vrefp 0 100n
vrefn_source vrefn_src 0 0.4
rrefn_out vrefn_src vrefn 1.5
crefn vrefn 0 100n
ibias_source vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
vu_source u_src 0 0.9
rup u_src up 50
run u_src un 50
cup up 0 1p
cun un 0 1p

* PHASES AND CODES
* ph2 = 1 holds every switch as in p2, 0 as in p1. G = 49, C2 = 2, A2 = +20.
.param ph2=1
vp1 p1 0 {(1-ph2)*vdd}
vp1e p1e 0 {(1-ph2)*vdd}
vp1d p1d 0 {(1-ph2)*vdd}
vp1b p1b 0 {ph2*vdd}
vp1eb p1eb 0 {ph2*vdd}
vp1db p1db 0 {ph2*vdd}
vp2 p2 0 {ph2*vdd}
vp2e p2e 0 {ph2*vdd}
vp2d p2d 0 {ph2*vdd}
vp2b p2b 0 {(1-ph2)*vdd}
vp2eb p2eb 0 {(1-ph2)*vdd}
vp2db p2db 0 {(1-ph2)*vdd}
vlat lat 0 0
vlow low 0 0
vhigh high 0 {vdd}

* DAC CODE
* two units high and two low, so every bottom plate is driven in p2
vdp_high dp_high 0 {vdd}

* PROBE DRIVE
* one source sets both probes, half the differential voltage each side
vsweep sweep 0 dc 0

* FIRST INTEGRATOR
xfe up un x2p x2n s1p s1n g1p g1n x1p x1n vcm high high low low low high low low
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd 0 integrator_fe
vprobe1p g1p t1p dc 0 ac 0
eprobe1p t1p s1p sweep 0 0.5
eprobe1n g1n s1n sweep 0 -0.5
ldc1p x1p s1p 1e9
ldc1n x1n s1n 1e9
ecm1 cm1 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(x1p)+v(x1n))/2 - 0.9)))}
* the common-mode line of the drawn OTA has no hierarchy in its name, so
* the servo reaches both spellings and one of them is left open
lcm1 cm1 xfe.xota.cmfb 1e9
lcm1x cm1 xfe.xota_cmfb 1e9

* SECOND INTEGRATOR
xbe x1p x1n s2p s2n g2p g2n x2p x2n vcm low low high low low
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd 0 integrator_be
vprobe2p g2p t2p dc 0 ac 0
eprobe2p t2p s2p sweep 0 0.5
eprobe2n g2n s2n sweep 0 -0.5
ldc2p x2p s2p 1e9
ldc2n x2n s2n 1e9
ecm2 cm2 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(x2p)+v(x2n))/2 - 0.9)))}
lcm2 cm2 xbe.xota.cmfb 1e9

* DAC, SUMMER AND QUANTIZER
* The comparators sit in precharge, and their raw outputs go nowhere.
xdac dp_high dp_high low low low low dp_high dp_high vrefp vrefn vcm s1p s1n low low
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd 0 dac
xsummer up un x1p x1n x2p x2n vcm low high low high low low low yp yn
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd 0 summer
cw_x1p x1p 0 25f
cw_x1n x1n 0 25f
cw_x2p x2p 0 30f
cw_x2n x2n 0 30f
cw_s1p s1p 0 8f
cw_s1n s1n 0 8f
cw_yp yp 0 10f
cw_yn yn 0 10f
xquantizer yp yn vrefp vrefn low qp3 qp2 qp1 qp0 qn3 qn2 qn1 qn0 d3 d2 d1 d0 lat done vdd 0 quantizer

* SOLVER
* KLU breaks .noise, so the sparse solver is named.
.option sparse

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10

* FIRST INTEGRATOR, INTEGRATING IN P2
noise v(x1p, x1n) vprobe1p dec 10 10k 10g
setplot noise1
wrdata noise_fe.txt inoise_spectrum onoise_spectrum

* SECOND INTEGRATOR, INTEGRATING IN P1
alterparam ph2=0
reset
noise v(x2p, x2n) vprobe2p dec 10 10k 10g
setplot noise3
wrdata noise_be.txt inoise_spectrum onoise_spectrum
.endc
.end
