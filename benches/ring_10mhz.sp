test-mode ring at G = 59, C2 = 6: fitted frequency and radius at the 10 MHz codes
* G = 59 (111011), C2 = 6 (0110), the nominal 10 MHz codes, where c2 g is
* 1.38 against 0.38 at the 5 MHz codes, so a share of the step that arrives
* late moves the ring's radius about four times as far
.param code_g5=1 code_g4=1 code_g3=1 code_g2=0 code_g1=1 code_g0=1
.param code_c3=0 code_c2=1 code_c1=1 code_c0=0
.param code_a5=0 code_a4=1 code_a3=0 code_a2=1 code_a1=0 code_a0=0
.include benches/testmode.inc

* RUN
* The kick falls in clock 8 and the 64 clocks of fit after it end in clock
* 72; 77 clocks keep the last p2.
.csparam ring_stop=1542n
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
