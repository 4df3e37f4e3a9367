# bugnotchmodulator

bugnotchmodulator is a fully differential switched-capacitor bandpass sigma-delta modulator for
the IF strip of a software-defined radio receiver, on SKY130 with 1.8 V devices, MIM capacitors
and high-resistance poly. Clocked at 50 MHz, it digitizes a 200 kHz channel placed anywhere from
2 to 10 MHz into a five-level code, and a start-up calibrator tunes the notch of its noise
transfer function onto the channel.

The loop is one resonator, a forward-Euler and a backward-Euler integrator closed by the
switched-capacitor bank g, with feedforward from the input and both integrator outputs summed
passively at a five-level flash quantizer. A capacitive DAC feeds the quantizer's code back into
the first integrator.

```
            +--------------------------- g bank (-g x2) -----------------------+
            |                                                                  |
 INP/INN -->+--> Cs1 --> [ integrator_fe ] --x1--> c2 bank --> [ integrator_be ]--x2
   u        |     (+u)      ^     OTA 1     |        (+c2 x1)       OTA 2      |
            |               |               |                                  |
            |            DAC (-v)           |                                  |
            |               ^               v                                  v
            +---------------|-------> [ summer: u + x1 + a2 x2 ] <-------------+
                            |                     |  y
                            |                     v
                            +------ [ quantizer: ladder + 4 StrongARM ] --> D[3:0]
                                              ^
               phases (p1, p2, early and late copies, comparator clock)
               bias (10 uA into IBIAS)
```

## Results

RESULTS_TABLE

## Use

Two commands, from the project's root:

| command | what it does |
|---|---|
| `make loop` | runs the whole modulator on transistors at the typical corner for 300 clocks with a -6 dBFS tone at 5.078125 MHz and prints the tone error and the power |
| `make test` | runs the measurement tests (pytest) and then `signoff run` on every configuration in `signoff/` |

`make bench BENCH=ota CORNER=ss_cold` runs one bench at one corner.

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice and the SKY130 PDK under `$PDK_ROOT`. `signoff run` prints one verdict as its last line,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the
list of open items in `signoff/pending`, which CI prints. Python scripts use numpy and scipy, and
`.ci/run` installs them with matplotlib and pytest into a private environment.
