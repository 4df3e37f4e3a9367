Design review
=============

The plan was reviewed before any circuit was drawn, and again later by a second reading of the
plan against the requirements. Each row below is a fault that was shown with a worked case. The
first ten (P0, R1 to R10) come from the first review and the Python runs made while the plan was
written. S1 to S4 come from the second reading, which simulated nothing. Every fix is in the
design, and none eases a limit of the specification.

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
     - ``loop`` bench with A2 = +20 (loop_typical). The model's sndr_5mhz row is not built yet.
   * - R1
     - A cross-coupled g bank with the reset-and-drive sequence gives real resonator poles (1.84
       and 0.54 at the 5 MHz codes), no ringing, a count of 0 and a search that ends at G = 63.
     - blocks every row
     - Every branch is wired like Cs1 and its phase sequence sets the sign. Each cell states the
       sign of its term beside the branch.
     - ``ring`` bench (test-mode ring counted over 128 clocks), row testmode_ring at tt, and the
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
     - Model bench with its .noise estimate. Not built yet.
   * - R4
     - Taking Cs1 and the DAC off the summing node in test mode changes beta, so settling error
       becomes a gain error on g in use only and moves the 10 MHz notch by 29 kHz.
     - blocks notch_error_10mhz
     - In test mode every top plate keeps switching, and only the bottom plates of the input and
       DAC branches are held at VCM.
     - Built in ``integrator_fe`` and ``dac``. The model's notch rows, which take the settling
       error from both modes, are not built yet.
   * - R5
     - The kick fixes the ring phase, so an ideal count lies 0.1 below to 0.9 above
       2 f0 1024/fs, and at 10 MHz two codes can tie with the notch 75.7 kHz off.
     - blocks notch_error_10mhz
     - The target count is the model's ideal test-mode count with the calibrator's own kick,
       wait and window.
     - Calibrator bench and model notch rows. Not built yet.
   * - R6
     - The MIM edge term makes a small g unit against a large Ci1 read 5.6 % low at ff_cold, so
       the 10 MHz code clamps and the notch is 91 kHz off.
     - blocks notch_error_10mhz
     - Cs1, Ci1, the DAC and the g bank are built from one 15.625 fF unit cell, Ci2 and the c2
       bank from one 50 fF cell, and the summer from one 12.5 fF cell.
     - Built in the schematics. The model's notch rows with capacitor ratios measured by
       simulation are not built yet.
   * - R7
     - Settling was sized at beta 0.21, but at G = 63 and C2 = 6 beta is 0.19 and the load
       0.95 pF, so a 4 mS OTA takes 9.7 ns to 0.5 %.
     - blocks settling
     - First OTA gm of about 5 mS. The bench includes the heaviest codes.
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
     - Calibrator bench with a dead-ring case. Not built yet.
   * - R10
     - The SNDR budget assumed the notch on target. With the notch 43 kHz low and 60 offset
       draws at 60 dB gain the minimum is 61.8 dB.
     - costs margin
     - SNDR budgeted at the worst calibrated notch.
     - Model row sndr_5mhz at every corner with mismatch. Not built yet.
   * - S1
     - A dead resonator (x1 and x2 never reaching the quantizer) still passes the -6 dBFS tone
       rows, because a 0.5 FS tone through a bare five-level quantizer comes out 0.8 dB high.
     - hides a broken loop
     - A second whole-loop run at -14 dBFS. Its 0.2 FS peak crosses no threshold, so a dead
       loop puts out no tone.
     - ``loop_small`` bench, project row loop_small_tone at tt.
   * - S2
     - SNDR near 10 MHz can fall to 61 dB with the worst calibrated notch, and no row measures
       it there.
     - may block the 2 to 10 MHz claim
     - The model must show 62 dB at 10 MHz with the worst calibrated notch, with A2 chosen for
       the strongest NTF near 10 MHz.
     - Model run at 10 MHz. Not built yet.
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

Timed runs
----------

Run times were measured on this machine in a whole ``signoff run`` from a clean clone, with one
ngspice thread a run and up to eight runs sharing its eight cores.

- A 300-clock whole-loop run (``loop`` bench) took 49 minutes at ss_cold, 48 minutes at tt and
  61 minutes at ff_cold, against the plan's 5 minutes. The modulator has about 900 MOSFETs,
  twice the plan's estimate, and needs about 300 time points a clock. The note on run time in
  the design failures gives what was tried.
- The 128-clock ring (``ring`` bench) took 22 minutes at tt. The 1024-clock count would take
  over two hours, so CI runs the short one and ``make testmode`` the long one.
- The whole ``make test`` from a clean clone took 74 minutes on eight cores, well over the
  30-minute aim. It is set by the whole-loop runs, which start about 12 minutes in, after the
  first benches. The loop benches stop a run at 80 minutes so that a slow corner cannot push CI
  past its two hours.
