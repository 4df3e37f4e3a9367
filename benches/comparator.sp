comparator offset, resolution time and power

* SUPPLY AND CLOCK
vsupply vdd 0 {vdd}
vclock clkin 0 PULSE(0 {vdd} 9.9n 0.1n 0.1n 9.4n 20n)
rclock clkin lat 100

* INPUTS
* Four cycles of +1, -1, +1, -1 mV around a 39 mV threshold, then a ramp from
* 19 to 59 mV over 80 cycles (0.5 mV a decision) for the offset.
vinp inpsrc 0 PWL(0 0.9200 19.5n 0.9200 20n 0.9190 39.5n 0.9190 40n 0.9200 59.5n 0.9200 60n 0.9190 79.5n 0.9190 80n 0.9095 1680n 0.9295)
vinn innsrc 0 PWL(0 0.8800 19.5n 0.8800 20n 0.8810 39.5n 0.8810 40n 0.8800 59.5n 0.8800 60n 0.8810 79.5n 0.8810 80n 0.8905 1680n 0.8705)
rinp inpsrc inp 100
rinn innsrc inn 100
cinp inp 0 0.7p
cinn inn 0 0.7p
vrefp refpsrc 0 0.9195
vrefn refnsrc 0 0.8805
rrefp refpsrc refp 100
rrefn refnsrc refn 100
crefp refp 0 1p
crefn refn 0 1p

xdut inp inn refp refn lat outp outn q qb vdd 0 comparator

* LOADS
* the DAC gating gates and the quantizer wiring on each raw output
cloadp outp 0 10f
cloadn outn 0 10f
cloadq q 0 5f
cloadqb qb 0 5f

.control
set num_threads=1
save vdd lat outp outn q qb inp inn i(vsupply)
tran 5p 1700n
meas tran tup trig v(lat) val=0.9 rise=1 targ v(outp) val=0.9 rise=1
meas tran tdown trig v(lat) val=0.9 rise=2 targ v(outn) val=0.9 rise=1
meas tran supply avg i(vsupply) from=0 to=80n
meas tran vsup avg v(vdd) from=0 to=80n
meas tran tq when v(q)=0.9 rise=1 td=81n
let resolve = 1e9*max(tup, tdown)
let teval = 20e-9*floor((tq - 9.9e-9)/20e-9) + 9.9e-9
let offset = 1e3*((0.019 + 0.040*(teval - 80e-9)/1600e-9) - 0.039)
let power = -1e6*supply*vsup
echo "resolve_ns = $&resolve"
echo "offset_mv = $&offset"
echo "power_uw = $&power"
.endc
.end
