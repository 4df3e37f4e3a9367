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
(1.89 V, -40 C). Each figure comes from `signoff sim signoff/modulator.toml BENCH --corner
CORNER`, the same deck that `make test` runs through `signoff run`. "Schematic" means every cell
as a schematic with estimated wire loads; "extracted" means the first integrator simulated from
its extracted layout (capacitance only) and the other cells as schematics. Rows that are not
met, or whose part is not built, are listed in `signoff/pending`, which CI prints.

| row | limit | result | source, corners |
|---|---|---|---|
| loop_typical and loop_corners: -6 dBFS tone at 5.078125 MHz, 300 clocks | within 1 dB | 0.012 dB tt, 0.048 ss_hot, 0.021 ss_cold, 0.044 ff_cold (met) | schematic, all four |
| power, whole loop | at most 5.4 mW | 4.91 mW (met) | schematic, tt |
| loop_comparator_activity: comparators stuck over 256 clocks | none | none at any corner; all five levels used (met) | schematic, all four |
| loop_resonator: notch from the fitted poles | 4.5 to 5.5 MHz | 4.89 (ss_cold) to 5.06 MHz (ss_hot) (met) | schematic, all four |
| loop_coefficients: worst fitted c1, g, c2, a1, a2, DAC level | within 2 % | 1.8 % tt, 1.7 % ss_hot, **2.6 % ff_cold and 5.7 % ss_cold (not met)** | schematic, all four |
| loop_thresholds: worst fitted threshold | within 10 % | 3.5 % tt, 4.5 % ss_hot, 4.7 % ss_cold, **12.2 % ff_cold (not met)** | schematic, all four |
| dead_time_short and dead_time_long: p2d falling to p1e rising | 0.3 to 0.6 ns | 0.32 at ff_cold to 0.57 ns at ss_hot (met) | extracted, ff_cold and ss_hot, 20-clock runs of the loop deck |
| ota_gain, worst of both integrators at the 2, 5 and 10 MHz codes | at least 60 dB | 67.2 dB at ss_hot (met) | schematic, all four; 70.2 dB extracted at tt |
| ota_phase_margin, integrating phase | at least 55 deg | 72.7 deg at ff_cold (met) | schematic, all four; 75.4 extracted at tt |
| ota_hold_phase_margin, holding phase | at least 55 deg | 55.9 deg at ss_cold (met) | schematic, all four; 67.6 extracted at tt |
| settling: first integrator, 0.5 V step to 0.5 % in the loop's own timing | at most 9 ns | **9.13 ns at ss_hot and 9.18 ns at ss_cold (not met)**; 8.95 ns at both on the schematic | extracted, ss_hot and ss_cold |
| settle_p2_error: error left at the end of the real p2 | at most 0.15 % | **0.90 % at ss_hot, 0.66 % at ss_cold (not met)**; 0.39 % on the schematic | extracted, ss_hot and ss_cold |
| ring_growth: test-mode ring after 1028 clocks | 0.3 to 1.5 times | **3.5 at tt (radius 1.0012), 0.013 at ss_cold (radius 0.9958) (not met)** | schematic, tt and ss_cold |
| testmode_ring: D[2] sign changes over 128 clocks | within 2 of 25.6 | 25 (met) | schematic, tt |
| quantizer_thresholds, all four comparators evaluating | within 10 % | 3.0 % tt, 2.0 % ss_cold (met) | schematic |
| comparator_offset, 30 fixed-seed samples | at most 5 mV sigma | 2.80 mV (met) | schematic, tt |
| ota1_offset, ota2_offset, 8 samples | at most 5 mV sigma | 2.33 and 2.15 mV (met) | schematic, tt |
| capacitor ratios (Cs1/Ci1, c2 bits, DAC units, summer weights, thresholds) | rows in `signoff/modulator.toml` | all met on the schematic; the g bits miss on the extracted cell | schematic and extracted, tt |
| notch_error at 2, 5 and 10 MHz, sndr_5mhz, model_agreement, loop_calibrated, calibrator and flow rows | | not built (model, calibrator) | |

The whole-loop figures come from runs made before the last change to the phase generator's
dead-time delay and before the first integrator's layout was merged; `signoff run` repeats them
on the extracted first integrator at every corner.

## Use

Two commands, from the project's root:

| command | what it does |
|---|---|
| `make loop` | runs the whole modulator on transistors at the typical corner for 300 clocks with a -6 dBFS tone at 5.078125 MHz and prints the tone error, the power and the fitted loop coefficients (about 35 minutes on one thread) |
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
