* CODE PINS
* The deck sets g_code, c2_code and the signed a2_code (A2 = -31 to 31, sent
* as sign and magnitude) and the number of clocks, loop_clocks.
.param code_g5={floor(g_code/32) - 2*floor(g_code/64)} code_g4={floor(g_code/16) - 2*floor(g_code/32)}
+ code_g3={floor(g_code/8) - 2*floor(g_code/16)} code_g2={floor(g_code/4) - 2*floor(g_code/8)}
+ code_g1={floor(g_code/2) - 2*floor(g_code/4)} code_g0={g_code - 2*floor(g_code/2)}
.param code_c3={floor(c2_code/8) - 2*floor(c2_code/16)} code_c2={floor(c2_code/4) - 2*floor(c2_code/8)}
+ code_c1={floor(c2_code/2) - 2*floor(c2_code/4)} code_c0={c2_code - 2*floor(c2_code/2)}
.param a2_magnitude={abs(a2_code)}
.param code_a5={a2_code < 0 ? 1 : 0} code_a4={floor(a2_magnitude/16) - 2*floor(a2_magnitude/32)}
+ code_a3={floor(a2_magnitude/8) - 2*floor(a2_magnitude/16)} code_a2={floor(a2_magnitude/4) - 2*floor(a2_magnitude/8)}
+ code_a1={floor(a2_magnitude/2) - 2*floor(a2_magnitude/4)} code_a0={a2_magnitude - 2*floor(a2_magnitude/2)}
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
* The run ends just after the read of the last clock. The last 256 clocks
* (fewer in a short run) are analysed, 880 ns to 6000 ns in a 300-clock run.
* The phase lines and the loop states are written with the code, so that the
* coefficients are fitted to the same clocks as the tone.
.param window_clocks={min(256, loop_clocks - 16)}
.csparam run_stop={loop_clocks*20n + 2n}
.csparam window_start={(loop_clocks - window_clocks)*20n}
.csparam window_stop={loop_clocks*20n}
.csparam at_a={floor(loop_clocks/4)*20n} at_b={floor(loop_clocks/2)*20n}
.csparam at_c={floor(3*loop_clocks/4)*20n} at_d={(loop_clocks - 5)*20n}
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
tran 0.13n $&run_stop 0 0.13n
let p1 = v(xmodulator.p1)
let p1e = v(xmodulator.p1e)
let p2 = v(xmodulator.p2)
let u = v(inp) - v(inn)
let x1 = v(xmodulator.x1p) - v(xmodulator.x1n)
let x2 = v(xmodulator.x2p) - v(xmodulator.x2n)
let y = v(xmodulator.yp) - v(xmodulator.yn)
wrdata loop.txt v(clk) v(d3) v(d2) v(d1) v(d0) p1 p1e p2 u x1 x2 y
let supply_power = -v(vdd_board)*i(vsupply) - v(vrefp_src)*i(vrefp_source) - v(vrefn_src)*i(vrefn_source) - v(vcm_src)*i(vcm_source) + v(ibias)*i(vbias_meter)
meas tran power_w avg supply_power from=$&window_start to=$&window_stop
let power_mw = power_w*1000
echo "power_mw = $&power_mw"

* DEAD TIME
* From the late copy of one phase falling to the early copy of the next
* rising, at four clocks spread over the run, each measure starting on a
* rising CLK edge. p2 also waits for the quantizer's done, so its gap is
* printed apart from the dead time.
let half = v(xmodulator.p1)[0]/2
meas tran dead_a trig v(xmodulator.p2d) val=$&half fall=1 td=$&at_a targ v(xmodulator.p1e) val=$&half rise=1 td=$&at_a
meas tran dead_b trig v(xmodulator.p2d) val=$&half fall=1 td=$&at_b targ v(xmodulator.p1e) val=$&half rise=1 td=$&at_b
meas tran dead_c trig v(xmodulator.p2d) val=$&half fall=1 td=$&at_c targ v(xmodulator.p1e) val=$&half rise=1 td=$&at_c
meas tran dead_d trig v(xmodulator.p2d) val=$&half fall=1 td=$&at_d targ v(xmodulator.p1e) val=$&half rise=1 td=$&at_d
meas tran gap_a trig v(xmodulator.p1d) val=$&half fall=1 td=$&at_a targ v(xmodulator.p2e) val=$&half rise=1 td=$&at_a
meas tran gap_b trig v(xmodulator.p1d) val=$&half fall=1 td=$&at_b targ v(xmodulator.p2e) val=$&half rise=1 td=$&at_b
meas tran gap_c trig v(xmodulator.p1d) val=$&half fall=1 td=$&at_c targ v(xmodulator.p2e) val=$&half rise=1 td=$&at_c
meas tran gap_d trig v(xmodulator.p1d) val=$&half fall=1 td=$&at_d targ v(xmodulator.p2e) val=$&half rise=1 td=$&at_d
let dead_min_ns = 1e9*min(min(dead_a, dead_b), min(dead_c, dead_d))
let dead_max_ns = 1e9*max(max(dead_a, dead_b), max(dead_c, dead_d))
let p2_gap_max_ns = 1e9*max(max(gap_a, gap_b), max(gap_c, gap_d))
echo "dead_time_min_ns = $&dead_min_ns"
echo "dead_time_max_ns = $&dead_max_ns"
echo "p2_gap_max_ns = $&p2_gap_max_ns"
.endc
