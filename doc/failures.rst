Design failures
===============

Each note gives what failed, the cause and the fix. Figures are from schematic simulations at
tt unless a corner is named.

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
- **Quantizer thresholds high in the loop.** See the open item below.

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
- **Run time.** A 300-clock loop run takes about 48 minutes on one thread against the plan's 5.
  The modulator has about 900 MOSFETs and 477 MIM units, twice the plan's estimate, and needs
  about 300 time points a clock at 5 Newton iterations each. KLU and the default reltol already
  save a factor of four against SPARSE at 1e-4. Raising chgtol to 1e-12 halved the points again,
  but the fixed 0.13 ns step then skipped over the comparators' regeneration. The test-mode ring
  showed it: x1 rang cleanly while D[2] took wrong decisions from clock 96 on, and its bits
  differed from a default-chgtol run from the first clocks. chgtol was put back to its default.
  The rest of the time needs fewer devices (see the design review, R8).

Open
----

- **Quantizer thresholds high in the loop.** With the real summer driving the quantizer, every
  threshold lands 1.1 to 1.4 times too high (comparator 2 never fired from 0.21 to 0.29 FS on a
  staircase in 5 % steps at tt). Comparator 2 alone, or with the other three present but
  unclocked, fires within 5 % of its 0.25 FS threshold, so the error needs the other comparators
  evaluating. Those far from their threshold regenerate within about 0.2 ns, and their drain
  swing couples through the input devices' gate-drain capacitance onto the floating summing node
  while the comparator near threshold is still integrating. Three changes were simulated and
  none moved the thresholds within 10 %, so none was kept:

  - separate current-limited tails for the signal and reference pairs (0.95 ns to resolve at
    100 uA a pair, and no tail headroom at the 0.73 to 0.8 V that the summing node reaches
    during evaluation at 270 uA)
  - kickback dummies on lat beside each input device, with a local clock buffer (thresholds
    still above 1.15 times nominal)
  - both together (the same, at 0.2 mW for the quantizer)

  The next attempt is to isolate the input pair from the regeneration swing, with cascodes
  between the input drains and the latch or a small preamplifier per comparator.
- **Test-mode ring grows.** After the kick the x1 peak grows from 0.498 to 0.538 V between clocks
  20 and 110, about 0.09 % a clock, where finite OTA gain should make it decay. The likely cause is
  the first integrator's settling residual. The charge on Ci1 is conserved, so the part of the
  p2 step that is missing at the end of p2 (0.3 % at tt in the ``settle`` bench) still arrives in
  p1, after the c2 bank has sampled x1. The second integrator then sees x1[n+1] + eps g x2[n], and
  the resonator poles move out to a radius of about 1 + c2 g eps / 2 (1.0005 for eps = 0.3 %, from
  the eigenvalues of the two-state equations). That accounts for about half the growth seen. The
  fix is a first integrator that settles further within p2, which the slow corners need anyway
  (2 % short there).
