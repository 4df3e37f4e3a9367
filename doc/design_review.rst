Design review
=============

The plan was reviewed before any circuit was drawn, again later by a second reading of the
plan against the requirements, and a third time on the first transistor cut. Each row below is a
fault that was shown with a worked case. The first ten (P0, R1 to R10) come from the first
review and the Python runs made while the plan was written. S1 to S4 come from the second
reading, which simulated nothing. V1 to V10 come from the review of the first cut, its netlists,
benches and whole-loop waveforms. V11 to V14 come from the review of the revision that closed
the corners and drew the first integrator, and W1 to W5 from a reading of the revised plan
against the requirements and the measured facts, W6 from a rerun of the settle bench, W7 from a ring at the 10 MHz codes. Every fix is in the design unless its row
says it waits, and none eases a limit of the specification. Where a row's figure still misses, it is listed in ``signoff/pending``.

A row whose test or run belongs to a part that is not built yet names that part. The part is
listed in ``signoff/pending`` until it lands.

.. list-table::
   :header-rows: 1
   :widths: 6 34 12 26 22

   * - id
     - failing case
     - severity
     - fix
     - test or run
   * - P0
     - With a fixed feedforward (a2 = 0) the NTF keeps a real pole at 2 cos(w0) - 1, and ideal
       SQNR at 5 MHz and -6 dBFS is 60 dB, under the 62 dB limit.
     - blocks sndr_5mhz
     - Signed 5-bit a2 bank in the summer, set from G and C2, so the NTF is FIR and the STF is 1.
     - ``loop`` bench at the model's calibrated A2 (loop_typical, loop_calibrated); ``model``
       bench, row sndr_5mhz at every corner and 6 samples.
   * - R1
     - A cross-coupled g bank with the reset-and-drive sequence gives real resonator poles (1.84
       and 0.54 at the 5 MHz codes), no ringing, a count of 0 and a search that ends at G = 63.
     - blocks every row
     - Every branch is wired like Cs1 and its phase sequence sets the sign. Each cell states the
       sign of its term beside the branch.
     - ``testmode`` bench (test-mode ring counted over 128 clocks), row testmode_ring at tt, and the
       ``loop`` bench, row loop_typical.
   * - R2
     - In its holding phase the first OTA sees beta of about 0.81 and a light load, which gives
       18 to 35 degrees of two-pole margin while x1 must settle for the quantizer.
     - costs margin
     - The OTA is compensated for the worse of the two phases.
     - ``ota`` bench, row ota_hold_phase_margin, worst of both integrators at the 2, 5 and 10 MHz
       codes.
   * - R3
     - The kT/C budget left out the g bank and the c2 bank seen through the x2 gain, so thermal
       SNR is 75.6 dB, not 78 dB.
     - costs margin
     - Budget corrected. The model injects noise at x1 and x2 separately.
     - ``model`` bench, which injects noise at x1 and x2 separately, sized from a .noise run of
       each integrator in its integrating phase and kT/C at the corner's temperature, stated as
       an estimate (79 uVrms in-band at tt, 38 uV of it kT/C against the plan's 41.5 at 85 C).
   * - R4
     - Taking Cs1 and the DAC off the summing node in test mode changes beta, so settling error
       becomes a gain error on g in use only and moves the 10 MHz notch by 29 kHz.
     - blocks notch_error_10mhz
     - In test mode every top plate keeps switching, and only the bottom plates of the input and
       DAC branches are held at VCM.
     - Built in ``integrator_fe`` and ``dac``. The model's notch rows, which take the settling
       error from both modes, are the ``model`` bench's rows notch_error_2mhz, notch_error_5mhz
       and notch_error_10mhz; the ``loop`` bench holds the normal-mode notch at the calibrated
       code (loop_notch).
   * - R5
     - The kick fixes the ring phase, so an ideal count lies 0.1 below to 0.9 above
       2 f0 1024/fs, and at 10 MHz two codes can tie with the notch 75.7 kHz off.
     - blocks notch_error_10mhz
     - The target is the typical corner model's test-mode ring, read the calibrator's way, at
       the g whose normal-mode notch is the wanted frequency, in half counts. One implementation
       of the reading generates the table and serves every bench.
     - ``calibrator`` bench, whose readings are checked to the exact count against a replica
       of the model's ring, ideal and typical; the ``model`` bench's notch rows; the table
       written by ``python3 -m model.targets``.
   * - R6
     - The MIM edge term makes a small g unit against a large Ci1 read 5.6 % low at ff_cold, so
       the 10 MHz code clamps and the notch is 91 kHz off.
     - blocks notch_error_10mhz
     - Cs1, Ci1, the DAC and the g bank are built from one 15.625 fF unit cell, Ci2 and the c2
       bank from one 25 fF cell, and the summer from one 12.5 fF cell.
     - Built in the schematics. The model's notch rows with capacitor ratios measured by
       simulation are the ``model`` bench's notch rows at ff_cold and the slow corners.
   * - R7
     - Settling was sized at beta 0.21, but at G = 63 and C2 = 6 beta is 0.19 and the load
       0.95 pF, so a 4 mS OTA takes 9.7 ns to 0.5 %.
     - blocks settling
     - First OTA gm raised for the extracted load: a 200 um input pair at about 605 uA a side,
       Cs1 and Ci1 in rows of their own in the drawn array, and a 25 fF c2 unit (see W6).
       The bench includes the heaviest codes.
     - ``settle`` bench at G = 63, C2 = 6 and at the 5 MHz codes, row settling.
   * - R8
     - The CPU budget left out the reruns of planted faults, which add 35 to 40 minutes on 8
       cores.
     - costs the 30 minute aim
     - Faults aim at short benches, and one model run a corner and sample prints every model
       figure. A 300-clock loop run is held to 5 minutes on one thread at ss_cold.
     - Timed runs, recorded below.
   * - R9
     - A kick during common-mode settling gives a dead ring that reads as a low frequency, so the
       MSB is kept and the notch lands 828 kHz off at 2 MHz.
     - blocks power-up calibration
     - Wait 128 clocks after START; a window with no sign change in its last 32 clocks is
       repeated once, then ERROR.
     - ``calibrator`` bench, cases of a ring dead once, dead late, dead twice, decaying under an
       offset, and a last sign change 31 and 32 clocks before the end of the window.
   * - R10
     - The SNDR budget assumed the notch on target. With the notch 43 kHz low and 60 offset
       draws at 60 dB gain the minimum is 61.8 dB.
     - costs margin
     - SNDR budgeted at the worst calibrated notch.
     - ``model`` bench, row sndr_5mhz at every corner with 6 samples, at the calibrated notch.
   * - S1
     - A dead resonator (x1 and x2 never reaching the quantizer) still passes the -6 dBFS tone
       rows, because a 0.5 FS tone through a bare five-level quantizer comes out 0.8 dB high.
     - hides a broken loop
     - The notch frequency from the resonator poles fitted to the same whole-loop run. A dead
       resonator leaves real poles, below 1 MHz. The second run at -14 dBFS was dropped (V6).
     - ``loop`` bench, project row loop_resonator at every corner; ``tests/test_coefficients.py``
       on loops from the equations with and without the resonator.
   * - S2
     - SNDR near 10 MHz can fall to 61 dB with the worst calibrated notch, and no row measures
       it there.
     - may block the 2 to 10 MHz claim
     - The model must show 62 dB at 10 MHz with the worst calibrated notch, with A2 chosen for
       the strongest NTF near 10 MHz.
     - ``model`` bench, rows sndr_10mhz (62 dB at the calibrated notch with the table's A2) and
       calibrated_g_10mhz at every corner with 6 samples.
   * - S3
     - The encoding of a negative A2 was undefined. Two's complement into a sign-magnitude bank
       reads A2 = -4 as -3.5 and makes the 10 MHz loop unstable.
     - blocks the band above 8.3 MHz
     - A2[5] is the sign (1 is negative) and A2[4:0] the magnitude, in the summer and in every
       later part that drives it.
     - ``summer`` bench at A2 = -4, project row summer_negative_a2.
   * - S4
     - The OTA load falls from 1.10 to 0.58 pF between the 5 MHz and the 2 MHz codes, so an OTA
       with 58 degrees at 5 MHz has about 45 degrees at 2 MHz.
     - may block ota_phase_margin
     - The ``ota`` bench runs the 2, 5 and 10 MHz codes with their A2 loads and reports the worst.
     - ``ota`` bench, rows ota_phase_margin, ota_hold_phase_margin and ota_gain.
   * - V1
     - A 300-clock loop took 48 minutes at tt, 49 at ss_cold and 61 at ff_cold, and CI took 74
       of its 120 minutes. 77 % of the time went to device evaluation of 908 MOSFETs.
     - blocks every remaining row
     - Benches start from the common mode (.ic on the OTA outputs and CMFB lines). Solver
       settings are taken only when the tone moves under 0.1 dB and the coefficients under
       0.2 %. Device reduction was tried and withdrawn (design failures).
     - Timed runs below. The 300-clock run took 13.8 to 17.6 minutes in the last clean-clone
       CI, under the 20-minute aim.
   * - V2
     - 1.7 ns of dead time at tt and 2.1 ns at ss_cold left p2 at 7.7 ns, while the settle bench
       judged an ideal 9 ns window.
     - blocks loop_corners
     - Phase generator rebuilt for 0.3 to 0.6 ns of dead time. The settle bench runs in the
       phases cell's own timing with a real comparator decision.
     - ``loop`` bench, rows dead_time_short and dead_time_long; ``settle`` bench, rows settling
       and settle_p2_error.
   * - V3
     - The summing node's common mode fell during evaluation, the StrongARMs' reference pairs
       took the tails, and the quantizer worked as three levels.
     - blocks loop_corners and SNDR
     - A static preamplifier per comparator behind coupling capacitors, reset to the ladder taps
       by done while y is held at zero.
     - ``loop`` bench, rows loop_comparator_activity and loop_thresholds at every corner;
       ``quantizer`` bench, row quantizer_thresholds.
   * - V4
     - At ss_cold x1 swung to 1.6 FS and the tone was 5.7 dB off; the loop did not follow its
       equations, and the test-mode ring grew.
     - blocks loop_corners and calibration
     - c1, g, c2, a1, a2, the DAC levels, the thresholds and the pole radius are fitted to
       every loop run. The fit found the c2 bank's switches too slow at ss_cold, which were
       resized.
     - ``loop`` bench, rows loop_coefficients and loop_resonator at every corner;
       ``tests/test_coefficients.py``.
   * - V5
     - The ota bench rebuilt both integrators in 600 lines, and three cells came from generator
       scripts.
     - blocks the OTA rows on the extracted layout
     - Both integrators bring their OTA gates out as a pin pair. The bench instantiates the
       cells and breaks the loop there by Middlebrook's double injection. Every cell is
       hand-written.
     - ``ota`` bench, rows ota_gain, ota_phase_margin and ota_hold_phase_margin.
   * - V6
     - loop_small spent a second 300-clock run, and a 128-clock ring count resolves 4 % where
       model_agreement needs 0.5 %.
     - costs CPU, blocks model_agreement
     - loop_small dropped for the fitted notch. Ring frequency and pole radius fitted to x1 at
       the end of each p2 over 64 clocks.
     - ``loop`` bench, row loop_resonator; ``testmode`` bench, row ring_growth;
       ``tests/test_ring_fit.py``.
   * - V7
     - With short dead time p2 could start before an ss_cold decision, so the summer reset would
       collapse y under an undecided comparator.
     - blocks the thresholds
     - p2 starts at the later of the dead time and the quantizer's done, with a delay-line
       fallback.
     - ``loop`` bench, figure p2_gap_max_ns and rows loop_thresholds and loop_coefficients at
       ss_cold; ``settle`` bench.
   * - V8
     - A ring growing 0.09 % a clock is 2.5 times larger after 1028 clocks and clips x1.
     - blocks model_agreement and the notch rows
     - First integrator's error at the end of p2 held to 0.15 %. Ring amplitude after 1028
       clocks 0.3 to 1.5 times its start.
     - ``settle`` bench, row settle_p2_error; ``testmode`` bench, rows ring_growth and
       model_agreement at every corner, with the model's radius beside the transistor ring's.
   * - V9
     - model_agreement has no corner limit, so the ring runs at four corners, and slow corners
       spent 45 clocks on common-mode start-up.
     - CI time
     - The ring and loop benches start from the common mode. The ring is counted in the
       budget at four corners.
     - Timed runs below.
   * - V10
     - 6 mS in the first OTA and the same cell in the second would pass 5.4 mW.
     - blocks power or settling
     - The second OTA is the first at 0.45 of its size (about 480 uA in its tail), and the first
       runs 10 % above its earlier current for its extracted load.
     - ``loop`` bench, row power; ``settle`` bench.
   * - V11
     - At ss_cold the test-mode ring falls to 0.00045 of its start in 1028 clocks (radius
       0.9925) and the loop fit reads g 13.7 % low, so the calibrator's count dies and the loop
       loses SQNR while the tone test still passes.
     - blocks the notch rows and SNDR at ss_cold
     - A run at ss_cold with every plate of the g path saved showed that the loss is the g
       bank's reset in p1, not charge in flight at the end of p2 (design failures). The fix is
       inside the drawn cell and waits, together with the settle_p2_error fix. The model
       measures l1, l2 and g in each mode, so it reproduces the loss.
     - ``testmode`` bench (transistor and model radius at every corner), row ring_growth;
       ``model`` bench at ss_cold, where every sample's calibration ends in ERROR; ``loop`` bench (l1,
       l2, pole radius). Still failing at ss_cold.
   * - V12
     - The output common modes settle 2 to 24 mV from VCM at tt, ss_hot and ff_cold, so
       cm_startup prints no figure.
     - blocks cm_startup
     - Every cascode sink on the CMFB line, as 4/0.5 um units whose small gates let the sense
       caps step the line when the tail current moves between phases; no added current.
     - ``cmfb`` bench, row cm_startup, at all four corners.
   * - V13
     - The drawn g bank misses five of its six ratio rows, because bottom-plate routes couple to
       the shared top node by amounts that do not scale with the bit.
     - adds up to 24 kHz to the 10 MHz notch
     - The array redrawn with planned routes and a grounded shield. Not changed yet.
     - ``mismatch_fe`` bench, rows g0_ratio to g5_ratio. Still failing.
   * - V14
     - A separate calibrated loop bench would add four more long runs, and benches started in
       row order put cmfb ahead of the loop.
     - CI over its limit
     - One ``loop`` bench per corner calibrates on the model first and prints the calibrated
       figure only when its codes came from the calibration. The whole-loop rows stand first.
     - CPU-minutes of the clean-clone CI, below.
   * - W1
     - At 10 MHz G = 59 leaves 6.8 % of g range, and at G = 63 a 6-bit G + 1 wraps to 0.
     - fails notch_error_10mhz
     - The calibrator never measures past 63. At 63 it raises ERROR when the target lies more
       than three counts (73 kHz) above 63's reading, so a notch within the limit still counts
       as tuned. The model prints the calibrated G at 10 MHz.
     - ``calibrator`` bench cases out of reach at 63, g 8 % short at 10 MHz and the last target
       in reach at 63; ``model`` bench, row calibrated_g_10mhz.
   * - W2
     - The normal-mode notch at ss_cold lies 130 kHz under the test-mode ring at the same codes,
       and the tone test cannot see the notch.
     - a notch far off passes every row
     - The ``loop`` bench fits the loop equations with l1 and l2 free, the input delay of Cs1 and
       the late part of the step, and holds the normal-mode notch at the calibrated code within
       75 kHz. The model takes g for each mode at that mode's x2 amplitude.
     - ``loop`` bench, row loop_notch; ``tests/test_loop_fit.py`` (known loops resolved to
       10 kHz, noise scatter, input delay).
   * - W3
     - At 10 MHz the SNDR budget with the planned worst notch is 60.9 dB, short of 62 dB.
     - SNDR missed at 10 MHz
     - The count is resolved to a quarter from the clocks before the first and after the last
       sign change, the targets come from the typical model, and the A2 entries for C2 = 5 and
       6 (264/C2) keep A2 = -4 from G = 59 to 62, the best of a sweep on the model.
     - ``model`` bench, row sndr_10mhz at every corner and 6 samples. Met at tt and ff_cold,
       still failing at ss_hot samples 4 to 6 and at ss_cold.
   * - W4
     - Dropping loop_typical and loop_corners would remove rows that the specification asks
       for and leave no whole-loop figure where the calibration fails.
     - rows required
     - The rows stay. The ``loop`` bench runs the nominal codes where the calibration ends in
       ERROR and prints no calibrated figure there.
     - ``loop`` bench at ss_cold; ``tests/test_loop_fit_bench.py``.
   * - W5
     - The CPU budget left out the model fault's reruns, a second transistor ring per corner and
       the cmfb runs.
     - CI over 120 minutes
     - Budget in CPU-minutes over every run folder, limit 400. The model fault aims at a row held
       at tt alone (model_g_test), so it reruns one model run. One transistor ring per corner.
     - CPU-minutes of the clean-clone CI, below: 246 in the last one.
   * - W6
     - The settle bench took x1 after p2 as final, so an 11.4 ns step read 8.74 ns.
     - blocks settling
     - Stepped p2 held until settled. OTA cascode current into the input pair, wider p2 NMOS,
       halved c2 switches.
     - ``settle`` bench, rows settling and settle_p2_error.
   * - W7
     - Only the 5 MHz codes were rung on transistors; at the 10 MHz codes the ring decays at
       ff_cold (summing-node coupling).
     - blocks notch_error_10mhz
     - Ring at G = 59, C2 = 6; coupling not mended.
     - ``testmode_10mhz``, rows ring_growth_10mhz and model_agreement_10mhz.

Timed runs
----------

These are benchmarks, not timed tests.

The ``.ci/run`` on a clean clone of the revision that settled the first integrator within p2
took 33.8 minutes on eight cores and 246 CPU-minutes; its ``make test`` took 2013 s and its
per-bench shares, measured the same way, are the last column below. The ``.ci/run`` on a clean clone of the revision that added the model, its .noise-sized
noise and the calibrator took 35.1 minutes on eight cores with nothing else running, and 252
CPU-minutes (user and system time of the whole run, pytest, the layout, the model build and the
flow included), against the 400-minute budget. Its ``make test`` took 2091 s. The share of each
bench below is the wall time of its run folders, each a single-threaded run while eight ran at
once, summed over its corners and samples:

.. list-table::
   :header-rows: 1

   * - bench
     - runs
     - minutes
     - minutes, settling revision
   * - ``loop`` (2.3 to 3.0 minutes of block simulations and calibration, then 13.8 to 17.6
       minutes of the 300-clock run)
     - 4
     - 73.9
     - 68.1
   * - ``model`` (24 samples and the tt run of model_g_test; 123 to 194 s of block simulations
       a run, over the 3-minute aim at ff_cold)
     - 25
     - 66.8
     - 64.7
   * - ``cmfb``
     - 4
     - 29.5
     - 32.8
   * - ``testmode`` (141 clocks at tt, 77 elsewhere, with the model's ring)
     - 4
     - 28.3
     - 27.3
   * - ``quantizer``
     - 4
     - 17.4
     - 18.6
   * - ``settle``
     - 4
     - 13.2
     - 11.8
   * - mismatch decks (``mismatch_fe``, ``mismatch_comparator``, ``mismatch_summer``,
       ``mismatch_be``)
     - 54
     - 10.9
     - 11.2
   * - ``flow`` (two cores)
     - 1
     - 2.8
     - 3.2
   * - ``ota``, ``summer``, ``calibrator``
     - 6
     - 4.1
     - 3.9

The ``testmode_10mhz`` bench, added after both runs, took 22 CPU-minutes over its four
corners in ``signoff sim`` runs on the same revision (77 clocks of transistor ring and the block
simulations of the model, 297 to 415 s a corner).

The clean-clone CI of the revision that moved both OTAs' sinks onto the CMFB lines took 3432 s
on the machine it ran on; its CPU-minutes were not summed. On the next machine, a ``signoff run
signoff/modulator.toml`` of the same netlists (the next commit changed comments only) was
stopped after 62 minutes, before the cmfb, testmode_10mhz, settle, quantizer, mismatch and fault
runs had finished. Its four loop runs took 192.5 minutes (44.9 to 51.3 each), its four testmode
runs 83.0 and 24 model runs 178.0, against 68.1, 27.3 and 64.7 in the table above, so CI is over
its 400 CPU-minute budget on such a machine (listed in ``signoff/pending`` as ci_cpu). The model's
resonator and ratio decks, run alone on that machine at ff_cold, took 193 and 92 s, and those of
the revision before the sink change 169 and 97 s, so the time moved with the machine and its
load, not with the netlists.

The three planted faults of the models configuration took 158 s (142 s on the settling revision), the first integrator's own
configuration about a minute. The 300-clock runs took half the 26 to 32 minutes that earlier
sessions measured, with the same solver settings (KLU, reltol=1e-3, 0.13 ns maximum step). Those
runs shared the cores with other simulations and this one did not. The earlier revision was not
rerun on an idle machine, so how much of the difference is load has not been measured.

The model's 22-clock resonator block (``benches/blocks/resonator.sp``) runs with abstol=1e-10 and
vntol=1e-5 beside the loop's KLU and reltol=1e-3. Its terms agree with the whole-loop fit within
2 % at every corner (datasheet), but it has not been compared with a run at the reference
settings, so the setting is not yet accepted by the rule on solver settings (tone within 0.1 dB,
coefficients within 0.2 %). Its fit is also sensitive at the
1e-4 level to the order of the deck's elements: moving the TEST, CLEAR and KICK sources within
the deck moved c1 by 5e-5, the 5 MHz notch by 1.1 kHz and the SNDR at tt by 0.4 dB.

Earlier measurements, kept for the solver settings they judged:

- abstol=1e-10, vntol=1e-5 and trtol=10 with a 1 ns maximum step took 21.7 minutes at tt and
  23.6 at ss_cold against 31.1 and 32.5 with the reference settings, but moved the fitted g by
  2.8 % at tt and c2 by 1.3 % at ss_cold (``python3 -m measure.compare``), so it was not taken.
  The tone moved by 0.02 dB at tt.
- A profile (``rusage all``) of the first 20 clocks of the ``loop`` deck at tt with the first
  integrator extracted counted 4,841 equations, 251 accepted and 40 rejected points a clock and
  4.4 Newton iterations a point, with 72 % of the analysis in device load and 14 % in
  factoring. The 0.13 ns maximum step alone sets 154 of those points a clock.
