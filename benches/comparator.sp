comparator offset, resolution time and power
* The inputs behave as the summer's output does: zero while rst pulls the
* preamplifier gates to the references, then the test value while the latch
* is in precharge, held through the decision at the clock edge. The
* references are equal, so the threshold is the offset. After a first
* decision at zero, four decisions at +1, -1, +1, -1 mV give the resolution
* time, then a ramp from -10 to +10 mV over 80 decisions (0.25 mV a
* decision) gives the offset.

* SUPPLY AND CLOCKS
* The latch evaluates from 10 ns to 19.5 ns of every 20 ns; rst is high from
* 12 ns to 19.4 ns, after every decision.
vsupply vdd 0 {vdd}
vclock clkin 0 pulse(0 {vdd} 9.9n 0.1n 0.1n 9.4n 20n)
rclock clkin lat 100
vreset rstin 0 pulse(0 {vdd} 11.9n 0.1n 0.1n 7.4n 20n)
rreset rstin rst 100

* INPUTS
* track is 1 while the input holds its test value and 0 around rst.
vtrack track 0 pulse(1 0 11.4n 0.1n 0.1n 8.4n 20n)
vtest test 0 pwl(0 0 20n 0 20.1n 1m 40n 1m 40.1n -1m 60n -1m 60.1n 1m 80n 1m 80.1n -1m 100n -1m 100.1n -10m 1700n 10m)
binp inpsrc 0 v = {0.9} + 0.5*v(test)*v(track)
binn innsrc 0 v = {0.9} - 0.5*v(test)*v(track)
rinp inpsrc inp 100
rinn innsrc inn 100
cinp inp 0 0.7p
cinn inn 0 0.7p
vrefp refpsrc 0 0.9
vrefn refnsrc 0 0.9
rrefp refpsrc refp 100
rrefn refnsrc refn 100
crefp refp 0 1p
crefn refn 0 1p

xdut inp inn refp refn lat rst outp outn q qb vdd 0 comparator

* LOADS
* the DAC gating gates, the done gate and the quantizer wiring on each raw
* output
cloadp outp 0 12f
cloadn outn 0 12f
cloadq q 0 5f
cloadqb qb 0 5f

* The preamplifier gates float until the first rst, so they start at the
* references.
.ic v(xdut.gp)=0.9 v(xdut.gn)=0.9

.control
set num_threads=1
save vdd lat outp outn q qb inp inn test i(vsupply)
tran 5p 1720n
let vhalf = v(vdd)[0]/2
meas tran tup trig v(lat) val=$&vhalf rise=2 targ v(outp) val=$&vhalf rise=1 td=29n
meas tran tdown trig v(lat) val=$&vhalf rise=3 targ v(outn) val=$&vhalf rise=1 td=49n
meas tran supply avg i(vsupply) from=20n to=100n
meas tran tq when v(q)=$&vhalf rise=1 td=101n
let resolve = 1e9*max(tup, tdown)
let teval = 20e-9*floor((tq - 9.9e-9)/20e-9) + 10e-9
let offset = 1e3*(-0.010 + 0.020*(teval - 100e-9)/1600e-9)
let power = -1e6*supply*v(vdd)[0]
echo "resolve_ns = $&resolve"
echo "offset_mv = $&offset"
echo "power_uw = $&power"
.endc
.end
