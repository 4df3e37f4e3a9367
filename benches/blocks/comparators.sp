input offsets of four comparator instances, one mismatch sample
* Four instances stand for comparators 0 to 3 of the quantizer. The inputs
* behave as the summer's output does, as in the comparator offset deck:
* zero while rst pulls the preamplifier gates to the references, then the
* test value through the decision. After a first decision at zero the input
* ramps from -15 to +15 mV over 30 decisions (1 mV a decision), and each
* offset is the input at the first decision that sets its Q.

* SUPPLY AND CLOCKS
vsupply vdd 0 {vdd}
vclock clkin 0 pulse(0 {vdd} 9.9n 0.1n 0.1n 9.4n 20n)
rclock clkin lat 100
vreset rstin 0 pulse(0 {vdd} 11.9n 0.1n 0.1n 7.4n 20n)
rreset rstin rst 100

* INPUTS
vtrack track 0 pulse(1 0 11.4n 0.1n 0.1n 8.4n 20n)
vtest test 0 pwl(0 0 20n 0 20.1n -15m 620n 15m)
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

* DEVICES UNDER TEST
xcmp0 inp inn refp refn lat rst outp0 outn0 q0 qb0 vdd 0 comparator
xcmp1 inp inn refp refn lat rst outp1 outn1 q1 qb1 vdd 0 comparator
xcmp2 inp inn refp refn lat rst outp2 outn2 q2 qb2 vdd 0 comparator
xcmp3 inp inn refp refn lat rst outp3 outn3 q3 qb3 vdd 0 comparator
cloadp0 outp0 0 12f
cloadn0 outn0 0 12f
cloadp1 outp1 0 12f
cloadn1 outn1 0 12f
cloadp2 outp2 0 12f
cloadn2 outn2 0 12f
cloadp3 outp3 0 12f
cloadn3 outn3 0 12f
.ic v(xcmp0.gp)=0.9 v(xcmp0.gn)=0.9 v(xcmp1.gp)=0.9 v(xcmp1.gn)=0.9
+ v(xcmp2.gp)=0.9 v(xcmp2.gn)=0.9 v(xcmp3.gp)=0.9 v(xcmp3.gn)=0.9

.control
set num_threads=1
save vdd q0 q1 q2 q3 test
tran 10p 640n 0 50p
let vhalf = v(vdd)[0]/2
meas tran first0 find v(q0) at=39n
if first0 > vhalf
  echo "comparator 0: offset below the ramp"
else
  meas tran tq0 when v(q0)=$&vhalf rise=1 td=40n
  let teval0 = 20e-9*floor((tq0 - 9.9e-9)/20e-9) + 10e-9
  meas tran vdecide0 find v(test) at=$&teval0
  let offset0_mv = 1e3*vdecide0
  echo "offset0_mv = $&offset0_mv"
end

meas tran first1 find v(q1) at=39n
if first1 > vhalf
  echo "comparator 1: offset below the ramp"
else
  meas tran tq1 when v(q1)=$&vhalf rise=1 td=40n
  let teval1 = 20e-9*floor((tq1 - 9.9e-9)/20e-9) + 10e-9
  meas tran vdecide1 find v(test) at=$&teval1
  let offset1_mv = 1e3*vdecide1
  echo "offset1_mv = $&offset1_mv"
end

meas tran first2 find v(q2) at=39n
if first2 > vhalf
  echo "comparator 2: offset below the ramp"
else
  meas tran tq2 when v(q2)=$&vhalf rise=1 td=40n
  let teval2 = 20e-9*floor((tq2 - 9.9e-9)/20e-9) + 10e-9
  meas tran vdecide2 find v(test) at=$&teval2
  let offset2_mv = 1e3*vdecide2
  echo "offset2_mv = $&offset2_mv"
end

meas tran first3 find v(q3) at=39n
if first3 > vhalf
  echo "comparator 3: offset below the ramp"
else
  meas tran tq3 when v(q3)=$&vhalf rise=1 td=40n
  let teval3 = 20e-9*floor((tq3 - 9.9e-9)/20e-9) + 10e-9
  meas tran vdecide3 find v(test) at=$&teval3
  let offset3_mv = 1e3*vdecide3
  echo "offset3_mv = $&offset3_mv"
end
.endc
.end
