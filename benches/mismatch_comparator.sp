comparator input offset, one mismatch sample
* The inputs behave as the summer's output does: zero while rst pulls the
* preamplifier gates to the references, then the test value while the latch
* is in precharge, held through the decision at the clock edge. The
* references are equal, so the threshold is the offset. After a first
* decision at zero the input ramps from -15 to +15 mV over 120 decisions
* (0.25 mV a decision). The offset is the input at the first decision that
* sets Q. An offset outside the ramp prints no figure, so the row fails.

* SUPPLY AND CLOCKS
* The latch evaluates from 10 ns to 19.5 ns of every 20 ns; rst is high from
* 12 ns to 19.4 ns, after every decision, as done is in the quantizer.
vsupply vdd 0 {vdd}
vclock clkin 0 pulse(0 {vdd} 9.9n 0.1n 0.1n 9.4n 20n)
rclock clkin lat 100
vreset rstin 0 pulse(0 {vdd} 11.9n 0.1n 0.1n 7.4n 20n)
rreset rstin rst 100

* INPUTS
* track is 1 while the input holds its test value and 0 around rst; the
* summing node sits behind the summer's 0.7 pF.
vtrack track 0 pulse(1 0 11.4n 0.1n 0.1n 8.4n 20n)
vtest test 0 pwl(0 0 20n 0 20.1n -15m 2420n 15m)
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

* DEVICE UNDER TEST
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
save vdd lat q test
tran 10p 2440n 0 50p
let vhalf = v(vdd)[0]/2
meas tran q_first find v(q) at=39n
if q_first > vhalf
  echo "offset below the ramp: Q set at the first decision"
else
  meas tran tq when v(q)=$&vhalf rise=1 td=40n
  let teval = 20e-9*floor((tq - 9.9e-9)/20e-9) + 10e-9
  meas tran vdecide find v(test) at=$&teval
  let offset_mv = 1e3*vdecide
  echo "comparator_offset_mv = $&offset_mv"
end
.endc
.end
