First integrator settling in the loop's own phases, 0.5 V differential step
* Each copy is the resonator with its summer, quantizer and phase generator,
* so p2 starts when the real comparators have decided. The DAC is in TEST, so
* its top plates switch but its bottom plates stay at vcm and x1 moves by u
* alone. CLEAR holds both integrators for five clocks, u = 0.5 V differential
* is sampled in the p1 of clock 6 (120 to 130 ns), and x1 steps by 0.5 V in
* the p2 that follows. CLK holds that p2 for 30 ns, so x1 reaches the value
* that the step settles to (it moves by less than 0.05 mV in the last 4 ns).
* Up to the time where the loop's own p2 would end, the circuit cannot tell
* the long p2 from a normal one. settle_ns counts from the first phase line
* of that p2 going active until x1 stays within 0.5 % of the settled step.
* The error left at the end of p2 is taken, against the same settled value,
* where p2e would fall in the loop: CLK's rise at 140 ns plus p2e's delay
* after the previous rise at 120 ns. One copy runs at G = 63, C2 = 6, the
* other at G = 49, C2 = 2.
.include spice/integrator_fe.spice
.include spice/integrator_be.spice
.include spice/quantizer.spice

* On the extracted first integrator the operating point with these .ic values
* sat in true gmin stepping for over 20 minutes at tt, and at ss_hot every
* stepping failed, so ngspice fell back to its transient operating point and
* dropped the .ic values. With a 1 Tohm shunt on every node (far too weak to
* move a 150 ns transient) and these iteration limits, source stepping
* converges at tt and ss_hot in under 5 minutes.
.option rshunt=1e12 itl1=500 gminsteps=40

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
vhigh high 0 {vdd}
vlow low 0 0

* CLOCK AND CLEAR
* CLK starts high and falls at 10 ns and every 20 ns after, up to the
* stepped p2 from 130 ns, which it holds to the end. CLEAR falls 2 ns into
* the p1 of clock 5.
vclock clk_src 0 pwl(0 {vdd} 10n {vdd} 10.1n 0 20n 0 20.1n {vdd} 30n {vdd} 30.1n 0 40n 0 40.1n {vdd}
+ 50n {vdd} 50.1n 0 60n 0 60.1n {vdd} 70n {vdd} 70.1n 0 80n 0 80.1n {vdd}
+ 90n {vdd} 90.1n 0 100n 0 100.1n {vdd} 110n {vdd} 110.1n 0 120n 0 120.1n {vdd}
+ 130n {vdd} 130.1n 0)
rclock clk_src clk 50
cclock clk 0 0.5p
vclear clear_src 0 pwl(0 {vdd} 102n {vdd} 102.1n 0)
rclear clear_src clear 1k

* INPUT
* 50 Ohm a side with 1 pF of pad; u is 0.5 V from 115 ns to 135 ns.
vup up_src 0 pwl(0 0.9 115n 0.9 115.1n 1.15 135n 1.15 135.1n 0.9)
vun un_src 0 pwl(0 0.9 115n 0.9 115.1n 0.65 135n 0.65 135.1n 0.9)
rup up_src up 50
run un_src un 50
cup up 0 1p
cun un 0 1p

* G = 63, C2 = 6, A2 = -4
xbias_a ibias_a vbn_a vbnc_a vbp_a vbpc_a vdd 0 bias
ibias_a vdd ibias_a 10u
xphases_a clk ap1 ap1b ap1e ap1eb ap1d ap1db ap2 ap2b ap2e ap2eb ap2d ap2db alat adone vdd 0 phases
xfe_a up un ax2p ax2n as1p as1n as1p as1n ax1p ax1n vcm high high high high high high low clear
+ ap1 ap1b ap1e ap1eb ap1d ap1db ap2 ap2b ap2e ap2eb ap2d ap2db alat vbn_a vbnc_a vbp_a vbpc_a vdd 0 integrator_fe
xbe_a ax1p ax1n as2p as2n as2p as2n ax2p ax2n vcm low high high low clear
+ ap1 ap1b ap1e ap1eb ap1d ap1db ap2 ap2b ap2e ap2eb ap2d ap2db alat vbn_a vbnc_a vbp_a vbpc_a vdd 0 integrator_be
xsummer_a up un ax1p ax1n ax2p ax2n vcm high low low high low low low ayp ayn
+ ap1 ap1b ap1e ap1eb ap1d ap1db ap2 ap2b ap2e ap2eb ap2d ap2db alat vdd 0 summer
xquantizer_a ayp ayn vrefp vrefn low adp3 adp2 adp1 adp0 adn3 adn2 adn1 adn0 ad3 ad2 ad1 ad0 alat adone vdd 0 quantizer
xdac_a adp3 adp2 adp1 adp0 adn3 adn2 adn1 adn0 vrefp vrefn vcm as1p as1n high low
+ ap1 ap1b ap1e ap1eb ap1d ap1db ap2 ap2b ap2e ap2eb ap2d ap2db alat vdd 0 dac

* G = 49, C2 = 2, A2 = +20
xbias_b ibias_b vbn_b vbnc_b vbp_b vbpc_b vdd 0 bias
ibias_b vdd ibias_b 10u
xphases_b clk bp1 bp1b bp1e bp1eb bp1d bp1db bp2 bp2b bp2e bp2eb bp2d bp2db blat bdone vdd 0 phases
xfe_b up un bx2p bx2n bs1p bs1n bs1p bs1n bx1p bx1n vcm high high low low low high low clear
+ bp1 bp1b bp1e bp1eb bp1d bp1db bp2 bp2b bp2e bp2eb bp2d bp2db blat vbn_b vbnc_b vbp_b vbpc_b vdd 0 integrator_fe
xbe_b bx1p bx1n bs2p bs2n bs2p bs2n bx2p bx2n vcm low low high low clear
+ bp1 bp1b bp1e bp1eb bp1d bp1db bp2 bp2b bp2e bp2eb bp2d bp2db blat vbn_b vbnc_b vbp_b vbpc_b vdd 0 integrator_be
xsummer_b up un bx1p bx1n bx2p bx2n vcm low high low high low low low byp byn
+ bp1 bp1b bp1e bp1eb bp1d bp1db bp2 bp2b bp2e bp2eb bp2d bp2db blat vdd 0 summer
xquantizer_b byp byn vrefp vrefn low bdp3 bdp2 bdp1 bdp0 bdn3 bdn2 bdn1 bdn0 bd3 bd2 bd1 bd0 blat bdone vdd 0 quantizer
xdac_b bdp3 bdp2 bdp1 bdp0 bdn3 bdn2 bdn1 bdn0 vrefp vrefn vcm bs1p bs1n high low
+ bp1 bp1b bp1e bp1eb bp1d bp1db bp2 bp2b bp2e bp2eb bp2d bp2db blat vdd 0 dac

* WIRE LOADS
* as in the modulator
cw_ax1p ax1p 0 25f
cw_ax1n ax1n 0 25f
cw_ax2p ax2p 0 30f
cw_ax2n ax2n 0 30f
cw_as1p as1p 0 8f
cw_as1n as1n 0 8f
cw_ayp ayp 0 10f
cw_ayn ayn 0 10f
cw_bx1p bx1p 0 25f
cw_bx1n bx1n 0 25f
cw_bx2p bx2p 0 30f
cw_bx2n bx2n 0 30f
cw_bs1p bs1p 0 8f
cw_bs1n bs1n 0 8f
cw_byp byp 0 10f
cw_byn byn 0 10f

* START
* Outputs, CMFB lines and hold capacitors at their working values, and the
* comparators' preamplifier gates at their taps, so the common-mode start-up
* that the cmfb bench covers is not repeated here.
.ic v(ax1p)=0.9 v(ax1n)=0.9 v(ax2p)=0.9 v(ax2n)=0.9 v(bx1p)=0.9 v(bx1n)=0.9 v(bx2p)=0.9 v(bx2n)=0.9
.ic v(xfe_a.xota.cmfb)=0.66 v(xbe_a.xota.cmfb)=0.66 v(xfe_b.xota.cmfb)=0.66 v(xbe_b.xota.cmfb)=0.66
.ic v(xfe_a.xota.hold_p)=0.9 v(xfe_a.xota.hold_n)=0.9 v(xbe_a.xota.hold_p)=0.9 v(xbe_a.xota.hold_n)=0.9
.ic v(xfe_b.xota.hold_p)=0.9 v(xfe_b.xota.hold_n)=0.9 v(xbe_b.xota.hold_p)=0.9 v(xbe_b.xota.hold_n)=0.9
.ic v(xquantizer_a.xcmp3.gp)=0.8559 v(xquantizer_a.xcmp3.gn)=0.9441 v(xquantizer_a.xcmp2.gp)=0.8853 v(xquantizer_a.xcmp2.gn)=0.9147
.ic v(xquantizer_a.xcmp1.gp)=0.9147 v(xquantizer_a.xcmp1.gn)=0.8853 v(xquantizer_a.xcmp0.gp)=0.9441 v(xquantizer_a.xcmp0.gn)=0.8559
.ic v(xquantizer_b.xcmp3.gp)=0.8559 v(xquantizer_b.xcmp3.gn)=0.9441 v(xquantizer_b.xcmp2.gp)=0.8853 v(xquantizer_b.xcmp2.gn)=0.9147
.ic v(xquantizer_b.xcmp1.gp)=0.9147 v(xquantizer_b.xcmp1.gn)=0.8853 v(xquantizer_b.xcmp0.gp)=0.9441 v(xquantizer_b.xcmp0.gn)=0.8559

.control
set num_threads=1
save vdd ax1p ax1n bx1p bx1n ap2e ap2eb bp2e bp2eb clk
tran 0.1n 160n 0 0.1n
let vhalf = v(vdd)[0]/2
let xa = v(ax1p) - v(ax1n)
let xb = v(bx1p) - v(bx1n)

* stepped p2: from the first line going active after CLK falls at 130 ns;
* the loop's own p2 would end where p2e falls after CLK rises at 140 ns
meas tran a_eb when v(ap2eb)=$&vhalf fall=1 from=130n to=134n
meas tran a_e when v(ap2e)=$&vhalf rise=1 from=130n to=134n
meas tran a_prev when v(ap2e)=$&vhalf fall=1 from=120n to=124n
meas tran b_eb when v(bp2eb)=$&vhalf fall=1 from=130n to=134n
meas tran b_e when v(bp2e)=$&vhalf rise=1 from=130n to=134n
meas tran b_prev when v(bp2e)=$&vhalf fall=1 from=120n to=124n
let a_start = min(a_eb, a_e)
let b_start = min(b_eb, b_e)
let a_end = a_prev + 20n
let b_end = b_prev + 20n

* step from the value before p2 to the settled value
meas tran a_before find xa at=129.8n
meas tran a_final find xa at=159.8n
meas tran a_drift find xa at=155.8n
meas tran b_before find xb at=129.8n
meas tran b_final find xb at=159.8n
meas tran b_drift find xb at=155.8n
meas tran a_at_end find xa at=a_end
meas tran b_at_end find xb at=b_end
let a_step = a_final - a_before
let b_step = b_final - b_before
let a_moving = 1e3*abs(a_final - a_drift)
let b_moving = 1e3*abs(b_final - b_drift)

* last time outside 0.5 % of the settled step
let t = time
let a_out = (abs(xa - a_final) gt 0.005*abs(a_step))*(t gt a_start)
let b_out = (abs(xb - b_final) gt 0.005*abs(b_step))*(t gt b_start)
let a_settle = (vecmax(t*a_out) - a_start)*1e9
let b_settle = (vecmax(t*b_out) - b_start)*1e9
let a_error = 100*abs(a_final - a_at_end)/abs(a_step)
let b_error = 100*abs(b_final - b_at_end)/abs(b_step)
let a_p2 = (a_end - a_start)*1e9
let b_p2 = (b_end - b_start)*1e9
let settle = max(a_settle, b_settle)
let error = max(a_error, b_error)

echo "step_g63_v = $&a_step"
echo "step_g49_v = $&b_step"
echo "last_4ns_g63_mv = $&a_moving"
echo "last_4ns_g49_mv = $&b_moving"
echo "p2_g63_ns = $&a_p2"
echo "p2_g49_ns = $&b_p2"
echo "settle_g63_ns = $&a_settle"
echo "settle_g49_ns = $&b_settle"
echo "error_g63_pct = $&a_error"
echo "error_g49_pct = $&b_error"
echo "settle_ns = $&settle"
echo "error_pct = $&error"
.endc
.end
