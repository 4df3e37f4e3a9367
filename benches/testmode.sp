test-mode ring at G = 49, C2 = 2, 1024-clock count
* G = 49 (110001), C2 = 2 (0010), the 5 MHz codes
.param code_g5=1 code_g4=1 code_g3=0 code_g2=0 code_g1=0 code_g0=1
.param code_c3=0 code_c2=0 code_c1=1 code_c0=0
.param code_a5=0 code_a4=1 code_a3=0 code_a2=1 code_a1=0 code_a0=0
.include benches/testmode.inc

* RUN
* The read of clock 1036, the last in the window, is at 20.7405 us.
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=10
save v(clk) v(kick) v(d2)
tran 0.13n 20742n 0 0.13n
wrdata ring.txt v(clk) v(kick) v(d2)
.endc
.end
