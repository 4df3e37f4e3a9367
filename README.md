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

This revision closes the loop at all four corners on transistors, with the first integrator
drawn, extracted and simulated from its layout in every bench. The calibrator and the
real-number model are not built yet, and the rows that need them are open.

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

Corners are tt (1.8 V, 27 C), ss_hot (1.71 V, 85 C), ss_cold (1.71 V, -40 C) and ff_cold
(1.89 V, -40 C). Every figure below comes from one `make test` on a clean clone (which runs
`signoff run signoff/modulator.toml`), with the first integrator simulated from its extracted
layout (capacitance only) and every other cell as a schematic with estimated wire loads; signoff
prints these as "on the schematic" because the modulator as a whole is not drawn. Schematic
figures are named as such and come from `signoff sim` of the same bench at the same corner
with the first integrator's layout key taken out. Rows that are not met, or whose part is not built, are listed in
`signoff/pending`, which CI prints.

| row | limit | result | corners |
|---|---|---|---|
| loop_typical and loop_corners: -6 dBFS tone at 5.078125 MHz, 300 clocks | within 1 dB | 0.11 dB tt, 0.14 ss_hot, 0.13 ss_cold, 0.12 ff_cold (met) | all four |
| power, whole loop | at most 5.4 mW | 5.32 mW (met) | tt |
| loop_comparator_activity: comparators stuck over 256 clocks | none | none; all five levels used (met) | all four |
| loop_resonator: notch from the fitted poles | 4.5 to 5.5 MHz | 4.68 (ss_cold) to 4.98 MHz (tt) (met) | all four |
| loop_coefficients: worst fitted c1, g, c2, a1, a2, DAC level | within 2 % | **2.3 % tt, 2.3 % ss_hot, 13.7 % ss_cold (g 1.322 against 1.531), 2.6 % ff_cold (not met)** | all four |
| loop_thresholds: worst fitted threshold | within 10 % | 4.5 % ss_hot to 9.1 % ff_cold (met) | all four |
| dead_time_short and dead_time_long: p2d falling to p1e rising | 0.3 to 0.6 ns | 0.33 ns at ff_cold to 0.56 ns at ss_hot (met) | all four |
| ota_gain, worst of both integrators at the 2, 5 and 10 MHz codes | at least 60 dB | 68.0 dB at ss_hot (met) | all four |
| ota_phase_margin, integrating phase | at least 55 deg | 72.5 deg at ff_cold (met) | all four |
| ota_hold_phase_margin, holding phase | at least 55 deg | 60.9 deg at ss_cold (met) | all four |
| settling: first integrator, 0.5 V step to 0.5 % in the loop's own timing | at most 9 ns | 8.74 ns at ss_hot, 8.89 ns at ss_cold (met) | ss_hot, ss_cold |
| settle_p2_error: error left at the end of the real p2 | at most 0.15 % | **0.35 % ss_cold to 0.43 % ss_hot and tt (not met)** | all four |
| cm_settling: 100 mV common-mode step | at most 20 clocks | 5.7 to 8.7 clocks (met) | all four |
| cm_startup: after a 1 us supply ramp | at most 2000 ns | 160 ns at ss_cold; **no figure at tt, ss_hot and ff_cold, where x1 settles at 902 to 914 mV and x2 at 876 to 891 mV (not met)** | all four |
| ring_growth: test-mode ring after 1028 clocks | 0.3 to 1.5 times | 1.36 tt, 0.54 ss_hot, 0.62 ff_cold; **0.0004 ss_cold (not met)** | all four |
| testmode_ring: D[2] sign changes over 128 clocks | within 2 of 25.6 | 25 (met) | tt |
| quantizer_thresholds, all four comparators evaluating | within 10 % | 2.0 % ss_cold to 9.0 % ff_cold (met) | all four |
| comparator_offset, 30 fixed-seed samples | at most 5 mV sigma | 2.80 mV (met) | tt |
| ota1_offset, ota2_offset, 8 samples | at most 5 mV sigma | 0.90 and 1.50 mV (met) | tt |
| Cs1/Ci1, DAC units, c2 bits, summer weights, static thresholds, 8 samples | rows in `signoff/modulator.toml` | all met (DAC units 0.2516 to 0.2521 of Cs1) | tt |
| g bit ratios, 8 samples | 0.013 to 0.074 LSB by bit | g2 met; **g0, g1, g3, g4, g5 not met** (g5 -0.24 LSB) | tt |
| notch_error at 2, 5 and 10 MHz, sndr_5mhz, model_agreement, loop_calibrated, calibrator and flow rows | | not built (model, calibrator) | |

The first integrator alone (`signoff run signoff/integrator_fe.toml`) passes DRC, LVS and its
OTA gain row on the extracted cell, and its planted layout fault is caught.

## Use

Two commands, from the project's root:

| command | what it does |
|---|---|
| `make loop` | runs the whole modulator on transistors at the typical corner for 300 clocks with a -6 dBFS tone at 5.078125 MHz and prints the tone error, the power and the fitted loop coefficients (46 to 75 minutes of wall time a corner in CI with the first integrator extracted, while other runs shared the cores) |
| `make test` | runs the measurement tests (pytest) and then `signoff run` on every configuration in `signoff/` |

`make bench BENCH=ota CORNER=ss_cold` runs one bench at one corner, and `make testmode` counts
the test-mode ring over 1024 clocks (over two hours on one thread, so CI fits the ring over 64
clocks instead). `make layout` draws the first integrator into build/, and `make crossed` runs the
block benches at the crossed corners, outside CI.
The design notes are in `doc/`: the datasheet, the design review and the design failures.

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice and the SKY130 PDK under `$PDK_ROOT`. `signoff run` prints one verdict as its last line,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the
list of open items in `signoff/pending`, which CI prints. Python scripts use numpy and scipy, and
`.ci/run` installs them with matplotlib and pytest into a private environment.
