first integrator settling, 0.5 V differential output step
* The first integrator runs with its neighbours: the second integrator loads x1
* through its c2 bank in p2, the summer's x1 branch loads x1 in p1, and the
* DAC sits on the summing nodes in TEST, so its top plates switch and its
* bottom plates stay at vcm (no DAC charge). CLEAR holds x1 at zero for nine
* clocks while the common mode settles, then u = 0.5 V differential is sampled
* in p1 and moves x1 by 0.5 V in the p2 starting at 190.6 ns. x2 is held at
* vcm, so the g bank loads the summing node but adds no charge. Two copies run
* side by side: G = 63, C2 = 6 and G = 49, C2 = 2.

.include spice/integrator_fe.spice
.include spice/integrator_be.spice

* SUPPLIES AND PINS
vdd vdd 0 {vdd}
vvcm vcm_s 0 0.9
rvcm vcm_s vcm 20
cvcm vcm 0 10p
vvrefp vrefp_s 0 1.4
rvrefp vrefp_s vrefp 20
cvrefp vrefp 0 10p
vvrefn vrefn_s 0 0.4
rvrefn vrefn_s vrefn 20
cvrefn vrefn 0 10p
ibias vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
vhi hi 0 {vdd}
vlo lo 0 0
vclr clr_s 0 pwl(0 {vdd} 181n {vdd} 181.1n 0)
rclr clr_s clear 100
vup up_s 0 pwl(0 0.9 170n 0.9 170.1n 1.15)
vun un_s 0 pwl(0 0.9 170n 0.9 170.1n 0.65)
rup up_s up 50
run un_s un 50
vx2 x2_s 0 0.9
rx2p x2_s x2p 50
rx2n x2_s x2n 50

* PHASES
* Period 20 ns, p1 from 0.6 ns. e falls 0.2 ns before the plain phase and d
* 0.2 ns after it; 1 ns of non-overlap.
.subckt bench_phases p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd
vp1e s1e 0 pulse(0 {vdd} 0.6n 0.1n 0.1n 8.5n 20n)
vp1 s1 0 pulse(0 {vdd} 0.6n 0.1n 0.1n 8.7n 20n)
vp1d s1d 0 pulse(0 {vdd} 0.6n 0.1n 0.1n 8.9n 20n)
vp2e s2e 0 pulse(0 {vdd} 10.6n 0.1n 0.1n 8.5n 20n)
vp2 s2 0 pulse(0 {vdd} 10.6n 0.1n 0.1n 8.7n 20n)
vp2d s2d 0 pulse(0 {vdd} 10.6n 0.1n 0.1n 8.9n 20n)
vp1eb s1eb 0 pulse({vdd} 0 0.6n 0.1n 0.1n 8.5n 20n)
vp1b s1b 0 pulse({vdd} 0 0.6n 0.1n 0.1n 8.7n 20n)
vp1db s1db 0 pulse({vdd} 0 0.6n 0.1n 0.1n 8.9n 20n)
vp2eb s2eb 0 pulse({vdd} 0 10.6n 0.1n 0.1n 8.5n 20n)
vp2b s2b 0 pulse({vdd} 0 10.6n 0.1n 0.1n 8.7n 20n)
vp2db s2db 0 pulse({vdd} 0 10.6n 0.1n 0.1n 8.9n 20n)
vlat slat 0 pulse(0 {vdd} 9.6n 0.1n 0.1n 9.8n 20n)
r1e s1e p1e 100
r1 s1 p1 100
r1d s1d p1d 100
r2e s2e p2e 100
r2 s2 p2 100
r2d s2d p2d 100
r1eb s1eb p1eb 100
r1b s1b p1b 100
r1db s1db p1db 100
r2eb s2eb p2eb 100
r2b s2b p2b 100
r2db s2db p2db 100
rlat slat lat 100
.ends bench_phases

* SUMMER STAND-IN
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

* G = 63, C2 = 6
xph_a p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd bench_phases
xfe_a up un x2p x2n sap san x1p_a x1n_a vcm hi hi hi hi hi hi lo clear p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd 0 integrator_fe
xbe_a x1p_a x1n_a x2p_a x2n_a vcm lo hi hi lo clear p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd 0 integrator_be
xdac_a lo lo lo lo lo lo lo lo vrefp vrefn vcm sap san hi lo p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd 0 dac
xsum_ap x1p_a vcm p1d p1db p2e p2eb p2d p2db vdd bench_summer
xsum_an x1n_a vcm p1d p1db p2e p2eb p2d p2db vdd bench_summer

* G = 49, C2 = 2
xph_b q1 q1b q1e q1eb q1d q1db q2 q2b q2e q2eb q2d q2db qlat vdd bench_phases
xfe_b up un x2p x2n sbp sbn x1p_b x1n_b vcm hi hi lo lo lo hi lo clear q1 q1b q1e q1eb q1d q1db q2 q2b q2e q2eb q2d q2db qlat vbn vbnc vbp vbpc vdd 0 integrator_fe
xbe_b x1p_b x1n_b x2p_b x2n_b vcm lo lo hi lo clear q1 q1b q1e q1eb q1d q1db q2 q2b q2e q2eb q2d q2db qlat vbn vbnc vbp vbpc vdd 0 integrator_be
xdac_b lo lo lo lo lo lo lo lo vrefp vrefn vcm sbp sbn hi lo q1 q1b q1e q1eb q1d q1db q2 q2b q2e q2eb q2d q2db qlat vdd 0 dac
xsum_bp x1p_b vcm q1d q1db q2e q2eb q2d q2db vdd bench_summer
xsum_bn x1n_b vcm q1d q1db q2e q2eb q2d q2db vdd bench_summer

* Start the CMFB and hold nodes at their working values; CM start-up is the
* cmfb bench's job.
.ic v(xfe_a.xota.cmfb)=0.66 v(xbe_a.xota.cmfb)=0.66 v(xfe_b.xota.cmfb)=0.66 v(xbe_b.xota.cmfb)=0.66
.ic v(xfe_a.xota.hold_p)=0.9 v(xfe_a.xota.hold_n)=0.9 v(xbe_a.xota.hold_p)=0.9 v(xbe_a.xota.hold_n)=0.9
.ic v(xfe_b.xota.hold_p)=0.9 v(xfe_b.xota.hold_n)=0.9 v(xbe_b.xota.hold_p)=0.9 v(xbe_b.xota.hold_n)=0.9

.control
set num_threads=1
tran 20p 200n
let xa = v(x1p_a) - v(x1n_a)
let xb = v(x1p_b) - v(x1n_b)
meas tran final_a find xa at=199.3n
meas tran final_b find xb at=199.3n
meas tran step_a find xa at=190n
meas tran step_b find xb at=190n
let ea = abs(xa - final_a)
let eb = abs(xb - final_b)
let tol_a = 0.005*abs(final_a - step_a)
let tol_b = 0.005*abs(final_b - step_b)
let da = ea - tol_a
let db = eb - tol_b
meas tran late_a when da=0 fall=last from=190.6n to=199.3n
meas tran late_b when db=0 fall=last from=190.6n to=199.3n
let sa = (late_a - 190.6n)*1e9
let sb = (late_b - 190.6n)*1e9
let settle = max(sa, sb)
let stepa = final_a - step_a
let stepb = final_b - step_b
echo "settle_g63_ns = $&sa"
echo "settle_g49_ns = $&sb"
echo "step_g63_v = $&stepa"
echo "step_g49_v = $&stepb"
echo "settle_ns = $&settle"
.endc
.end
