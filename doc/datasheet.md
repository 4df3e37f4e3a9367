# bugnotchmodulator datasheet

bugnotchmodulator converts a 200 kHz channel centred anywhere from 2 to 10 MHz into a five-level
code at 50 MHz. It is a fully differential switched-capacitor bandpass sigma-delta modulator with
one resonator. A forward-Euler and a backward-Euler integrator are closed by the binary bank g,
so the notch of the noise transfer function sits at fs/2pi acos((2 - c2 g)/2). The input and both
integrator outputs are summed passively at a five-level flash quantizer, and a capacitive DAC
feeds the code back into the first integrator. The a2 feedforward weight is chosen with g so that
the NTF is 1 - (2 - c2 g) z^-1 + z^-2 and the STF is 1.

This revision is a first cut on transistors at the typical corner. The real-number model, the
start-up calibrator and the layout of the first integrator are not built yet, so every figure
below comes from schematic simulation, and the rows that need the model are open.

## Pins

| pin | direction | function |
|---|---|---|
| VDD, VSS | supply | 1.71 to 1.89 V |
| CLK | input | 50 MHz clock; p1 while high, p2 while low |
| INP, INN | analog input | differential input about VCM; full scale is 1.0 V differential peak |
| VREFP, VREFN | reference | 1.4 V and 0.4 V from low-impedance buffers, decoupled on the board |
| VCM | reference | 0.9 V common mode |
| IBIAS | input | 10 uA into the pin |
| G[5:0] | logic | g = G/32, 1 to 63 |
| C2[3:0] | logic | c2 = C2/8, 1 to 15, static band code |
| A2[5:0] | logic | a2 = A2/8 in sign and magnitude: A2[5] high is negative, A2[4:0] the magnitude |
| TEST | logic | test mode: input and DAC bottom plates held at VCM, a2 bank idle, comparator 2 at zero |
| KICK | logic | in test mode, drives the DAC to +0.5 FS for the p2 of that clock |
| CLEAR | logic | shorts both integrating capacitors |
| D[3:0] | output | thermometer code, D[k] high when y is above threshold k |

D is latched at the start of p2 and holds until the next one. In the whole-loop runs at tt it
settles within 2.4 ns of CLK falling.

## Band codes

| target | C2 | G | A2 | A2[5:0] |
|---|---|---|---|---|
| 2 MHz | 1 | 16 | +31 | 011111 |
| 5 MHz | 2 | 49 | +20 | 010100 |
| 10 MHz | 6 | 59 | -4 | 100100 |

G is the nominal code. In use the calibrator will set G, and A2 from G and C2.

## Performance

The table of results is kept once, in the README, with the corners and the run that made each
figure. In short, at tt on the schematic the whole loop passes
a -6 dBFS tone at 5.078125 MHz within 0.16 dB and a -14 dBFS tone within 0.23 dB, and it draws
4.77 mW. The OTA rows and the first integrator's settling hold at every corner where they are
run. The whole-loop tone misses at the slow corners (2.26 dB at ss_hot, 5.73 dB at ss_cold), and
so does the common-mode settling.

![Whole-loop output spectrum at tt](loop_spectrum_tt.png)

The spectrum above is of the last 256 clocks of the ``loop`` bench at tt on the schematic, from
the run of `make test`. It was drawn by `python3 -m measure.plots BITSTREAM doc/loop_spectrum_tt.png`
from that run's bitstream. The resolution is 195 kHz a bin, so it shows the shaped noise around
the notch only coarsely.

The block benches at tt give 1.89 mW for each OTA, 0.25 mW for the bias cell, about 0.7 mW for
the phase generator with its estimated loads, and 0.09 mW for the four comparators and the
ladder. These come from separate benches, so they need not add up to the whole-loop figure.

## Test mode

With TEST high, CLEAR high for four clocks and KICK high for one, the resonator rings at
fs/2pi acos((2 - c2 g)/2) and D[2] changes sign twice a period. The count over 1024 clocks is
2 f0 1024/fs, 205 at the 5 MHz codes. Every top plate switches in test mode as in use, so the
first integrator's feedback factor, and with it its settling error, is the same in both modes.

On the schematic at tt (`make test`, bench ``ring``) the ring at G = 49 and C2 = 2 gives 25 sign
changes of D[2] over 128 clocks against 25.6 expected, a ring of 4.88 MHz at that resolution. The
1024-clock count (`make testmode`) takes over two hours on one thread and has not been run to
the end yet.

## Known limitations

- The quantizer thresholds sit about 1.4 times high with the real summer, because the summing
  node's common mode falls when the comparators evaluate while the ladder taps hold.
- After the kick the test-mode ring grows by about 0.09 % a clock where it should decay slowly.
- A 300-clock whole-loop run takes about 48 minutes on one thread, about ten times the plan's
  budget, because the modulator has about 900 MOSFETs.
