common-mode start-up and settling of both integrators
* VDD ramps from 0 to 1.8 V over 1 us with the integrators clocked; the
* phases follow the supply. The first integrator's x2 comes from the second,
* u sits at vcm and CLEAR is low, so both run as a resonator with no input.
* Output common modes are sampled once a half clock at the end of p1 and of
* p2. startup_ns is the time from the end of the ramp until both stay within
* 10 mV of vcm. At 1.605 us a charge pulse on every output (78 fC on x1,
* 114 fC on x2) steps the common modes by about 100 mV, and settle_clocks
* counts the clocks until both stay within 2 mV of their final values.

.include spice/integrator_fe.spice
.include spice/integrator_be.spice

* SUPPLIES AND PINS
vdd vdd 0 pwl(0 0 1u {vdd})
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 20
cvcm vcm 0 10p
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
bhi hi 0 v={v(vdd)}
vlo lo 0 0
vu u_s 0 0.9
rup u_s up 50
run u_s un 50

* PHASES
* Period 20 ns, p1 from 0.6 ns. e falls 0.2 ns before the plain phase and d
* 0.2 ns after it; 1 ns of non-overlap.
.subckt bench_phases p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd
* unit pulses scaled by the ramping supply
vp1e s1e 0 pulse(0 1 0.6n 0.1n 0.1n 8.5n 20n)
vp1 s1 0 pulse(0 1 0.6n 0.1n 0.1n 8.7n 20n)
vp1d s1d 0 pulse(0 1 0.6n 0.1n 0.1n 8.9n 20n)
vp2e s2e 0 pulse(0 1 10.6n 0.1n 0.1n 8.5n 20n)
vp2 s2 0 pulse(0 1 10.6n 0.1n 0.1n 8.7n 20n)
vp2d s2d 0 pulse(0 1 10.6n 0.1n 0.1n 8.9n 20n)
vp1eb s1eb 0 pulse(1 0 0.6n 0.1n 0.1n 8.5n 20n)
vp1b s1b 0 pulse(1 0 0.6n 0.1n 0.1n 8.7n 20n)
vp1db s1db 0 pulse(1 0 0.6n 0.1n 0.1n 8.9n 20n)
vp2eb s2eb 0 pulse(1 0 10.6n 0.1n 0.1n 8.5n 20n)
vp2b s2b 0 pulse(1 0 10.6n 0.1n 0.1n 8.7n 20n)
vp2db s2db 0 pulse(1 0 10.6n 0.1n 0.1n 8.9n 20n)
vlat slat 0 pulse(0 1 9.6n 0.1n 0.1n 9.8n 20n)
b1e s1ev 0 v={v(s1e)*v(vdd)}
r1e s1ev p1e 100
b1 s1v 0 v={v(s1)*v(vdd)}
r1 s1v p1 100
b1d s1dv 0 v={v(s1d)*v(vdd)}
r1d s1dv p1d 100
b2e s2ev 0 v={v(s2e)*v(vdd)}
r2e s2ev p2e 100
b2 s2v 0 v={v(s2)*v(vdd)}
r2 s2v p2 100
b2d s2dv 0 v={v(s2d)*v(vdd)}
r2d s2dv p2d 100
b1eb s1ebv 0 v={v(s1eb)*v(vdd)}
r1eb s1ebv p1eb 100
b1b s1bv 0 v={v(s1b)*v(vdd)}
r1b s1bv p1b 100
b1db s1dbv 0 v={v(s1db)*v(vdd)}
r1db s1dbv p1db 100
b2eb s2ebv 0 v={v(s2eb)*v(vdd)}
r2eb s2ebv p2eb 100
b2b s2bv 0 v={v(s2b)*v(vdd)}
r2b s2bv p2b 100
b2db s2dbv 0 v={v(s2db)*v(vdd)}
r2db s2dbv p2db 100
blat slatv 0 v={v(slat)*v(vdd)}
rlat slatv lat 100
.ends bench_phases

* DAC AND SUMMER STAND-INS
* Four DAC branches of 8 unit cells a side on the summing node in p2, bottom
* plates at vcm as in TEST.
.subckt bench_dac sum vcm p1e p1eb p2 p2b vdd
xu0 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu1 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu2 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu3 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu4 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu5 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu6 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu7 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu8 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu9 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu10 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu11 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu12 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu13 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu14 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu15 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu16 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu17 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu18 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu19 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu20 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu21 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu22 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu23 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu24 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu25 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu26 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu27 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu28 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu29 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu30 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
xu31 t b sky130_fd_pr__cap_mim_m3_1 w=2.645 l=2.645
* bottom plates about 6 %, top plate and wiring about 3 %
cb b 0 30f
ct t 0 16f
rb b vcm 100
xsn t p2 sum 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xsp t p2b sum vdd sky130_fd_pr__pfet_01v8_lvt w=16 l=0.35 ad=4.64 as=4.64 pd=32.58 ps=32.58
xrn t p1e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrp t p1eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
.ends bench_dac
* Summer x1 branch: 8 units of 12.5 fF, bottom plates on x1 in p1 with the
* top plate floating on the rest of the summing node (about 0.5 pF), both
* plates at vcm in p2.
.subckt bench_summer x vcm p1d p1db p2e p2eb p2d p2db vdd
xu0 t b sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xu1 t b sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xu2 t b sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xu3 t b sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xu4 t b sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xu5 t b sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xu6 t b sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
xu7 t b sky130_fd_pr__cap_mim_m3_1 w=2.35 l=2.35
cb b 0 6f
ct t vcm 0.5p
xbn b p1d x 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbp b p1db x vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrn b p2d vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xrp b p2db vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xtn t p2e vcm 0 sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xtp t p2eb vcm vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends bench_summer

* INTEGRATORS AT THE 5 MHZ CODES
xph p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd bench_phases
xfe up un x2p x2n sump sumn x1p x1n vcm hi hi lo lo lo hi lo lo p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd 0 integrator_fe
xbe x1p x1n x2p x2n vcm lo lo hi lo lo p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd 0 integrator_be
xdacp sump vcm p1e p1eb p2 p2b vdd bench_dac
xdacn sumn vcm p1e p1eb p2 p2b vdd bench_dac
xsump x1p vcm p1d p1db p2e p2eb p2d p2db vdd bench_summer
xsumn x1n vcm p1d p1db p2e p2eb p2d p2db vdd bench_summer

* COMMON-MODE KICK
i1p 0 x1p pwl(0 0 1.605u 0 1.6051u 0.26m 1.6053u 0.26m 1.6054u 0)
i1n 0 x1n pwl(0 0 1.605u 0 1.6051u 0.26m 1.6053u 0.26m 1.6054u 0)
i2p 0 x2p pwl(0 0 1.605u 0 1.6051u 0.38m 1.6053u 0.38m 1.6054u 0)
i2n 0 x2n pwl(0 0 1.605u 0 1.6051u 0.38m 1.6053u 0.38m 1.6054u 0)

.control
set num_threads=1
tran 10n 2.2093u 0.0093u 50p
let cm1 = (v(x1p) + v(x1n))/2
let cm2 = (v(x2p) + v(x2n))/2
meas tran kick1 max cm1 from=1.605u to=1.62u
meas tran kick2 max cm2 from=1.605u to=1.62u
meas tran base1 find cm1 at=1.6043u
meas tran base2 find cm2 at=1.6043u
let step1 = (kick1 - base1)*1e3
let step2 = (kick2 - base2)*1e3
echo "cm_step_x1_mv = $&step1"
echo "cm_step_x2_mv = $&step2"
linearize cm1 cm2
let t = time
let out1 = abs(cm1 - 0.9) gt 0.01
let out2 = abs(cm2 - 0.9) gt 0.01
let pre = t lt 1.6u
let tlast = vecmax(t*out1*pre)
let tlast2 = vecmax(t*out2*pre)
let tworst = max(tlast, tlast2)
let startup = (tworst + 10n - 1u)*1e9
let n = length(t)
let fin1 = cm1[n-1]
let fin2 = cm2[n-1]
let post = t gt 1.605u
let off1 = abs(cm1 - fin1) gt 0.002
let off2 = abs(cm2 - fin2) gt 0.002
let s1 = vecmax(t*off1*post)
let s2 = vecmax(t*off2*post)
let sworst = max(s1, s2)
let clocks = (sworst + 10n - 1.605u)/20n
let cmf1 = fin1*1e3
let cmf2 = fin2*1e3
echo "cm_final_x1_mv = $&cmf1"
echo "cm_final_x2_mv = $&cmf2"
echo "startup_ns = $&startup"
echo "settle_clocks = $&clocks"
.endc
.end
