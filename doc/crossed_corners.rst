Crossed corners
===============

The four locked corners pair process, supply and temperature in one way each: tt at 1.8 V and
27 C, ss at 1.71 V at both temperature ends, and ff at 1.89 V and -40 C, with the passives
following the transistors. The specification's ranges (1.71 to 1.89 V, -40 to 85 C) allow other
pairings, and a block can fail at one of them while it passes at all four locked corners. We run
each block's shortest bench once at ten such crossings, outside CI, with ``make crossed``.

The tables below come from an earlier revision, before every sink of both OTAs moved onto the
CMFB lines; no bench has run at the crossings since. Those runs simulated the first integrator
from its extracted layout (capacitance only) and every other cell as a schematic with estimated wire loads, as in
``make test``. They were made by ``crossed/run.py``, which ``make crossed`` calls, one group
of benches at a time (``python3 crossed/run.py --bench BENCH ...``, which calls ``signoff sim
crossed/crossed.toml BENCH ... --corner ... --samples 0``), two runs at a time beside other work. cmfb was not run at the four skewed
crossings (sf and fs), which go beyond slow and cold, fast and hot at the low supply, and
passives against transistors, to keep the cores for CI; the table says so, and
``signoff/pending`` lists it. The runs were made on the revision just before the c2 bank's
estimated plate loads were halved with its unit (9 fF less on x1 and about 4 fF less on the
second summing node at C2 = 6). The first cut's tables are replaced; what failed there (the
common-mode window, the a2 weight at the cold crossings, the bench's supply ramp) was mended in
the rebuilt benches and cells.

Corners
-------

``crossed/crossed.toml`` includes ``signoff/modulator.toml`` and adds the corners below.
``crossed/run.py`` runs the benches there with ``signoff sim --corner``, which judges every row
of those benches at each crossed corner in place of the row's own corners. Rows with samples are
left out, so the mismatch decks run without mismatch and their figures are compared with the row
bounds in the tables below.

.. list-table::
   :header-rows: 1

   * - corner
     - process
     - supply (V)
     - temperature (C)
     - resistors and capacitors
     - crossing
   * - ff_hot_lowv
     - ff
     - 1.71
     - 85
     - low
     - fast and hot at the low supply
   * - ss_cold_highv
     - ss
     - 1.89
     - -40
     - high
     - slow and cold at the high supply
   * - ss_rclow_cold
     - ss
     - 1.71
     - -40
     - low
     - slow transistors, fast passives
   * - ss_rclow_hot
     - ss
     - 1.71
     - 85
     - low
     - slow transistors, fast passives
   * - ff_rchigh_cold
     - ff
     - 1.89
     - -40
     - high
     - fast transistors, slow passives
   * - ff_rchigh_hot
     - ff
     - 1.89
     - 85
     - high
     - fast transistors, slow passives
   * - sf_cold
     - sf
     - 1.71
     - -40
     - typical
     - skewed, slow NMOS
   * - sf_hot
     - sf
     - 1.71
     - 85
     - typical
     - skewed, slow NMOS
   * - fs_cold
     - fs
     - 1.71
     - -40
     - typical
     - skewed, fast NMOS
   * - fs_hot
     - fs
     - 1.71
     - 85
     - typical
     - skewed, fast NMOS

The benches are ``comparator``, ``quantizer``, ``ota``, ``cmfb``, ``settle``, ``summer``,
``dac``, ``mismatch_fe``, ``mismatch_be`` and ``mismatch_summer``. Together they hold every cell
of the modulator but the top level. The whole loop is not run here. ``cmfb`` runs the whole
modulator for 111 clocks and takes 40 to 60 minutes a crossing, so it dominates the run.

Results
-------

Misses are in bold. The error at the end of p2 is the project's settle_p2_error figure, which
misses at the locked corners as well (``signoff/pending``).

.. list-table:: Rows judged at the crossed corners
   :header-rows: 1

   * - corner
     - ota_gain (dB, at least 60)
     - ota_phase_margin (deg, at least 55)
     - ota_hold_phase_margin (deg, at least 55)
     - cm_settling (clocks, at most 20)
     - cm_startup (ns, at most 2000)
     - settling (ns, at most 9)
     - error at the end of p2 (%, project row at most 0.15)
     - quantizer_thresholds (%, at most 10)
     - summer_negative_a2 (%, at most 3)
   * - ff_hot_lowv
     - 68.4
     - 80.1
     - 68.0
     - 8.74
     - **no figure** (x2 at 871 mV)
     - **9.32**
     - **0.55**
     - 9.00
     - 0.00
   * - ss_cold_highv
     - 71.0
     - 77.5
     - 65.4
     - 5.74
     - 80
     - **9.32**
     - **0.35**
     - 3.34
     - 0.00
   * - ss_rclow_cold
     - 69.5
     - 83.5
     - 65.2
     - 8.74
     - 140
     - 8.55
     - **0.35**
     - **10.00**
     - 0.09
   * - ss_rclow_hot
     - 68.0
     - 82.8
     - 71.0
     - 8.74
     - **no figure** (x1 at 919 mV)
     - 8.50
     - **0.44**
     - 9.00
     - 0.01
   * - ff_rchigh_cold
     - 71.2
     - 75.8
     - 62.9
     - 5.74
     - **no figure** (x2 at 875 mV)
     - **9.48**
     - **0.35**
     - 3.34
     - 0.00
   * - ff_rchigh_hot
     - 70.1
     - 79.4
     - 66.4
     - 8.74
     - **no figure** (x2 at 875 mV)
     - **9.41**
     - **0.50**
     - 3.34
     - 0.01
   * - sf_cold
     - 69.6
     - 77.5
     - 67.3
     - not run
     - not run
     - 8.88
     - **0.35**
     - 3.01
     - 0.01
   * - sf_hot
     - 68.2
     - 80.3
     - 68.9
     - not run
     - not run
     - **9.25**
     - **0.47**
     - 3.01
     - 0.00
   * - fs_cold
     - 69.6
     - 83.2
     - 70.3
     - not run
     - not run
     - 7.73
     - **0.30**
     - 3.00
     - 0.01
   * - fs_hot
     - 68.1
     - 83.0
     - 71.6
     - not run
     - not run
     - 8.24
     - **0.43**
     - 3.00
     - 0.01

The ratio decks ran without mismatch, and their figures are set against the bounds of the rows
that hold them at tt with samples. The g bits miss their rows at tt as well, for the drawn
bank's wiring (``signoff/pending``); every other ratio lies within its bounds but the static
thresholds at the low-capacitor crossings. The DAC units read 0.2513 to 0.2523 of Cs1 at every
crossing, where the first cut read 0.2563 at ss_rclow_cold, and the ``dac`` bench finds every
crossing within 2.3 % of its nominal step and 0.8 fC of charge at code zero.

.. list-table:: Block figures and ratio decks without mismatch
   :header-rows: 1

   * - corner
     - comparator resolve (ns, plan at most 0.5)
     - worst c2 bit (% off, bound 2 %)
     - Cs1/Ci1 (0.98 to 1.02)
     - worst g bit error (LSB, g5 bound 0.074)
     - DAC units/Cs1 (0.245 to 0.255)
     - a1 (0.98 to 1.02)
     - worst a2 bit (% off, bound 2 %)
     - outer threshold (FS, 0.7125 to 0.7875)
     - inner threshold (FS, 0.2375 to 0.2625)
   * - ff_hot_lowv
     - 0.296
     - 0.20
     - 0.9931
     - **-0.29** (g5)
     - 0.2522 to 0.2523
     - 1.0003
     - 0.19
     - **0.809**
     - **0.270**
   * - ss_cold_highv
     - 0.303
     - 0.08
     - 0.9957
     - **-0.19** (g5)
     - 0.2513 to 0.2514
     - 1.0000
     - 0.22
     - 0.721
     - 0.240
   * - ss_rclow_cold
     - 0.426
     - 0.15
     - 0.9937
     - **-0.28** (g5)
     - 0.2522 to 0.2523
     - 1.0000
     - 0.19
     - **0.806**
     - **0.269**
   * - ss_rclow_hot
     - 0.386
     - 0.20
     - 0.9932
     - **-0.29** (g5)
     - 0.2521 to 0.2523
     - 1.0004
     - 0.17
     - **0.806**
     - **0.269**
   * - ff_rchigh_cold
     - 0.219
     - 0.09
     - 0.9956
     - **-0.19** (g5)
     - 0.2514
     - 1.0000
     - 0.25
     - 0.725
     - 0.242
   * - ff_rchigh_hot
     - 0.233
     - 0.11
     - 0.9955
     - **-0.20** (g5)
     - 0.2514
     - 1.0010
     - 0.29
     - 0.724
     - 0.241
   * - sf_cold
     - 0.366
     - 0.12
     - 0.9947
     - **-0.23** (g5)
     - 0.2517 to 0.2518
     - 1.0000
     - 0.22
     - 0.764
     - 0.255
   * - sf_hot
     - 0.336
     - 0.17
     - 0.9943
     - **-0.24** (g5)
     - 0.2517 to 0.2518
     - 1.0006
     - 0.21
     - 0.762
     - 0.254
   * - fs_cold
     - 0.347
     - 0.13
     - 0.9946
     - **-0.23** (g5)
     - 0.2517 to 0.2518
     - 1.0000
     - 0.23
     - 0.759
     - 0.253
   * - fs_hot
     - 0.332
     - 0.17
     - 0.9942
     - **-0.25** (g5)
     - 0.2517 to 0.2518
     - 1.0007
     - 0.24
     - 0.758
     - 0.253

.. list-table:: DAC bench (no row at these corners)
   :header-rows: 1

   * - corner
     - step per unit (mV, nominal 250)
     - charge at code zero (fC)
     - kick step (mV, nominal -500)
   * - ff_hot_lowv
     - 247.3
     - 0.0
     - -496
   * - ss_cold_highv
     - 247.4
     - 0.0
     - -496
   * - ss_rclow_cold
     - 247.2
     - 0.8
     - -496
   * - ss_rclow_hot
     - 245.9
     - 0.0
     - -493
   * - ff_rchigh_cold
     - 246.2
     - 0.0
     - -494
   * - ff_rchigh_hot
     - 244.9
     - 0.0
     - -491
   * - sf_cold
     - 247.2
     - 0.0
     - -496
   * - sf_hot
     - 245.5
     - 0.0
     - -493
   * - fs_cold
     - 245.5
     - 0.1
     - -493
   * - fs_hot
     - 244.4
     - 0.0
     - -493

Failures
--------

- **settling at five crossings.** With fast or skewed transistors, or at the high supply, p2
  lasts 9.26 to 9.50 ns and x1 reaches 0.5 % of the step only 9.25 to 9.48 ns after p2 starts
  (ff_hot_lowv, ss_cold_highv, ff_rchigh_cold, ff_rchigh_hot, sf_hot). tt, which is not a
  corner of the row, reads 9.33 ns. The last of the error decays with a time constant near
  3 ns, slower than the first OTA's loop: at tt about a third of it is x2, which the g bank
  kicks at the start of p2 and which the second OTA, in its holding phase, brings back with a
  time constant near 2.7 ns. g-bank bus and select switches four times as wide changed the
  error at tt by 0.01 %. Listed in
  ``signoff/pending`` (crossed_settling) with settle_p2_error.
- **cm_startup at ff_hot_lowv, ss_rclow_hot, ff_rchigh_cold and ff_rchigh_hot.** x2's common
  mode settles at 871 mV at ff_hot_lowv and 875 mV at both ff_rchigh crossings, and x1's at
  919 mV at ss_rclow_hot, so no start-up figure is printed there. The common-mode step settles
  in 5.7 to 8.7 clocks at every crossing where cmfb ran. At the locked corners x2 sits 9 to 24 mV under VCM and x1 2 to
  14 mV over it, after the OTA's fixed sinks were brought to the current its PMOS sources leave.
- **quantizer_thresholds at ss_rclow_cold.** 10.003 % against 10, with the u ramp stepped by
  0.01 FS; 8.7 to 9.0 % at ff_hot_lowv and ss_rclow_hot. The thresholds move with the
  preamplifiers' coupling share, which falls with the MIM capacitance, so they read high at the
  low-capacitor crossings and 3 % low at the high-capacitor ones.
- **Static thresholds at the low-capacitor crossings.** From the ladder taps over the summer's
  u weight, 0.806 to 0.809 FS (outer) and 0.269 to 0.270 FS (inner) at ff_hot_lowv,
  ss_rclow_cold and ss_rclow_hot, outside their rows' bounds; the same cause as the quantizer
  row. Their rows are held at tt, where both are met; the locked ff_cold has low capacitors too,
  and quantizer_thresholds reads 9.0 % there.
