resonator terms in the loop's own phases: the loop with a tone, then a test-mode ring
.include spice/integrator_be.spice
.include spice/quantizer.spice
.include spice/modulator.spice
.include benches/blocks/board.inc

* CODES AND TONE
* G = 49, C2 = 2, A2 = +20 (the 5 MHz codes) and a -6 dBFS tone at
* 5.078125 MHz, which TEST keeps out of the ring.
.param code_g5=1 code_g4=1 code_g3=0 code_g2=0 code_g1=0 code_g0=1
.param code_c3=0 code_c2=0 code_c1=1 code_c0=0
.param code_a5=0 code_a4=1 code_a3=0 code_a2=1 code_a1=0 code_a0=0
.param vin_peak=0.25 tone_hz=5.078125e6

* SEQUENCE
* CLEAR holds both integrators over clock 0 while the comparators leave
* their start-up state, and the loop runs over clocks 1 to 13. TEST rises and
* CLEAR holds again over clock 14, KICK over the p2 of clock 15 (CLK falls at
* 310 ns), and the ring runs over clocks 16 to 21. Pins change 2 ns into p1.
.param clear_off=22n test_on=282n clear_on=282n clear_again_off=302n kick_on=302n kick_off=322n

* SOLVER
* As in the whole-loop run, with the looser tolerances that the tool notes
* measured on it.
.option klu reltol=1e-3 abstol=1e-10 vntol=1e-5

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(d3) v(d2) v(d1) v(d0) v(inp) v(inn) v(xmodulator.p1) v(xmodulator.p1e) v(xmodulator.p2)
+ v(xmodulator.x1p) v(xmodulator.x1n) v(xmodulator.x2p) v(xmodulator.x2n)
tran 0.13n 452n 0 0.13n
let p1 = v(xmodulator.p1)
let p1e = v(xmodulator.p1e)
let p2 = v(xmodulator.p2)
let u = v(inp) - v(inn)
let x1 = v(xmodulator.x1p) - v(xmodulator.x1n)
let x2 = v(xmodulator.x2p) - v(xmodulator.x2n)
wrdata resonator.txt v(clk) v(d3) v(d2) v(d1) v(d0) p1 p1e p2 u x1 x2
.endc
.end
