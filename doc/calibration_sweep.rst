Calibration sweep
=================

The calibrator was run in Verilator around the loop model with ratio errors injected into the
model's terms, and the normal-mode notch of the model at the calibrated G was compared with the
band's frequency. A calibration misses when it ends in ERROR or leaves the notch more than 75 kHz
from that frequency, which is the specification's limit for the notch after calibration.

Every other term is the typical corner's model term (block simulations at tt, nominal sample) as
stored with the calibrator's target table, so the sweep shows what the search does with ratio
errors and comparator offsets on top of the typical losses, settling residuals, noise and the
shift of g between test mode and normal mode. The other corners and the mismatch samples are
left to the model bench.

Each of these was varied, in every combination:

- the g bank, every bit scaled by -5, -3, 0, +3 and +5 %;
- the c2 bank, every bit scaled by the same steps;
- Ci1, by the same steps, which divides c1, the DAC units and every g bit;
- every comparator threshold, comparator 2's test-mode threshold included, shifted by -0.054, 0
  and +0.054 FS (3 sigma of the 2.8 mV comparator offset).

The target is the target table's entry for the band, the value the chip is given, since the
calibrator does not know the errors. The table holds the typical model's test-mode ring, read
the calibrator's way, at the g whose normal-mode notch is the wanted frequency, in half counts
(163 at 2 MHz, 409 at 5 MHz, 818 at 10 MHz). The notch before calibration is the one at the band
plan's nominal G.

Results
-------

===  ==  =========  ====  ======  ==================  =======================
MHz  C2  nominal G  runs  misses  worst before (kHz)  worst after, done (kHz)
===  ==  =========  ====  ======  ==================  =======================
2    1   16         375   0       157                 42.1
5    2   49         375   0       408                 34.5
10   6   59         375   51      907                 65.4
===  ==  =========  ====  ======  ==================  =======================

Misses
------

Every miss is at 10 MHz and ends in ERROR at G = 63, where the injected errors leave the product
of g and c2 too small for the target at the top of the g range (G = 59 leaves 6.8 % of g range
at 10 MHz). A run that ends in ERROR counts as a miss even where its notch lies within 75 kHz,
because the calibration reports failure. Errors are in percent and the offset in FS.

===  ==  ==  ===  ======  ==  =====  =================
MHz  g   c2  Ci1  offset  G   end    notch error (kHz)
===  ==  ==  ===  ======  ==  =====  =================
10   -5  -5  +0   -0.054  63  ERROR  -214.3
10   -5  -5  +0   +0.000  63  ERROR  -214.3
10   -5  -5  +0   +0.054  63  ERROR  -214.3
10   -5  -5  +3   -0.054  63  ERROR  -378.4
10   -5  -5  +3   +0.000  63  ERROR  -378.4
10   -5  -5  +3   +0.054  63  ERROR  -378.4
10   -5  -5  +5   -0.054  63  ERROR  -483.2
10   -5  -5  +5   +0.000  63  ERROR  -483.2
10   -5  -5  +5   +0.054  63  ERROR  -483.2
10   -5  -3  +0   -0.054  63  ERROR  -96.5
10   -5  -3  +0   +0.000  63  ERROR  -96.5
10   -5  -3  +0   +0.054  63  ERROR  -96.5
10   -5  -3  +3   -0.054  63  ERROR  -263.1
10   -5  -3  +3   +0.000  63  ERROR  -263.1
10   -5  -3  +3   +0.054  63  ERROR  -263.1
10   -5  -3  +5   -0.054  63  ERROR  -369.6
10   -5  -3  +5   +0.000  63  ERROR  -369.6
10   -5  -3  +5   +0.054  63  ERROR  -369.6
10   -5  +0  +3   -0.054  63  ERROR  -91.4
10   -5  +0  +3   +0.000  63  ERROR  -91.4
10   -5  +0  +3   +0.054  63  ERROR  -91.4
10   -5  +0  +5   -0.054  63  ERROR  -200.3
10   -5  +0  +5   +0.000  63  ERROR  -200.3
10   -5  +0  +5   +0.054  63  ERROR  -200.3
10   -3  -5  +0   -0.054  63  ERROR  -96.5
10   -3  -5  +0   +0.000  63  ERROR  -96.5
10   -3  -5  +0   +0.054  63  ERROR  -96.5
10   -3  -5  +3   -0.054  63  ERROR  -263.1
10   -3  -5  +3   +0.000  63  ERROR  -263.1
10   -3  -5  +3   +0.054  63  ERROR  -263.1
10   -3  -5  +5   -0.054  63  ERROR  -369.6
10   -3  -5  +5   +0.000  63  ERROR  -369.6
10   -3  -5  +5   +0.054  63  ERROR  -369.6
10   -3  -3  +3   -0.054  63  ERROR  -146.1
10   -3  -3  +3   +0.000  63  ERROR  -146.1
10   -3  -3  +3   +0.054  63  ERROR  -146.1
10   -3  -3  +5   -0.054  63  ERROR  -254.2
10   -3  -3  +5   +0.000  63  ERROR  -254.2
10   -3  -3  +5   +0.054  63  ERROR  -254.2
10   -3  +0  +5   -0.054  63  ERROR  -82.2
10   -3  +0  +5   +0.000  63  ERROR  -82.2
10   -3  +0  +5   +0.054  63  ERROR  -82.2
10   +0  -5  +3   -0.054  63  ERROR  -91.4
10   +0  -5  +3   +0.000  63  ERROR  -91.4
10   +0  -5  +3   +0.054  63  ERROR  -91.4
10   +0  -5  +5   -0.054  63  ERROR  -200.3
10   +0  -5  +5   +0.000  63  ERROR  -200.3
10   +0  -5  +5   +0.054  63  ERROR  -200.3
10   +0  -3  +5   -0.054  63  ERROR  -82.2
10   +0  -3  +5   +0.000  63  ERROR  -82.2
10   +0  -3  +5   +0.054  63  ERROR  -82.2
===  ==  ==  ===  ======  ==  =====  =================

The sweep is run by ``make calibration-sweep``, which rewrites this note.
