Crossed corners
===============

The four locked corners pair process, supply and temperature in one way each: tt at 1.8 V and
27 C, ss at 1.71 V at both temperature ends, and ff at 1.89 V and -40 C, with the passives
following the transistors. The specification's ranges (1.71 to 1.89 V, -40 to 85 C) allow other
pairings, and a block can fail at one of them while it passes at all four locked corners. We run
each block's shortest bench once at ten such crossings, outside CI, with ``make crossed``.

The tables and failures below come from the run on the first cut, before the quantizer,
phase generator and banks were rebuilt and the first integrator drawn. On this revision the
``ota`` bench has run at all ten crossings with every row met (holding-phase margin 58.9 degrees
at worst, ss_rclow_cold), and ``cmfb`` at eight, where the common-mode step settles in 3.7 to 5.7
clocks but the output common modes sit 12 to 36 mV from VCM at seven of them, so no start-up
figure is printed there. The rest of that run has not finished, and ``signoff/pending`` says
which benches are still to run.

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

The benches are ``comparator``, ``ota``, ``cmfb``, ``settle``, ``summer``, ``dac``,
``mismatch_fe``, ``mismatch_be`` and ``mismatch_summer``. Together they hold every cell of the
modulator but the top level. The whole loop is not run here. The run takes about three hours
on two cores (5.8 CPU-hours), most of it in the cmfb and settle benches.

Results
-------

All figures are from the schematic with estimated wire loads, one run a corner, made by
``make crossed`` (``signoff sim crossed/crossed.toml ... --samples 0 -j 2``). Misses are in bold.

.. list-table:: Rows judged at the crossed corners
   :header-rows: 1

   * - corner
     - ota_gain (dB, at least 60)
     - ota_phase_margin (deg, at least 55)
     - ota_hold_phase_margin (deg, at least 55)
     - cm_settling (clocks, at most 20)
     - cm_startup (ns, at most 2000)
     - settling (ns, at most 9)
     - summer_negative_a2 (%, at most 3)
   * - ff_hot_lowv
     - 69.6
     - 76.6
     - 68.3
     - **30.2**
     - 49
     - 6.51
     - 0.00
   * - ss_cold_highv
     - 72.3
     - 74.2
     - 62.8
     - **30.2**
     - 279
     - 7.50
     - **6.58**
   * - ss_rclow_cold
     - 71.1
     - 75.5
     - 60.0
     - **no figure**
     - **no figure**
     - 7.67
     - **4.57**
   * - ss_rclow_hot
     - 69.4
     - 81.0
     - 66.9
     - **30.2**
     - 229
     - 7.62
     - 0.61
   * - ff_rchigh_cold
     - 72.4
     - 75.5
     - 62.1
     - 15.2
     - 609 (see below)
     - 5.91
     - 0.00
   * - ff_rchigh_hot
     - 71.2
     - 77.9
     - 65.3
     - **30.2**
     - -11
     - 7.26
     - 0.00
   * - sf_cold
     - 71.0
     - 76.5
     - 63.1
     - **30.2**
     - 609 (see below)
     - 7.62
     - **7.36**
   * - sf_hot
     - 69.4
     - 79.7
     - 67.1
     - 6.2
     - 49
     - 7.68
     - 0.05
   * - fs_cold
     - 71.3
     - 79.8
     - 63.7
     - **30.2**
     - 459
     - 6.88
     - 2.58
   * - fs_hot
     - 69.5
     - 81.9
     - 68.4
     - **30.2**
     - 609 (see below)
     - 7.60
     - 0.17

.. list-table:: Block figures with no row at these corners
   :header-rows: 1

   * - corner
     - comparator resolve (ns, plan at most 0.5)
     - DAC step per unit (mV, nominal 250)
     - DAC charge at code zero (fC)
     - DAC kick step (mV, nominal -500)
   * - ff_hot_lowv
     - 0.326
     - 243.5
     - 0.0
     - -438
   * - ss_cold_highv
     - 0.391
     - 249.2
     - 1.5
     - -490
   * - ss_rclow_cold
     - 0.493
     - **277.3**
     - **57.1**
     - **-281**
   * - ss_rclow_hot
     - 0.440
     - 246.6
     - 11.6
     - -448
   * - ff_rchigh_cold
     - 0.281
     - 248.8
     - 0.0
     - -472
   * - ff_rchigh_hot
     - 0.282
     - 246.8
     - 0.0
     - -453
   * - sf_cold
     - 0.466
     - 247.6
     - 5.0
     - -477
   * - sf_hot
     - 0.368
     - 244.1
     - 1.5
     - -461
   * - fs_cold
     - 0.435
     - 260.1
     - 51.4
     - -336
   * - fs_hot
     - 0.396
     - 244.8
     - 5.5
     - -452

The ratio decks ran without mismatch, and their figures are set against the bounds of the rows
that hold them at tt with samples. The g error is the worst bit's, as a share of its own bound.

.. list-table:: Ratio decks without mismatch, against the row bounds
   :header-rows: 1

   * - corner
     - Cs1/Ci1 (0.98 to 1.02)
     - worst g bit (share of bound)
     - DAC units/Cs1 (0.245 to 0.255)
     - worst c2 bit (% off, 2 %)
     - a1 (0.98 to 1.02)
     - worst a2 bit (% off, 2 %)
     - outer threshold (FS, 0.7125 to 0.7875)
     - inner threshold (FS, 0.2375 to 0.2625)
     - g5 late (%)
   * - ff_hot_lowv
     - 0.9996
     - 29 %
     - 0.2500 to 0.2500
     - 0.05
     - 0.9887
     - 1.44
     - 0.7490
     - 0.2497
     - 0.93
   * - ss_cold_highv
     - 0.9998
     - 10 %
     - 0.2500 to 0.2500
     - 0.03
     - 0.9999
     - 0.35
     - **0.7116**
     - **0.2372**
     - -0.02
   * - ss_rclow_cold
     - 0.9996
     - 20 %
     - **0.2497 to 0.2563**
     - 0.05
     - 0.9995
     - 0.75
     - 0.7496
     - 0.2501
     - 0.24
   * - ss_rclow_hot
     - 0.9994
     - 28 %
     - 0.2500 to 0.2500
     - 0.07
     - 0.9913
     - 0.80
     - 0.7491
     - 0.2497
     - 0.67
   * - ff_rchigh_cold
     - 0.9998
     - 11 %
     - 0.2500 to 0.2500
     - 0.03
     - 0.9997
     - 0.22
     - **0.7113**
     - **0.2371**
     - 0.40
   * - ff_rchigh_hot
     - 0.9998
     - 14 %
     - 0.2500 to 0.2500
     - 0.03
     - 0.9931
     - 1.07
     - **0.7108**
     - **0.2370**
     - 0.57
   * - sf_cold
     - 0.9997
     - 14 %
     - 0.2500 to 0.2500
     - 0.04
     - 0.9992
     - 0.37
     - 0.7284
     - 0.2428
     - 0.18
   * - sf_hot
     - 0.9996
     - 21 %
     - 0.2500 to 0.2500
     - 0.05
     - 0.9960
     - 0.62
     - 0.7268
     - 0.2423
     - 0.66
   * - fs_cold
     - 0.9997
     - 17 %
     - 0.2497 to 0.2539
     - 0.04
     - 0.9980
     - 0.68
     - 0.7304
     - 0.2435
     - 0.33
   * - fs_hot
     - 0.9996
     - 24 %
     - 0.2500 to 0.2500
     - 0.04
     - 0.9856
     - 1.37
     - 0.7293
     - 0.2431
     - 0.52

Failures
--------

- **cm_settling at eight crossings.** After the 100 mV step the common mode does not stay
  within 2 mV of its last point for the 30 clocks of the window (30.2 clocks), as at the locked
  ss_hot and ss_cold. It settles at ff_rchigh_cold (15.2) and sf_hot (6.2). It is listed with the
  miss at the locked corners.
- **No cmfb figure at ss_rclow_cold.** The transient stopped at 705 ns, during the supply ramp,
  with "timestep too small" on the bench's supply-scaled phase source ``b2db``. The run is void,
  so both of its rows fail there. The behavioural phase drivers of the bench are the likely
  cause, since no circuit node is named, but this is not shown.
- **cm_startup cannot fail.** The bench reads the last time before 1.6 us at which a common mode
  lies more than 10 mV from VCM and subtracts the end of the ramp, so its figure is at most
  609 ns, and the kick at 1.605 us ends the window. At ff_rchigh_cold, sf_cold and fs_hot it reads 609 ns because the common mode was
  still outside 10 mV at 1.6 us (ff_rchigh_cold ends at 884 mV on x2), and the row passes. The
  figure needs a window that can exceed the limit, or a flag when the common mode never enters.
- **summer_negative_a2 at the cold crossings with slow NMOS.** The a2 weight at A2 = -4 is
  6.6 % low at ss_cold_highv, 4.6 % at ss_rclow_cold and 7.4 % at sf_cold, against 3 %. The
  weight at A2 = +20 is 2.34 (ss_cold_highv) and 2.09 (sf_cold) against 2.5. The summer bench
  runs at 50 MHz with the phases cell, while the mismatch_summer deck at 10 MHz finds every a2
  bit within 0.8 % at those corners, so the loss is in the a2 bank's tracking within p1 (it
  reaches x2 through the sign and bus transmission gates in series) and not in its ratios. The
  row is held at tt only, so the locked ss_cold does not run it either.
- **DAC units 0 and 2 at ss_rclow_cold.** In the mismatch_fe deck, with the decisions driven
  from sources, units 0 and 2 read 0.2563 of Cs1 (units 1 and 3 read 0.2497), beyond the
  0.255 of their rows. At fs_cold they read 0.2539. Elsewhere all four lie within 0.0001 of
  0.25. Units 0 and 2 are the pairs in which x1 returns from +0.5 V to zero. The cause was not
  looked into.
- **Thresholds at the corners with high capacitors.** The static thresholds from the ladder
  taps over the summer's u weight read 0.711 and 0.237 FS at ss_cold_highv, ff_rchigh_cold and
  ff_rchigh_hot, just under the 0.7125 and 0.2375 of their rows. The summer scale moves from
  0.143 with low capacitors to 0.151 with high ones, because the estimated wiring capacitance on
  the summing node stays fixed while the MIM units move. The locked ss_hot and ss_cold have high
  capacitors too, so the same holds there.
- **Late g charge.** In every corner but ss_cold_highv, x1 moves on in the p1 after a g step by
  0.2 to 0.9 % of the step (g5 late in the table), against 0.002 % or less for a Cs1 step. The
  same happens at tt (0.62 %), so it is not a failure of the crossings. Charge that reaches x1
  after the c2 bank has sampled it acts like settling error on g.
