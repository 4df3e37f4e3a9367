common-mode start-up and settling of both integrators
* The whole modulator runs from a supply that ramps from 0 to vdd over 1 us,
* with u at vcm and the nominal 5 MHz codes, and the clock and logic pins
* follow the supply. Both integrators' output common modes are sampled once
* a clock, at the end of p2. startup_ns runs from the end of the ramp until
* both stay within 10 mV of vcm. 5 ns into the p1 that starts at 1.6 us a
* charge pulse on every integrator output steps the common modes by about
* 100 mV, and settle_clocks counts the clocks until both stay within 2 mV of
* their final values.

.include spice/integrator_fe.spice
.include spice/integrator_be.spice
.include spice/quantizer.spice
.include spice/modulator.spice

* SUPPLY AND REFERENCES
* The supply ramps; the board references and vcm are already up.
vsupply vdd_board 0 pwl(0 0 1u {vdd})
rdd_bond vdd_board vdd 0.5
vrefp_source vrefp_src 0 1.4
rrefp_out vrefp_src vrefp 1.5
crefp vrefp 0 100n
vrefn_source vrefn_src 0 0.4
rrefn_out vrefn_src vrefn 1.5
crefn vrefn 0 100n
vcm_source vcm_src 0 0.9
rcm_out vcm_src vcm 1.5
ccm vcm 0 100n
* The bias current comes from a PMOS mirror on the same supply, so it gives
* 10 uA with the pin more than about 0.25 V under the supply and nothing at
* it. An ideal 10 uA source behind 10 MOhm held the pin at tens of volts
* while the bias cell was off, and at ss_cold the simulator stopped where
* the bias cell pulled it down.
bbias_source vdd ibias_src i = 5u*(1 + tanh((v(vdd) - v(ibias_src) - 0.15)/0.04))
rbias_out vdd ibias_src 10Meg
vbias_meter ibias_src ibias 0

* CLOCK
* A unit pulse scaled by the supply; CLK starts high and falls at 10 ns.
vclock_unit clk_unit 0 pulse(1 0 10n 100p 100p 9.9n 20n)
bclock clk_src 0 v = v(vdd_board)*v(clk_unit)
rclock clk_src clk 50
cclock clk 0 0.5p

* INPUT AND PINS
* u at vcm through the pin impedance; codes G = 49, C2 = 2, A2 = +20 tied to
* the supply or to ground through 1 kOhm; TEST, KICK and CLEAR low.
rinp vcm inp 50
rinn vcm inn 50
cinp inp 0 1p
cinn inn 0 1p
rhigh_g5 vdd g5 1k
rhigh_g4 vdd g4 1k
rlow_g3 0 g3 1k
rlow_g2 0 g2 1k
rlow_g1 0 g1 1k
rhigh_g0 vdd g0 1k
rlow_c3 0 c2_3 1k
rlow_c2 0 c2_2 1k
rhigh_c1 vdd c2_1 1k
rlow_c0 0 c2_0 1k
rlow_a5 0 a2_5 1k
rhigh_a4 vdd a2_4 1k
rlow_a3 0 a2_3 1k
rhigh_a2 vdd a2_2 1k
rlow_a1 0 a2_1 1k
rlow_a0 0 a2_0 1k
rlow_test 0 test 1k
rlow_kick 0 kick 1k
rlow_clear 0 clear 1k
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f

xmodulator vdd 0 clk inp inn vrefp vrefn vcm ibias g5 g4 g3 g2 g1 g0 c2_3 c2_2 c2_1 c2_0
+ a2_5 a2_4 a2_3 a2_2 a2_1 a2_0 test kick clear d3 d2 d1 d0 modulator

* COMMON-MODE KICK
* 0.4 ns of current into each output, 5 ns into p1 (1.605 us)
i1p 0 xmodulator.x1p pwl(0 0 1.605u 0 1.6051u 0.30m 1.6055u 0.30m 1.6056u 0)
i1n 0 xmodulator.x1n pwl(0 0 1.605u 0 1.6051u 0.30m 1.6055u 0.30m 1.6056u 0)
i2p 0 xmodulator.x2p pwl(0 0 1.605u 0 1.6051u 0.26m 1.6055u 0.26m 1.6056u 0)
i2n 0 xmodulator.x2n pwl(0 0 1.605u 0 1.6051u 0.26m 1.6055u 0.26m 1.6056u 0)

.control
set num_threads=1
save xmodulator.x1p xmodulator.x1n xmodulator.x2p xmodulator.x2n
tran 20n 2.2198u 19.8n 0.13n
let cm1 = (v(xmodulator.x1p) + v(xmodulator.x1n))/2
let cm2 = (v(xmodulator.x2p) + v(xmodulator.x2n))/2
meas tran kick1 max cm1 from=1.6055u to=1.607u
meas tran kick2 max cm2 from=1.6055u to=1.607u
meas tran base1 find cm1 at=1.6048u
meas tran base2 find cm2 at=1.6048u
let step1 = (kick1 - base1)*1e3
let step2 = (kick2 - base2)*1e3
echo "cm_step_x1_mv = $&step1"
echo "cm_step_x2_mv = $&step2"

* one sample a clock, 0.2 ns before CLK rises
linearize cm1 cm2
let t = time
let n = length(t)
let pre = t lt 1.6u
let out1 = abs(cm1 - 0.9) gt 0.01
let out2 = abs(cm2 - 0.9) gt 0.01
let tlast = max(vecmax(t*out1*pre), vecmax(t*out2*pre))
let startup = max((tlast + 20n - 1u)*1e9, 0)
let fin1 = cm1[n-1]
let fin2 = cm2[n-1]
let post = t gt 1.605u
let off1 = abs(cm1 - fin1) gt 0.002
let off2 = abs(cm2 - fin2) gt 0.002
let slast = max(vecmax(t*off1*post), vecmax(t*off2*post))
let clocks = max((slast + 20n - 1.605u)/20n, 0)
let cmf1 = fin1*1e3
let cmf2 = fin2*1e3
echo "cm_final_x1_mv = $&cmf1"
echo "cm_final_x2_mv = $&cmf2"
* A common mode still outside 10 mV at the last sample before the kick
* has not started up within the bench, so no figure is printed.
let still_out = vecmax((out1 + out2)*pre*(t gt 1.57u))
if still_out > 0
  echo "common mode not within 10 mV of vcm by 1.6 us: no startup_ns"
else
  echo "startup_ns = $&startup"
end
echo "settle_clocks = $&clocks"
.endc
.end
