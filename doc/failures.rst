Design failures
===============

Each note gives what failed, the cause and the fix. Figures are from schematic simulations at
tt unless a corner or the extracted cell is named.

OTA and integrators
-------------------

- **DC gain of 50 dB.** The first OTA had a 0.15 um input pair and short PMOS sources, so the
  output resistance was too low. The input went to 0.3 um and the sources and cascodes to 0.35 to
  1 um, which gives 71 dB in the ``ota`` bench.
- **Slow common-mode loop.** The CMFB took about five clocks to settle, because its 25 fF flying
  capacitors drove 2.7 pF of sink gates. The sinks were split into a fixed part on vbn and a
  steered part on the CMFB line, and the sense and flying capacitors went to 100 fF. The
  ``cmfb`` bench now settles in 9 clocks.
- **Wandering common mode.** The output common mode drifted with a period of about 400 ns,
  because 10 uA diodes drove tens of pF of OTA gates. The bias cell now rebuilds every line in its
  own 20 or 40 uA branch from an internal reference.
- **Resistive transmission gates at mid-rail.** Standard-threshold gates left about 0.2 V of
  overdrive at 0.9 V (about 20 kOhm), which gave 2 to 2.8 ns time constants on the top plates and
  a memory of the previous sample in the summer. Every switch on a net near VCM is now a
  low-threshold NMOS with a standard PMOS.
- **Second integrator margin of 48 degrees in p1.** In p1 it integrates with only the summer on
  x2, so its load was light and beta high, while its hold capacitors sat in p2. The hold
  capacitors moved to p1 in both integrators and 400 fF was added on each output of the second
  one.
- **First integrator holding-phase margin of 58.7 degrees.** 250 fF hold capacitors behind small
  switches were too little. 350 fF behind wider switches gives 65.6 degrees.
- **Output common mode 50 to 80 mV low** after current moved into the input pair. The split of
  the sinks was trimmed, and both outputs now sit at 895 mV.
- **Settling read late.** The first ``settle`` bench read the final value after p2 had ended and
  found 13 ns. It now reads inside p2 only, after nine CLEAR clocks.

Quantizer, summer and DAC
-------------------------

- **Summer sample wiped at the end of p1.** Resetting the top plate on NOR(p1e, lat) also fired
  at the end of p1 and cut the sample from 29 to 19 mV. A latch set by p2d and cleared by p1e now
  holds the reset.
- **Precharge kick into p1.** The comparators' precharge at the clock edge carried 0.1 V of
  common mode into the next p1. The same latch releases the top plate only after that kick.
- **Comparator 2 floating in test mode.** Its references sat behind the TEST switches with no
  capacitance, so kickback moved them and D[2] read high at 0.15 FS. Each reference gate now has
  0.2 pF and low-threshold switches.
- **Comparator offset of 5.7 mV.** The input devices grew from 8/0.4 to 12/0.4 um and the latch
  NMOS from 2/0.15 to 3/0.2 um, which gives 4.2 mV over eight fixed-seed samples.
- **Resolution of 0.506 ns at ss_cold.** The tail grew from 8 to 12 um, which gives 0.493 ns.
- **Quantizer thresholds high in the loop, then three levels.** With four-input StrongARMs on
  the floating summing node, every threshold landed 1.1 to 1.4 times high, and in the loop at tt
  D[3] never went high and D[0] never low, so the quantizer worked as three levels while the
  tone row still passed. While the comparators evaluated, the summing node's common mode fell
  from 0.93 to 0.74 V and the reference pairs took the tails. Three changes inside the
  StrongARM (separate tails, kickback dummies, both) did not help. Each comparator now has a
  static resistor-loaded preamplifier behind 200 fF coupling capacitors, whose gates are reset
  to the ladder taps by the quantizer's done while the summer holds y at zero, so no
  evaluation reaches the summing node and the threshold is a difference of taps. In the
  ``quantizer`` bench the worst threshold is 3.0 % off at tt (``make bench BENCH=quantizer``,
  schematic), and in the 300-clock loop every comparator changes state at all four corners.
- **Static thresholds read 11 % low after the preamplifiers went in.** The ``mismatch_summer``
  deck divided the tap differences by the u weight alone, while only 0.89 of y reaches the
  preamplifier gates. The deck now measures that share and divides by it too (0.760 and
  0.253 FS at tt, schematic).
- **Comparator offset of 5.5 mV sigma** over 30 fixed-seed samples on the 12/0.4 um StrongARM
  input pair. The preamplifier pair (4/0.8 um) sets the offset now, 2.80 mV sigma over the same
  30 samples (``mismatch_comparator`` at tt, schematic).

Phases and the whole loop
-------------------------

- **Operating point in p2.** With CLK low at time zero the comparators were evaluating and the
  DAC drew about 1 mA from VREFP to VREFN at the operating point. The bench clock now starts high,
  so the operating point is found in p1.
- **Driver ports swapped.** The first phase generator had the driver's ports in the wrong order,
  and every phase sat at 0.25 V. The order was fixed.
- **Loop tone unread.** The tone script stopped on "time does not increase" in the tt and ss_hot
  loop runs. Where ngspice cut its step hard, neighbouring points were written with the same
  time at 8 digits. The decks now write 10 digits, and the reader keeps the last of equal time
  stamps and still fails on time that goes backwards.
- **Run time.** A 300-clock loop run of the first cut took about 48 minutes on one thread
  against the plan's 5 (31 to 33 minutes now, see the timed runs in the design review).
  The modulator has about 900 MOSFETs and 477 MIM units, twice the plan's estimate, and needs
  about 300 time points a clock at 5 Newton iterations each. KLU and the default reltol already
  save a factor of four against SPARSE at 1e-4. Raising chgtol to 1e-12 halved the points again,
  but the fixed 0.13 ns step then skipped over the comparators' regeneration. The test-mode ring
  showed it: x1 rang cleanly while D[2] took wrong decisions from clock 96 on, and its bits
  differed from a default-chgtol run from the first clocks. chgtol was put back to its default.
  The rest of the time needs fewer devices or fewer events a clock (design review, V1).

Timing and banks
----------------

- **Dead time ate p2.** The first phase generator had 1.7 ns of dead time at tt and 2.1 ns at
  ss_cold on each edge, so p2 lasted 7.7 ns at ss_cold while the ``settle`` bench judged an
  ideal 9 ns window. The generator was rebuilt with a three-inverter sense of the other side's
  late line, and p2 waits for the quantizer's done with a delay-line fallback. The ``settle``
  bench now runs in the phases cell's own timing (p2 of 9.4 ns at tt).
- **Dead time 0.63 ns at ss_hot.** In the 300-clock loop on the schematic the dead time from
  p2d to p1e ran from 0.35 ns at ff_cold to 0.63 ns at ss_hot, and the extracted first
  integrator's load on p2d adds about 0.04 ns. The middle stage of that edge's sense went from
  0.5 to 0.15 um long, which gives 0.32 ns at ff_cold and 0.55 to 0.57 ns at ss_hot on the
  extracted cell (20-clock runs of the loop deck).
- **Late g charge.** x1 kept moving in the p1 after a g step by 0.62 % of the step at tt (0.2 to
  0.9 % at the crossed corners), against 0.002 % for a Cs1 step, because each bit's top-plate
  switch was gated by a decoded AND of p2 and its select bit, which lagged p2 by about 0.5 ns.
  The g, c2, DAC and summer top plates now switch straight from the phase lines, and a bit is
  selected on its bottom plates through static switches. g5 late is 0.008 % at tt
  (``mismatch_fe``, schematic).
- **Deselected g bits on the summing node.** With shared top plates a deselected bit's top
  plates follow the summing node in p2, and its 0.42 um NMOS hold switch could not return the
  bottom plates to vcm within p2 at ss_cold. The hold switches are now CMOS at the select
  switches' width.
- **c2 charge 14 % short at ss_cold.** In the 300-clock loop at ss_cold the fitted c2 was 0.215
  against 0.25, and x2 was still moving at the end of p1 with a time constant of about 3 ns.
  The c2 bank's charge passes four switches in series, and its select switches carried 0.5 um of
  LVT NMOS a unit (about 16 kOhm at vcm at ss_cold for the 1 um of C2 = 2). They now carry 2 um a
  unit and the shared switches 16 um. Over 50 clocks at ss_cold the fitted c2 went from 0.211 to
  0.248 and the x2 residual from 2.8 to 0.3 mV (scratch copies of ``benches/loop.sp``,
  60 clocks, schematic).
- **First integrator short of p2 at the slow corners.** In the phases cell's own timing the
  first integrator took 9.17 ns at ss_hot and 9.05 ns at ss_cold to settle to 0.5 % at G = 63,
  C2 = 6 (schematic). Every OTA line now runs 25 % above the bias cell's unit density, which
  gives 8.95 ns at both and 0.39 % left at the end of p2. 41 % gave 8.88 ns, and was not
  kept because 25 % already leaves the first OTA 55.9 degrees of holding-phase margin at ss_cold
  on the schematic, against the 55 degree limit. Power at tt went from 4.10 to 4.91 mW.
- **Device reduction withdrawn.** A first attempt to cut the device count shared the bank top
  plates behind NMOS-only resets at vcm. At ss_cold an 8/0.15 um LVT NMOS near vcm is about
  2.0 kOhm (393 Ohm at tt), so charge was lost and the netlists went back. The later rewrite
  shares the top plates again, with CMOS switches.
- **g bank not reset in p1 at ss_cold.** At ss_cold the test-mode ring fell to 0.00045 of its
  start in 1028 clocks (radius 0.9925, 4.81 MHz), and the loop fit read g 10 to 15 % low with
  x1 losing 2 to 5 % a clock. We saved every plate of the g path, both summing nodes and the
  held plates in 80-clock runs of the ring and of the loop at ss_cold on the extracted first
  integrator (G = 49, C2 = 2). The charge is not lost in p2. At the end of p2 in the ring, per
  volt of x2, the bank's bottom plates lie 0.9 % under x2 (the second OTA has not recovered
  1.2 % of its dip), its top plates 0.85 % above the summing node, and the summing-node errors
  are +0.15 % (first OTA) and -0.45 % (second OTA). x1 then moves by 0.977 of the charge that
  the plates move, as the feedback factor says.

  The loss is in the reset. The top plates are reset through a half-width gate (8/16 um) on
  p1e, and the bottom plates through the bus reset (8/16 um, p1d) in series with the bit's
  select gate (16/32 um). Near VCM at 1.71 V and -40 C these gates are 890, 890 and 439 Ohm
  (439 Ohm for a 16/32 um gate against 135 Ohm at tt and 279 Ohm at ss_hot, from a DC sweep of
  each gate), so the plates return to VCM with a time constant of about 2.5 ns (0.7 ns at tt).
  At the end of p1 the bottom plates still hold +1.6 % of the previous clock's x2 (bit 0,
  +2.9 %) and the top plates -2.4 %, against 0.04 % at tt. In the next p2 the bank then moves
  1.446 Ci1 of charge per volt of x2 where 1.531 is due.

  x1's own loss is 0.4 % a clock in p2 and 0.14 % in p1. It comes from the first OTA's
  summing-node error at the end of p1 (0.8 mV per volt of x1), which the top plates of about
  four Ci1 share at the start of p2. The larger x1 loss of the earlier fits came from the
  residue, which follows x2[n-1] = (x2[n] - c2 x1[n]) / l2, and from reading u 2.2 ns too late
  (see Benches and measurements).

  A resonator built from these measured terms has a radius of 0.9927 and rings at 4.82 MHz, and
  the ring fitted on the same run gives 0.9925 and 4.81 MHz. Taking out one term at a time:

  - without the reset residue, radius 0.9996 (0.66 after 1028 clocks), 4.90 MHz;
  - without the shortfall at the end of p2, radius 0.9927, 4.87 MHz;
  - without x1's own loss, radius 0.9948, 4.82 MHz.

  The residue must be 0.3 % of g or less for a radius of 0.9988, which needs a reset time
  constant of about 1.4 ns at ss_cold. The candidate fixes, sized at ss_cold:

  - Fewer gates in series. Each bit's hold switches also reset its bottom plates in p1d, so the
    select gate leaves the reset path, and the top-plate reset takes the drive switch's
    16/32 um. The path is then about 880 Ohm and the time constant near 1 ns.
  - Full-width reset gates alone (top and bus at 16/32 um) give about 1.3 kOhm, 1.5 ns and a
    residue near 0.5 %, a radius near 0.9987, which is not enough.
  - Bootstrapped NMOS resets with a constant gate drive of about 1.7 V, about four times
    stronger near VCM, at the cost of a boost capacitor a switch.

  The first was tried on a scratch copy of the schematic (a NAND of each select bit with p1db
  drives its hold switches, and the top-plate reset is 16/32 um), in 80-clock ring runs fitted
  over 64 clocks. At ss_cold the residue went from 2.1 % to zero and the radius from 0.9960 to
  1.0006 (4.92 to 4.98 MHz), while at tt nothing moved (1.0008 both). A radius of 1.0006 grows
  the ring 1.9 times in 1028 clocks, over the 1.5 bound. That is the growth from the error left
  at the end of p2 (1 + c2 g e/2 is 1.0007 for e = 0.35 %), which the residue had hidden at
  ss_cold, so this fix must land with the one for settle_p2_error. Every one of these changes
  the drawn cell, so they wait. Nothing outside it reaches the reset: the phases cell leaves
  about 1.6 ns of p1 before the bus reset starts, and 1 ns more would still leave 2.4 %. A
  faster second OTA would recover its 1.2 % dip, which moves the ring by 50 kHz but not the
  radius, and the loop has 0.08 mW of power left.

  In normal mode the DAC's top plates are reset the same way (half-width gates on p1e) and
  hold -1.55 % of the previous clock's level at the end of p1 at ss_cold (time constant about
  2.3 ns), while its bottom plates are back at VCM within 0.01 %. The ring does not see this,
  since TEST holds the DAC. Over 67 clocks of the loop the residues cannot be told apart from
  x1's own loss by regression, because x2[n-1] and v[n-1] are nearly fixed combinations of
  x1, x2 and u there. With the g residue taken out at its measured charge, the normal-mode
  step reads x1 -2.7 % (standard error 0.3 %) and g 1.432, with the DAC residue significant
  beside them.

Calibrator and model
--------------------

- **Setup slack of 0.48 ns on the calibrator.** The first RTL decided on a reading in the same
  clock that latched it, a 19.6 ns path at the flow's slow corner. The reading now has a clock
  of its own, which gave 3.61 ns of setup slack at the slow corner (2.78 ns with the present RTL).
- **Bit kept on the plain count.** Keeping a g bit when twice the count was at most the target
  picked G = 44 at 3.3 MHz (23 kHz off) where 43 is 15 kHz off, because a code whose count
  equals the target can still lie above it. Bits are now kept on the reading resolved to a
  quarter count.
- **Quarter count from the end phase alone.** Resolving the count from the clocks after the last
  sign change only let a 3-sigma comparator offset move the reading by a whole count, and at
  5 MHz the calibrator chose G = 46 at 47.5 kHz where 45 was 9.5 kHz off. The reading now adds
  the clocks before the first sign change, and the worst 5 MHz error of the ratio sweep fell
  to 38 kHz.
- **Model ring read but not its normal-mode notch.** With block-simulated terms at tt and
  ff_cold the 10 MHz calibration took G = 60, whose normal-mode notch is 63 to 128 kHz off,
  where 59 lies 0.4 to 46 kHz off. Two offsets added up. The targets came from the ideal ring,
  and the model bench's copy of the reading still used an older rule (end phase only, from a
  later pair of states), which gave 821 half counts where the calibrator's own reading of the
  ideal ring gives 820. The model's normal-mode g also lies 0.4 % above its test-mode g at tt,
  which puts the notch about 25 kHz above the ring. One implementation of the reading
  (``model/targets.py``) now serves the calibrator bench, the sweep and the model bench, and the
  targets are generated from the typical corner's model: its own test-mode ring, read the
  calibrator's way, at the g whose normal-mode notch is the wanted frequency (818 half counts at
  10 MHz). G = 59 is now chosen in every tt and ff_cold sample.
- **A2 near 10 MHz one step low at G = 62.** The table entry 256/C2 gave A2 = -5 at G = 62,
  C2 = 6, and the model's SNDR at 10 MHz at ss_hot was 1.2 to 5 dB under that with -4. A sweep
  of A2 over every corner and sample showed no gain from a real NTF pole beyond about -0.1.
  The entries for C2 = 5 and 6 are now 264/C2 (53 and 44), which keep A2 = -4 from G = 59 to 62.
- **x1 loses 1.5 % a clock at ss_hot in normal mode.** The model's block simulation at ss_hot
  reads l1 = 0.985 in normal mode against 0.994 in test mode, which puts the normal-mode radius
  at 0.995 and costs the 10 MHz SNDR 1 to 5 dB in samples 4 to 6 (57.2 to 61.4 dB). The whole
  loop fit at ss_hot agrees (l1 0.985). The cause is not separated yet. The resets of the g bank
  and the DAC, which lose charge at ss_cold (see Timing and banks), are the first suspects.
- **Dead ring read as a live one under noise.** At ss_cold the model's test-mode ring decays
  (radius 0.987), and with the hand noise estimate every calibration there ended in ERROR, as
  the dead-ring rule intends. With the noise sized from .noise (480 uFS a clock at x1 at
  ss_cold) D[2] keeps changing sign on the noise after the ring has died, so the window never
  has 32 quiet clocks, and the 2 MHz calibration ends DONE at G = 28, 512.5 kHz off, at the
  nominal sample. Runs of the model alone on that sample's terms showed that the noise alone
  does it. The cause is the dead ring, whose fix is the g bank's reset (Timing and banks). A
  rule that only counts sign changes cannot tell a ring from noise, so we also record it against
  the calibrator: a count that is far from both neighbours' readings, or a second window that
  disagrees, would flag it. Neither is built.

Layout of the first integrator
------------------------------

- **Lost hold switch in the bank rows.** In the layout script the N-side device lines were
  joined to the P-side lines without a newline, so one hold switch was dropped and LVS reported
  55 against 56 LVT NMOS. The newline was added, and the script now refuses a device line that
  does not have exactly eight fields.
- **Floating dummies broke every .ic.** The dummy units' plates were joined but left floating,
  which made the operating point singular, and ngspice's fallback transient operating point
  ignores .ic (x1p started at 1.137 V). Both plates of every dummy now go to vss.
- **Nested probe not mapped.** signoff renames inner nets only for cells placed directly in the
  deck, so ``.ic v(xmodulator.xfe.xota.cmfb)`` landed on a missing node. The loop board uses the
  extracted flat name ``xota_cmfb``.
- **Settle operating point on the extracted cell.** It sat in gmin stepping for over 20
  minutes. ``itl1=500 gminsteps=40`` in the settle deck makes source stepping converge in about
  5 minutes.
- **DAC against Cs1 on the extracted cell.** Magic extracts about 1.28 fF a unit between Cs1's
  plates and routes beyond the MIM model's value, which the schematic DAC did not have, so the
  DAC read 0.231 of Cs1. The DAC branches now carry the same coupling as an estimate, and read
  0.250 (``mismatch_fe`` at tt, extracted).
- **g bits on the extracted cell.** Each bit's bottom-plate route couples to the shared top
  node by an amount that does not scale with the bit (13 fF at bit 5, 1.9 fF at bit 0), and the
  other side's bottom plates couple into each top node, so g0, g1, g2, g3 and g5 missed their
  ratio rows at nominal (g5 -0.40 LSB against 0.074). With Cs1 and Ci1 in rows of their own
  the couplings moved: g2 now meets its row, g4 misses it (+0.085 LSB against 0.052) and g5
  reads -0.24 LSB. Open, in ``signoff/pending``.
- **Settling on the extracted cell.** The output carried about 95 fF of coupling to Cs1's bottom
  plates and the p2 summing node 170 fF to ground, against about 45 and 71 fF estimated, and the
  first OTA's crossover fell from 180 to 136 MHz at tt. The settling row, met on the schematic
  at 8.95 ns with the 25 % bias increase, read 9.13 ns at ss_hot and 9.18 ns at ss_cold on the
  extracted cell, with 0.90 % of the step left at the end of p2 at G = 63, C2 = 6 (ss_hot).
  Routing the outputs as their own groups cut their coupling to the Cs1 bottom plates to 21 to
  42 fF but raised their coupling to the summing nodes from 37 to 59 fF, which would pull
  Cs1/Ci1 down by about 6 %, so it was not kept. Single changes were then tried on the extracted
  netlist of the settle bench at ss_hot (error at the end of p2, G = 63, C2 = 6): 15 % more
  bias 0.77 %, sense caps of half the area 0.86 %, the output-to-Cs1 coupling deleted from the
  netlist 0.73 %, an input
  pair 1.5 times as wide 0.77 %, 120 uA more folding current a side 0.98 % (worse). The fix
  takes four of them together: Cs1 and Ci1 in rows of their own in the array (coupling 35 fF),
  the c2 bank's unit halved to 25 fF (it loads x1 through all of p2), the input pair 2.2 times
  as wide, and 10 % more current in the first OTA only, with the sense caps at about half the
  flying caps. Settling was then 8.77 ns at ss_hot and 8.89 ns at ss_cold on the extracted cell
  (``signoff sim signoff/modulator.toml settle --corner ss_hot``, and ``ss_cold``), and 8.74 and
  8.89 ns in ``make test`` once the c2 bank's plate-load estimates were halved with its unit.
- **Slow tail on the extracted cell.** Judged against the settled value, the first integrator
  took 11.41 ns at ss_hot and 11.65 ns at ss_cold at G = 63, C2 = 6 and left 1.21 % and 1.37 %
  of the step at the end of p2. x1 settled with time constants of 1.6 ns rising to 3 ns, where
  the first OTA's loop crosses unity at 190 MHz. The loop gain shows why: its slope is -0.8
  from 40 to 200 MHz, and the slope below that extrapolates to 128 MHz. Cs1, the DAC, the g bank
  and its path to x2 hang on the summing node behind switch resistance, so they leave the
  feedback factor only above their RC corners. The high crossover speeds the first nanoseconds,
  and the tail follows the lower gain-bandwidth. Single changes on the extracted settle netlist
  at ss_hot (error at the end of p2, 1.21 % as drawn): x2 held by an ideal source 0.72 %, C2 = 0
  0.70 %, the p2 switches of Cs1 and the g bank at twice their width 0.76 %, the c2 bank's
  switches at half their width 0.95 % and at twice 1.93 % (their junctions load x1 all through
  p2), the second OTA at the first one's size 1.02 %, sense capacitors at half their area
  1.14 %, the hold switches at half their width 1.19 %, and the second OTA's fixed load at
  200 fF 1.21 %. Moving 6 of the 18 cascode units of each OTA into its input pair, at the
  same supply current, took 0.8 ns off in a linear step run of the same netlist. The fix takes
  them together: 12 cascode units and a 200 um input pair (97 tail units) in the first OTA, three
  times the NMOS width in the p2 paths of Cs1, the g bank (top and bus) and the DAC's top
  plates (the LVT PMOS conducts little near vcm at the slow corners, and its gate would load the
  phase lines), the c2 bank's switches at half their width, and in the second OTA a 106 um pair
  and a 100 fF fixed load. On the redrawn and extracted cell the step settles in 8.35 ns at
  ss_hot and 8.59 ns at ss_cold (``signoff sim signoff/modulator.toml settle``), with 0.35 and
  0.38 % left at the end of p2, still over the 0.15 % that settle_p2_error asks.
- **Test-mode ring decays at ss_hot once the step settles.** With the settling fix the ring at
  G = 49, C2 = 2 keeps 0.27 of its start after 1028 clocks at ss_hot (radius 0.99871), where it
  kept 0.54 before. The error left at the end of p2 at those codes fell from about 0.6 % to
  0.1 %, and that error had made up for x1's loss at ss_hot (the model's l1 in test mode is
  0.9944 there, against 0.9998 at tt). A second attempt widened the vbpc diode from 2.8 to
  4.2 um, which raised the first OTA's clip level at ss_hot from 0.57 to 0.70 FS, above the
  ring's 0.52 FS. l1 stayed at 0.9942, so compression is not the loss, while the lower gain
  (69.0 dB at ss_hot for the first OTA, 62.7 dB for the second until it took the same cascode
  split) took the ring to 0.19 at ss_hot and 0.27 at ff_cold. It was not kept. The loss at
  ss_hot is not separated yet, and ring_growth is listed as unmet there.
- **First OTA's output common mode under vcm after the cascode split.** With 12 cascode units,
  9 fixed and 3 steered, x1 settled 11 to 65 mV under vcm at the end of p2 (867.5 mV at tt,
  888.6 at ss_hot, 873.4 at ss_cold, 835.2 at ff_cold on the ``cmfb`` bench), and cm_startup,
  met at ss_cold before, gave no figure at any corner. More steered units of the same 8/1 um
  size only halved the spread (on the bench's extracted netlist, 3 fixed and 8 steered gave
  888.9, 902.0 and 871.7 mV at tt, ss_hot and ff_cold; all 10 to 12 units steered, 866 to
  909 mV), and a run of that netlist saved through the phases showed why. The summing nodes'
  common mode is about 40 mV higher in p2 than in p1, which raises the tail's drain by 30 to
  40 mV and its current with it, so the sinks need less current in p2. The CMFB line can only
  step by charge through the sense caps, which are small against the sink gates, and x1 had to
  move by the step over the sense caps' share of the line: with 10 steered 8/1 units x1 sat
  15 mV lower at the end of p2 than at the end of p1 at tt and 27 mV lower at ff_cold, though
  it had settled in both phases. Steered 4/0.5 um units give the same gm for a quarter of the
  gate: with all 10 units at that size the drop fell to -1 to 8 mV. A 4/0.5 unit carries
  less than an 8/1 unit at cmfb = vbn, so the count was raised until x1 sat near vcm. The ss_cold
  runs of every variant stopped at 0.70 us: the bench's ideal 10 uA bias source behind 10 MOhm
  held the bias pin at about 44 V while the bias cell was off, and the step when it turned on
  took the time step to 1e-22 s. The bench's source now has a PMOS mirror's compliance under
  the supply. Fix: both OTAs' cascode currents flow only in steered 4/0.5 um sinks (16.5 units
  in the first, 34 in the second). On the drawn cell (``signoff sim signoff/modulator.toml
  cmfb`` at each corner) x1 settles at 899.3 mV at tt, 907.0 at ss_hot, 906.3 at ss_cold and
  890.9 at ff_cold, x2 at 898.8 to 906.5 mV, and cm_startup is met at all four corners (0 to
  119.8 ns). The window is narrow: x1's spread over the corners is 16 mV of the 20 mV allowed.
  The first OTA's gain fell by about 0.8 dB (67.1 dB at ss_hot) with the shorter sinks, and the
  settling at ss_cold rose from 8.59 to 8.79 ns.
- **Test-mode ring decays at the 10 MHz codes.** On the ``testmode_10mhz`` bench (G = 59,
  C2 = 6, extracted first integrator) the ring keeps 0.10 of its start after 1028 clocks at
  ff_cold (radius 0.9978) and 0.12 at ss_hot (0.99793), while it grows to 1.71 at tt (before both
  OTAs' sinks moved onto the CMFB lines; 0.15, 0.12 and 1.90 since); three of
  six 10 MHz calibrations at ff_cold end in ERROR. The step's overshoot there (up to 0.5 % of a
  500 mV step) has died out by the end of p2, where x1 moves by less than 0.1 mV in the last
  2 ns. Each clock of a 42-clock run of
  the bench's netlist was split into its p2 and p1 maps (x1 and x2 at each phase end, 31
  clocks fitted). At ff_cold x1 moves by +0.0053 x2 in p1, so 0.29 % of the g step enters in p2
  and leaves again after the c2 bank has sampled x1, which acts as an e1 of -0.29 %. It is
  wiring: the summing nodes couple to the g bank's bottom-plate and bus nets, sumn 2.1 fF to bit
  5's track in each bank channel (one empty track between them, where the P side has vss),
  sump 3.4 fF to bit 5's N plates in the array row under Ci1's track, sumn 2.4 and 1.7 fF to bit
  4's plates, and about 0.25 fF a bit where the summing nodes' stubs cross the bit tracks; the
  differential sum is 2.4 fF at G = 59, 0.47 % of Ci1. That charge comes in with g x2 in p2 and
  goes out when the bottom plates return to vcm in p1. With those 15.4 fF moved to vss in the
  extracted netlist, the radius at the 10 MHz codes rose from 0.99777 to 0.99971 at ff_cold and
  from 0.99780 to 0.99908 at ss_hot, but at tt from 1.00052 to 1.00207, and at the 5 MHz codes
  from 1.00021 to 1.00062 at tt (1.89 after 1028 clocks, over ring_growth's 1.5). At tt and
  ss_hot a second term offsets the coupling: charge of -0.0048 x2 at tt and -0.012 x2 at ss_hot
  (none at ff_cold) reaches the summing node on the p2 edge. It stayed at tt with a 30 ns clock,
  so it is not settling, and it fell to -0.0017 x2 with the bank's top-plate switches at a third
  of their width, so it comes from their channel charge. Three attempts:

  1. Drawn: a vss screen beside each summing node and top plate in every channel, and those
     nets in the slots nearest their pins (2.4 to 0.95 fF at G = 59), DRC and LVS clean. The
     ring at the 10 MHz codes kept 0.38 at ff_cold and 0.19 at ss_hot, and the model bench at
     ff_cold gave notch_error_10mhz 2.8 to 58.7 kHz with G = 59 in all six samples and
     sndr_10mhz 60.1 to 64.5 dB. But ring_growth at tt rose to 1.56, and settling to 8.64 ns at
     ss_hot and 8.89 ns at ss_cold (the screens added 33 fF to sumn and 20 fF to each output).
     Not kept.
  2. On the netlist, all 15.4 fF moved to vss: tt's 5 MHz ring 1.89, as above. Not kept.
  3. On the netlist, the same with the first OTA's sinks 1.25 times and tail 0.94 times as
     wide (15 cascode units): the 10 MHz radius 0.99969 at ff_cold and 0.99967 at ss_hot, tt
     unchanged at 1.00211. A faster second OTA (scale 0.55) instead lowered ss_hot's to
     0.99747. Not kept.
  4. Against comparator 2's offset instead of the ring. The ff_cold calibration that ends in
     ERROR (sample 2) stops on the trial at G = 56, whose ring falls under comparator 2's
     test-mode threshold of -0.052 FS in that sample before the window closes. Runs of the
     model on that sample's terms ended DONE at G = 59, 63.7 kHz off, with that threshold
     halved, and also with e1 in test mode at -0.20 % instead of -0.28 %. A scratch copy of the
     summer let its input branch sample x1 under TEST beside the x1 branch, which doubles the
     ring at comparator 2, and the model with the old terms then ended DONE at G = 59 in every
     ff_cold sample, with the tt and ss_hot calibrations unchanged. At ss_cold, where the ring
     is dead, the same change let the noise keep D[2] changing sign more often: sample 5 ended
     DONE at G = 8 at 2 MHz (696 kHz off) and at G = 58 at 5 MHz (189.5 kHz off), where it had
     ended DONE at G = 28 and in ERROR. A smaller offset also weakens the only thing that ends
     a dead ring's trial. The transistor ring hardly
     moved (``testmode_10mhz`` at ff_cold: 9.9836 MHz, radius 0.99814), but the extra 100 fF
     on x1 in test mode moved the block simulations' split of the test-mode ring between c2
     and g (at ss_hot c2 +0.33 % and the test-mode g -0.3 %, their product unchanged), and the
     model carries that c2 into normal mode, where the load does not exist, so every normal-mode
     notch of the model moved by about 0.16 % (16 kHz at 10 MHz). The typical model's 10 MHz
     target also moved from 818 to 817 half counts, 1.1 counts under 2 f0 1024/fs, outside the
     model tests' 1-count bound. Not kept. An offset cut that leaves x1's loads alone (larger
     or auto-zeroed preamplifier inputs on comparator 2) changes the quantizer's thresholds
     and was not tried.

  The window that ring_growth allows, a radius of 0.99883 to 1.00039, is narrower than the
  spread of these corner-dependent terms at the 10 MHz codes (the coupling, the edge charge and
  x1's loss at ss_hot), so no change to the coupling alone lifts ff_cold over 0.3 and keeps tt
  under 1.5. The design is unchanged, and the 10 MHz rows stay unmet.
- **Output common mode above vcm.** The OTA's sinks held 14 bias units where the PMOS sources
  less half the tail needed 16.5, so the CMFB gate sat above vbn and the outputs 40 to 60 mV
  above vcm on the extracted cell (16 to 28 mV on the schematic), and cm_startup printed no
  figure. The fixed sinks now make up the difference (14 fixed and 4 steered units against
  18 needed); on the extracted settle netlist at ss_hot x1 then sat 7 mV below vcm, from 45 mV
  above.

Benches and measurements
------------------------

- **Ring bench stuck in its operating point.** With every sink of both OTAs on the CMFB lines,
  the operating point of the ``testmode`` ring at ff_cold failed every stepping method, and the
  transient operating point ran past the bench's 30 minutes (first full run of that revision).
  The ring decks now take the settle bench's 1 Tohm shunt and iteration limits, with which
  source stepping converges.
- **Planted layout fault read as a bench error.** Under a layout fault signoff's LVS match
  fails, so the extracted nets keep no schematic names, and the model bench's DC servo on the
  first OTA's CMFB line (``xota_cmfb``) was left open. With every sink on that line the swing
  ramp clipped at 0.58 FS and the bench stopped before model_g_test, so the fault counted as not
  caught. The drawn cell now labels that net ``xota_cmfb`` in its top cell, and the fault reads
  -16.0 % on model_g_test.
- **Swing ramp read as garbled.** The model's swing measurement required the output to rise at
  80 % of the ramp's points up to its largest value, and counted the clipped plateau, where the
  output is flat within the solver's tolerance. With the g bit 4 fault planted, 79.9 % of the
  points rose and the model run stopped, so the fault could not move its row. The ramp is now cut
  where the output first comes within 5 mFS of its largest value. The swing of every clean run
  is unchanged, and the fault reads model_g_test at -17.0 %.
- **Settling judged against an unsettled value.** The ``settle`` bench took x1 at the end of the
  following p1 as the final value, after the p2 switches had opened. The part of the step still
  in flight at the end of p2 never arrives, so that reference lay 0.92 % short of the settled
  step at ss_hot (G = 63, C2 = 6), and x1 entered the 0.5 % band around it 2.7 ns early. The
  bench read 8.74 ns and 0.43 % where the step took 11.41 ns to settle and left 1.21 % at the
  end of p2 (11.65 ns and 1.37 % at ss_cold). The bench now holds the stepped p2 for 30 ns, so
  x1 reaches its settled value, and judges the settling time and the error at the time where
  the loop's own p2 would end against that value.

- **Make targets without the layout.** ``make loop``, ``ring``, ``testmode``, ``bench`` and
  ``crossed`` ran ``signoff sim`` on a configuration whose first integrator is its layout, but
  only ``make test`` drew it, so on a clean clone they stopped with no GDS file, and the first
  crossed run lost its ``dac`` and ``mismatch_fe`` decks that way. Each target now draws the
  layout first.
- **KICK on the clock edge.** In the first ``dac`` bench KICK changed on a CLK edge and raced
  the phase lines. KICK now changes 2 ns into p1, as the calibrator drives it.
- **a1 read 8 % high.** The loop fit read y when the comparator clock rose, after the summer's
  switches had injected charge. y and u are now read when p1e falls.
- **Dead-resonator figure did not separate.** A spectral figure (noise within 200 kHz of 5 MHz
  against noise near 12.5 MHz, last 256 clocks) did not separate loops with and without the
  resonator on bitstreams from the loop equations. It was replaced by the notch frequency from
  the fitted resonator poles (row loop_resonator), which a dead resonator puts below 1 MHz.
- **OTA bench on a copy.** The first ``ota`` bench rebuilt both integrators in about 600 lines.
  The integrators now bring their OTA gates out as a pin pair, and the bench instantiates the
  cells and breaks the loop there.
- **Common-mode bench.** The rebuilt ``cmfb`` bench, which runs the whole modulator for 111
  clocks, stepped at 50 ps and did not finish in its 30 minutes at tt; it now steps at the
  loop's 0.13 ns and has an hour. Its common-mode step figures were computed before
  ``linearize`` and echoed after it, in a new plot where they do not exist, so they are now
  echoed first. Its start-up figure could not exceed 609 ns, because it took the last time
  outside 10 mV before the kick even when the common mode never came in; no figure is printed
  in that case now, and cm_startup fails at every corner on the extracted cell.
- **Comparator offset deck.** With the preamplifier's gates reset by done, an input held
  through the reset reaches the gates only as its change since the reset, so the old deck could
  not read an offset. The deck now drives zero during the reset and the test value while the
  latch precharges, as the summer does.
- **Solver settings.** abstol=1e-10, vntol=1e-5, trtol=10 with a 1 ns maximum step moved the
  tone error by 0.02 dB and the coefficients by 0.14 % at tt on the first cut, but on the merged
  netlist it moved the fitted g by 2.8 % at tt and c2 by 1.3 % at ss_cold, so it was not taken.
  The same with trtol=20 moved the coefficients 0.45 % on the first cut. bypass=1 and itl4=20
  gave no gain.
- **Input read at the wrong instant in the loop fit.** The fit read u at the pins when p1e
  fell, but the input switches and Cs1 pass the tone with a delay of 0.62 ns at tt and 2.25 ns
  at ss_cold. Since u is correlated with x1 and x2, the error went into g and l1, and at
  ss_cold it moved the fitted notch by about 200 kHz a nanosecond. The fit now takes the delay
  that leaves the smallest first-integrator residual (input_delay_ns). The second integrator's
  fit also has a term for the part of the p2 step that the c2 bank misses by letting go of x1
  before p2 ends (c2_early, 0.6 % of c2 at tt), which had read as 0.5 % of gain a clock in x2.
  On the 300-clock run at tt the x1 residual fell from 6.97 to 0.19 mV, the notch's standard
  error from 33 to 4 kHz, and the notch moved from 4.958 to 4.993 MHz, 1 kHz from a free
  two-state fit of the same clocks.
