whole modulator, -6 dBFS tone at 5.078125 MHz, nominal 5 MHz codes
.param vin_peak=0.25
.include benches/modulator_bench.inc
.include benches/loop_run.inc
.end
