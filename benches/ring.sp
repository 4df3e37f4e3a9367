test-mode ring at G = 49, C2 = 2: 128-clock count and fitted frequency and radius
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
