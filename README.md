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

This revision is the first cut of the whole circuit on transistors, proven at the typical
corner. The calibrator, the real-number model and the layout of the first integrator are not
built yet, and the corners are not closed.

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

Figures from schematic simulation, with estimated wire loads, made by `make test` (which runs
`signoff run signoff/modulator.toml`) at the corners named. Corners are tt (1.8 V, 27 C), ss_hot
(1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold (1.89 V, -40 C). Nothing is extracted from a
layout yet. Rows that are not met, or whose part is not built, are listed in `signoff/pending`.

| row | limit | result | corners run |
|---|---|---|---|
| loop_typical: -6 dBFS tone at 5.078125 MHz, whole loop, 300 clocks | within 1 dB | 0.16 dB (met) | tt |
| loop_corners: the same at every corner | within 1 dB | tt 0.16 dB, ff_cold 0.07 dB, **ss_hot 2.26 dB and ss_cold 5.73 dB (not met)** | all four |
| loop_small_tone: the same at -14 dBFS | within 1 dB | 0.23 dB (met) | tt |
| power, whole-loop run | at most 5.4 mW | 4.77 mW (met) | tt |
| ota_gain, worst of both integrators and the 2, 5 and 10 MHz codes | at least 60 dB | 69.4 dB at ss_hot (met) | all four |
| ota_phase_margin, integrating phase | at least 55 deg | 69.8 deg at ff_cold (met) | all four |
| ota_hold_phase_margin, holding phase | at least 55 deg | 57.1 deg at ss_cold (met) | all four |
| settling, first integrator, 0.5 V step to 0.5 % | at most 9 ns | 8.24 ns at ss_cold, 8.10 ns at ss_hot (met) | ss_hot, ss_cold |
| cm_settling, 100 mV common-mode step | at most 20 clocks | 9.2 at tt, 7.2 at ff_cold, **30.2 at ss_hot and ss_cold (not met)** | all four |
| cm_startup, after a 1 us supply ramp | at most 2000 ns | 609 ns at ff_cold (met) | all four |
| summer_negative_a2: summer weight at A2 = -4 | within 3 % | 0.04 % (met) | tt |
| testmode_ring: D[2] sign changes over 128 clocks at G = 49, C2 = 2 | within 2 of 25.6 | 25, off by 0.63 (met) | tt |
| notch_error at 2, 5 and 10 MHz, sndr_5mhz, model_agreement | | not built (model, calibrator) | |
| loop_calibrated | within 1 dB | not built (model, layout) | |
| calibrator and flow rows | | not built | |

## Use

Two commands, from the project's root:

| command | what it does |
|---|---|
| `make loop` | runs the whole modulator on transistors at the typical corner for 300 clocks with a -6 dBFS tone at 5.078125 MHz and prints the tone error and the power (about 48 minutes on one thread) |
| `make test` | runs the measurement tests (pytest) and then `signoff run` on every configuration in `signoff/` |

`make bench BENCH=ota CORNER=ss_cold` runs one bench at one corner, and `make testmode` counts
the test-mode ring over 1024 clocks (over two hours on one thread, so CI counts 128 clocks).
The design notes are in `doc/`: the datasheet, the design review and the design failures.

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice and the SKY130 PDK under `$PDK_ROOT`. `signoff run` prints one verdict as its last line,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the
list of open items in `signoff/pending`, which CI prints. Python scripts use numpy and scipy, and
`.ci/run` installs them with matplotlib and pytest into a private environment.
