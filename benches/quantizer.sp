quantizer thresholds through the summer, all four comparators evaluating
* u ramps slowly through a window around each threshold while x1 and x2 sit
* at zero, so y = u at the comparators. The ramp moves 0.005 FS a clock in
* the inner windows and 0.01 FS in the outer ones. A threshold is the u
* sampled half a clock before the clock whose decision first goes high.

.include spice/quantizer.spice

* SUPPLIES AND REFERENCES
* The quantizer has its own supply so that its power can be read.
vsupply vdd 0 {vdd}
vsupply_q vddq 0 {vdd}
vrefp_source vrefp_src 0 1.4
rrefp_out vrefp_src vrefp 1.5
crefp vrefp 0 100n
vrefn_source vrefn_src 0 0.4
rrefn_out vrefn_src vrefn 1.5
crefn vrefn 0 100n
vcm_source vcm_src 0 0.9
rcm_out vcm_src vcm 1.5
ccm vcm 0 100n

* CLOCK
* CLK starts high and falls at 10 ns and every 20 ns after.
vclock clk_src 0 pulse({vdd} 0 10n 100p 100p 9.9n 20n)
rclock clk_src clk 50
cclock clk 0 0.5p
xphases clk p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat done vdd 0 phases

* INPUT
* Windows for comparators 0 to 3 in turn: decisions 3 to 33, 36 to 76, 79 to
* 119 and 122 to 152, where decision m is taken at 20m + 10 ns.
vup up_src 0 pwl(0 0.45 70n 0.45 670n 0.6 675n 0.6 675.1n 0.725 730n 0.725 1530n 0.825 1535n 0.825 1535.1n 0.975
+ 1590n 0.975 2390n 1.075 2395n 1.075 2395.1n 1.2 2450n 1.2 3050n 1.35)
vun un_src 0 pwl(0 1.35 70n 1.35 670n 1.2 675n 1.2 675.1n 1.075 730n 1.075 1530n 0.975 1535n 0.975 1535.1n 0.825
+ 1590n 0.825 2390n 0.725 2395n 0.725 2395.1n 0.6 2450n 0.6 3050n 0.45)
rup up_src up 50
run un_src un 50
cup up 0 1p
cun un 0 1p

* INTEGRATOR OUTPUTS
* x1 and x2 at zero through the closed-loop output resistance of the OTAs
vx1_source x1_src 0 0.9
rx1p x1_src x1p 300
rx1n x1_src x1n 300
vx2_source x2_src 0 0.9
rx2p x2_src x2p 300
rx2n x2_src x2n 300

* SUMMER AND QUANTIZER
* A2 = +20, the nominal 5 MHz code; TEST low.
vtest test 0 0
va2_high a2_high 0 {vdd}
xsummer up un x1p x1n x2p x2n vcm 0 a2_high 0 a2_high 0 0 test yp yn
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd 0 summer
cw_yp yp 0 10f
cw_yn yn 0 10f
xquantizer yp yn vrefp vrefn test dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 d3 d2 d1 d0 lat done vddq 0 quantizer

* The preamplifier gates float until the first done, so they start at their
* taps rather than wherever the operating point leaves them.
.ic v(xquantizer.xcmp3.gp)=0.8559 v(xquantizer.xcmp3.gn)=0.9441
.ic v(xquantizer.xcmp2.gp)=0.8853 v(xquantizer.xcmp2.gn)=0.9147
.ic v(xquantizer.xcmp1.gp)=0.9147 v(xquantizer.xcmp1.gn)=0.8853
.ic v(xquantizer.xcmp0.gp)=0.9441 v(xquantizer.xcmp0.gn)=0.8559

* LOADS
* The DAC takes the raw decisions, its top plates held at vcm as by the
* first integrator's summing node; the D pins carry 20 fF each.
xdac dp3 dp2 dp1 dp0 dn3 dn2 dn1 dn0 vrefp vrefn vcm sum_p sum_n 0 0
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd 0 dac
rsum_p sum_p vcm 300
rsum_n sum_n vcm 300
cd3 d3 0 20f
cd2 d2 0 20f
cd1 d1 0 20f
cd0 d0 0 20f

.control
set num_threads=1
save vdd clk d3 d2 d1 d0 done up un i(vsupply_q)
tran 0.1n 3060n 0 0.1n
let vhalf = v(vdd)[0]/2
let udiff = v(up) - v(un)

* first high decision of each comparator inside its window
meas tran t0 when v(d0)=$&vhalf rise=1 from=65n to=690n
meas tran t1 when v(d1)=$&vhalf rise=1 from=725n to=1550n
meas tran t2 when v(d2)=$&vhalf rise=1 from=1585n to=2410n
meas tran t3 when v(d3)=$&vhalf rise=1 from=2445n to=3060n
let m0 = floor((t0 - 10n)/20n)
let m1 = floor((t1 - 10n)/20n)
let m2 = floor((t2 - 10n)/20n)
let m3 = floor((t3 - 10n)/20n)
let s0 = 20n*m0
let s1 = 20n*m1
let s2 = 20n*m2
let s3 = 20n*m3
meas tran u0 find udiff at=$&s0
meas tran u1 find udiff at=$&s1
meas tran u2 find udiff at=$&s2
meas tran u3 find udiff at=$&s3
let err0 = 100*(u0/(-0.75) - 1)
let err1 = 100*(u1/(-0.25) - 1)
let err2 = 100*(u2/0.25 - 1)
let err3 = 100*(u3/0.75 - 1)
let worst = max(max(abs(err0), abs(err1)), max(abs(err2), abs(err3)))

* decision time of the closest calls, from CLK falling
let dv0 = (t0 - 20n*m0 - 10n)*1e9
let dv1 = (t1 - 20n*m1 - 10n)*1e9
let dv2 = (t2 - 20n*m2 - 10n)*1e9
let dv3 = (t3 - 20n*m3 - 10n)*1e9
let dvalid = max(max(dv0, dv1), max(dv2, dv3))

meas tran iq avg i(vsupply_q) from=60n to=3060n
let power = -iq*v(vdd)[0]*1e6

echo "threshold0_fs = $&u0"
echo "threshold1_fs = $&u1"
echo "threshold2_fs = $&u2"
echo "threshold3_fs = $&u3"
echo "threshold0_error_pct = $&err0"
echo "threshold1_error_pct = $&err1"
echo "threshold2_error_pct = $&err2"
echo "threshold3_error_pct = $&err3"
echo "threshold_error_pct = $&worst"
echo "d_valid_ns = $&dvalid"
echo "power_uw = $&power"
.endc
.end
