whole modulator, -6 dBFS tone at 5.078125 MHz, nominal 5 MHz codes
.param vin_peak=0.25 loop_clocks=300
.param g_code=49 c2_code=2 a2_code=20
.include benches/modulator_bench.inc
.include benches/loop_run.inc
.end
