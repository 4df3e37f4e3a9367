test-mode ring at G = 49, C2 = 2: 128-clock count and fitted frequency and radius
* G = 49 (110001), C2 = 2 (0010), the 5 MHz codes
.param code_g5=1 code_g4=1 code_g3=0 code_g2=0 code_g1=0 code_g0=1
.param code_c3=0 code_c2=0 code_c1=1 code_c0=0
.param code_a5=0 code_a4=1 code_a3=0 code_a2=1 code_a1=0 code_a0=0
.include benches/testmode.inc

* RUN
* The read of clock 140, the last in the 128-clock window, is at 2.8205 us.
* x1 is written for the fit over the 64 clocks after the kick. The testmode
* bench sets ring_stop to run fewer clocks where it only fits.
.csparam ring_stop=2822n
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(kick) v(d2) v(xmodulator.p2) v(xmodulator.x1p) v(xmodulator.x1n)
tran 0.13n $&ring_stop 0 0.13n
let p2 = v(xmodulator.p2)
let x1 = v(xmodulator.x1p) - v(xmodulator.x1n)
wrdata ring.txt v(clk) v(kick) v(d2) p2 x1
.endc
.end
