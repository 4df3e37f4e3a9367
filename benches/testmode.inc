.param vin_peak=0 tone_hz=5.078125e6
.include benches/modulator_bench.inc

* The deck sets the code pins; the a2 bank idles in test mode.

* SEQUENCE
* The OTAs start from their common mode, so four clocks are left for what
* remains of it. CLEAR over clocks 4 to 7, KICK over the p2 of clock 8, then
* a wait of four clocks and the count. Both pins change 2 ns into p1, away
* from every phase edge.
.param test_level=1 clear_on=82n clear_off=162n kick_on=162n kick_off=182n

* SOLVER
* KLU and the default reltol cut a 300-clock run about fourfold against
* SPARSE at 1e-4; the tone and ring counts are far coarser than either.
* chgtol stays at its default. Raised to 1e-12 it halved the run time but
* let the 0.13 ns step skip over the comparators' regeneration, and D[2]
* then made wrong decisions in the ring.
.option klu reltol=1e-3
* A 1 Tohm shunt on every node (far too weak to move the ring) and these
* iteration limits let source stepping find the operating point at ff_cold,
* as in the settle bench.
.option rshunt=1e12 itl1=500 gminsteps=40

