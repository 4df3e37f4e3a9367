whole modulator, -14 dBFS tone at 5.078125 MHz, nominal 5 MHz codes
.param vin_peak=0.1
.include benches/modulator_bench.inc
.include benches/loop_run.inc
.end
