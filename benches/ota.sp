OTA loop gain of both integrators in their integrating and holding phases
* The resonator is built from its cells as in the modulator, with every phase
* line held at DC, so each switch sits in its state of p1 or of p2. Each
* integrator's loop is broken at its OTA-input pin pair, between the summing
* nodes and the OTA gates, by Middlebrook's double injection: a differential
* voltage source in series and a differential current source into the gate
* side, one AC run each. With Tv = -v(sum)/v(gate) from the first run and
* Ti = -i(from sum)/i(into gate) from the second, the loop gain is
* T = (Tv Ti - 1)/(Tv + Ti + 2), exact for any ratio of the impedances on the
* two sides. The OTA gain is v(out)/v(gate) at 1 kHz in the first run.
* In p2 the first integrator integrates and the second holds, in p1 the
* reverse. A 1 GH inductor across each Ci sets the DC point, and a clamped
* servo reaches each CMFB line through another, for the operating point only.

.include spice/integrator_fe.spice
.include spice/integrator_be.spice
.include spice/quantizer.spice

.option rshunt=1e12

* SUPPLIES AND REFERENCES
vsupply vdd 0 {vdd}
vcm_source vcm_src 0 0.9
rcm_out vcm_src vcm 1.5
ccm vcm 0 100n
vrefp_source vrefp_src 0 1.4
rrefp_out vrefp_src vrefp 1.5
crefp vrefp 0 100n
vrefn_source vrefn_src 0 0.4
rrefn_out vrefn_src vrefn 1.5
crefn vrefn 0 100n
ibias_source vdd ibias 10u
xbias ibias vbn vbnc vbp vbpc vdd 0 bias
vu_source u_src 0 0.9
rup u_src up 50
run u_src un 50
cup up 0 1p
cun un 0 1p

* PHASES AND CODES
* Phase lines at DC (ph2 = 1 holds every switch as in p2, 0 as in p1), and
* G, C2 and A2 as static pins at the codes of a band (2, 5 or 10 MHz). The
* control section sets both by alterparam.
.param ph2=1 band=5
.param gcode={band==2 ? 16 : band==5 ? 49 : 59}
.param c2code={band==2 ? 1 : band==5 ? 2 : 6}
.param a2mag={band==2 ? 31 : band==5 ? 20 : 4}
.param a2sign={band==10 ? 1 : 0}
vp1 p1 0 {(1-ph2)*vdd}
vp1e p1e 0 {(1-ph2)*vdd}
vp1d p1d 0 {(1-ph2)*vdd}
vp1b p1b 0 {ph2*vdd}
vp1eb p1eb 0 {ph2*vdd}
vp1db p1db 0 {ph2*vdd}
vp2 p2 0 {ph2*vdd}
vp2e p2e 0 {ph2*vdd}
vp2d p2d 0 {ph2*vdd}
vp2b p2b 0 {(1-ph2)*vdd}
vp2eb p2eb 0 {(1-ph2)*vdd}
vp2db p2db 0 {(1-ph2)*vdd}
vlat lat 0 0
vlow low 0 0
vg5 g5 0 {vdd*(floor(gcode/32) - 2*floor(gcode/64))}
vg4 g4 0 {vdd*(floor(gcode/16) - 2*floor(gcode/32))}
vg3 g3 0 {vdd*(floor(gcode/8) - 2*floor(gcode/16))}
vg2 g2 0 {vdd*(floor(gcode/4) - 2*floor(gcode/8))}
vg1 g1 0 {vdd*(floor(gcode/2) - 2*floor(gcode/4))}
vg0 g0 0 {vdd*(gcode - 2*floor(gcode/2))}
vc3 c3 0 {vdd*(floor(c2code/8) - 2*floor(c2code/16))}
vc2 c2 0 {vdd*(floor(c2code/4) - 2*floor(c2code/8))}
vc1 c1 0 {vdd*(floor(c2code/2) - 2*floor(c2code/4))}
vc0 c0 0 {vdd*(c2code - 2*floor(c2code/2))}
va5 a5 0 {vdd*a2sign}
va4 a4 0 {vdd*(floor(a2mag/16) - 2*floor(a2mag/32))}
va3 a3 0 {vdd*(floor(a2mag/8) - 2*floor(a2mag/16))}
va2 a2 0 {vdd*(floor(a2mag/4) - 2*floor(a2mag/8))}
va1 a1 0 {vdd*(floor(a2mag/2) - 2*floor(a2mag/4))}
va0 a0 0 {vdd*(a2mag - 2*floor(a2mag/2))}

* DAC CODE
* two units high and two low, so every bottom plate is driven in p2
vdp_high dp_high 0 {vdd}

* FIRST INTEGRATOR
xfe up un x2p x2n s1p s1n g1p g1n x1p x1n vcm g5 g4 g3 g2 g1 g0 low low
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd 0 integrator_fe
vprobe1p g1p s1p dc 0 ac 0
vprobe1n g1n s1n dc 0 ac 0 180
iprobe1p 0 g1p dc 0 ac 0
iprobe1n 0 g1n dc 0 ac 0 180
ldc1p x1p s1p 1e9
ldc1n x1n s1n 1e9
ecm1 cm1 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(x1p)+v(x1n))/2 - 0.9)))}
lcm1 cm1 xfe.xota.cmfb 1e9

* SECOND INTEGRATOR
xbe x1p x1n s2p s2n g2p g2n x2p x2n vcm c3 c2 c1 c0 low
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vbn vbnc vbp vbpc vdd 0 integrator_be
vprobe2p g2p s2p dc 0 ac 0
vprobe2n g2n s2n dc 0 ac 0 180
iprobe2p 0 g2p dc 0 ac 0
iprobe2n 0 g2n dc 0 ac 0 180
ldc2p x2p s2p 1e9
ldc2n x2n s2n 1e9
ecm2 cm2 0 value={max(0.3, min(1.2, v(vbn) + 5*((v(x2p)+v(x2n))/2 - 0.9)))}
lcm2 cm2 xbe.xota.cmfb 1e9

* DAC, SUMMER AND QUANTIZER
* The comparators sit in precharge, and their raw outputs go nowhere.
xdac dp_high dp_high low low low low dp_high dp_high vrefp vrefn vcm s1p s1n low low
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd 0 dac
xsummer up un x1p x1n x2p x2n vcm a5 a4 a3 a2 a1 a0 low yp yn
+ p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db lat vdd 0 summer
cw_x1p x1p 0 25f
cw_x1n x1n 0 25f
cw_x2p x2p 0 30f
cw_x2n x2n 0 30f
cw_s1p s1p 0 8f
cw_s1n s1n 0 8f
cw_yp yp 0 10f
cw_yn yn 0 10f
xquantizer yp yn vrefp vrefn low qp3 qp2 qp1 qp0 qn3 qn2 qn1 qn0 d3 d2 d1 d0 lat done vdd 0 quantizer

.control
set num_threads=1
let gain_worst = 1000
let pm_worst = 1000
let hold_worst = 1000

foreach band 2 5 10
  alterparam band=$band
  foreach phase 1 0
    alterparam ph2=$phase
    reset
    foreach stage 1 2

      * voltage injection
      alter vprobe{$stage}p acmag=0.5
      alter vprobe{$stage}n acmag=0.5
      ac dec 20 1k 10g
      let vx = v(g{$stage}p) - v(g{$stage}n)
      let tv = -(v(s{$stage}p) - v(s{$stage}n))/vx
      let adb = db((v(x{$stage}p) - v(x{$stage}n))/vx)
      meas ac gain find adb at=1k
      set vplot = $curplot
      alter vprobe{$stage}p acmag=0
      alter vprobe{$stage}n acmag=0

      * current injection
      alter iprobe{$stage}p acmag=0.5
      alter iprobe{$stage}n acmag=0.5
      ac dec 20 1k 10g
      let iy = i(vprobe{$stage}n) - i(vprobe{$stage}p)
      let ti = -iy/(1 + iy)
      let tv = {$vplot}.tv
      let loop = (tv*ti - 1)/(tv + ti + 2)
      let ldb = db(loop)
      let lph = 180/pi*cph(loop)
      meas ac fc when ldb=0 fall=1
      meas ac ph find lph at=fc
      let pm = 180 + ph
      let fc_mhz = fc/1e6
      let gain = {$vplot}.gain
      alter iprobe{$stage}p acmag=0
      alter iprobe{$stage}n acmag=0

      * integrating: the first integrator in p2, the second in p1
      let integrating = ($stage = 1)*($phase = 1) + ($stage = 2)*($phase = 0)
      if integrating
        set kind = int
        let gain_worst = min(gain_worst, gain)
        let pm_worst = min(pm_worst, pm)
      else
        set kind = hold
        let hold_worst = min(hold_worst, pm)
      end
      if $stage = 1
        set block = fe
      else
        set block = be
      end
      echo "gain_{$block}_{$kind}_{$band}mhz_db = $&gain"
      echo "pm_{$block}_{$kind}_{$band}mhz_deg = $&pm"
      echo "fc_{$block}_{$kind}_{$band}mhz_mhz = $&fc_mhz"
    end
  end
end

echo "gain_db = $&gain_worst"
echo "phase_margin_deg = $&pm_worst"
echo "hold_phase_margin_deg = $&hold_worst"
.endc
.end
