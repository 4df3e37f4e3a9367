* Nominal 5 MHz codes: G = 49 (110001), C2 = 2 (0010), A2 = +20 (010100).
.param code_g5=1 code_g4=1 code_g3=0 code_g2=0 code_g1=0 code_g0=1
.param code_c3=0 code_c2=0 code_c1=1 code_c0=0
.param code_a5=0 code_a4=1 code_a3=0 code_a2=1 code_a1=0 code_a0=0
.param tone_hz=5.078125e6

* CLEAR for the first two clocks starts the integrators from zero.
.param test_level=0 clear_on=1n clear_off=32n kick_on=1 kick_off=2

* SOLVER
* KLU and the default reltol cut a 300-clock run about fourfold against
* SPARSE at 1e-4; the tone and ring counts are far coarser than either.
* chgtol stays at its default. Raised to 1e-12 it halved the run time but
* let the 0.13 ns step skip over the comparators' regeneration, and D[2]
* then made wrong decisions in the ring.
.option klu reltol=1e-3

* RUN
* 300 clocks; the run ends just after the read of clock 299. The last 256
* clocks, 880 ns to 6000 ns, are analysed. The phase lines and the loop
* states are written with the code, so that the coefficients are fitted to
* the same clocks as the tone.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(d3) v(d2) v(d1) v(d0) v(inp) v(inn)
+ v(xmodulator.p1) v(xmodulator.p1e) v(xmodulator.p2) v(xmodulator.p1d) v(xmodulator.p2e) v(xmodulator.p2d)
+ v(xmodulator.x1p) v(xmodulator.x1n) v(xmodulator.x2p) v(xmodulator.x2n) v(xmodulator.yp) v(xmodulator.yn)
+ v(ibias) v(vdd_board) v(vrefp_src) v(vrefn_src) v(vcm_src)
+ i(vsupply) i(vrefp_source) i(vrefn_source) i(vcm_source) i(vbias_meter)
tran 0.13n 6002n 0 0.13n
let p1 = v(xmodulator.p1)
let p1e = v(xmodulator.p1e)
let p2 = v(xmodulator.p2)
let u = v(inp) - v(inn)
let x1 = v(xmodulator.x1p) - v(xmodulator.x1n)
let x2 = v(xmodulator.x2p) - v(xmodulator.x2n)
let y = v(xmodulator.yp) - v(xmodulator.yn)
wrdata loop.txt v(clk) v(d3) v(d2) v(d1) v(d0) p1 p1e p2 u x1 x2 y
let supply_power = -v(vdd_board)*i(vsupply) - v(vrefp_src)*i(vrefp_source) - v(vrefn_src)*i(vrefn_source) - v(vcm_src)*i(vcm_source) + v(ibias)*i(vbias_meter)
meas tran power_w avg supply_power from=880n to=6000n
let power_mw = power_w*1000
echo "power_mw = $&power_mw"

* DEAD TIME
* From the late copy of one phase falling to the early copy of the next
* rising, at four clocks of the analysed window. p2 also waits for the
* quantizer's done, so its gap is printed apart from the dead time.
let half = v(xmodulator.p1)[0]/2
meas tran dead_a trig v(xmodulator.p2d) val=$&half fall=1 td=1500n targ v(xmodulator.p1e) val=$&half rise=1 td=1500n
meas tran dead_b trig v(xmodulator.p2d) val=$&half fall=1 td=3000n targ v(xmodulator.p1e) val=$&half rise=1 td=3000n
meas tran dead_c trig v(xmodulator.p2d) val=$&half fall=1 td=4500n targ v(xmodulator.p1e) val=$&half rise=1 td=4500n
meas tran dead_d trig v(xmodulator.p2d) val=$&half fall=1 td=5900n targ v(xmodulator.p1e) val=$&half rise=1 td=5900n
meas tran gap_a trig v(xmodulator.p1d) val=$&half fall=1 td=1500n targ v(xmodulator.p2e) val=$&half rise=1 td=1500n
meas tran gap_b trig v(xmodulator.p1d) val=$&half fall=1 td=3000n targ v(xmodulator.p2e) val=$&half rise=1 td=3000n
meas tran gap_c trig v(xmodulator.p1d) val=$&half fall=1 td=4500n targ v(xmodulator.p2e) val=$&half rise=1 td=4500n
meas tran gap_d trig v(xmodulator.p1d) val=$&half fall=1 td=5900n targ v(xmodulator.p2e) val=$&half rise=1 td=5900n
let dead_min_ns = 1e9*min(min(dead_a, dead_b), min(dead_c, dead_d))
let dead_max_ns = 1e9*max(max(dead_a, dead_b), max(dead_c, dead_d))
let p2_gap_max_ns = 1e9*max(max(gap_a, gap_b), max(gap_c, gap_d))
echo "dead_time_min_ns = $&dead_min_ns"
echo "dead_time_max_ns = $&dead_max_ns"
echo "p2_gap_max_ns = $&p2_gap_max_ns"
.endc
