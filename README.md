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

A start-up calibrator (SystemVerilog, routed on sky130hd) kicks the resonator in test mode,
counts the sign changes of the middle comparator over 1024 clocks and searches for the g code
whose count matches a target. A real-number model of the loop, run in Verilator with the
calibrator RTL, takes its terms from block simulations at each corner and mismatch sample and
carries the calibration and the long spectra.

This revision runs the whole loop on transistors at all four corners at the model's calibrated
code, with the first integrator drawn, extracted and simulated from its layout in every bench.
The slow-cold corner is still open: the g bank's reset in p1 is too slow there and the test-mode
ring decays. At ss_cold the mismatch samples end in ERROR, but noise on the dead ring can keep
D[2] changing sign, so a calibration there can also end DONE far off target, and DONE does not
prove a tuned notch. Since the first integrator settles within p2,
the test-mode ring also decays at ss_hot. At ff_cold the summing nodes' wiring coupling to the g
bank's bottom plates, which nothing offsets there, makes the ring at the 10 MHz codes decay, so
one of six 10 MHz calibrations there ends in ERROR.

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
(1.89 V, -40 C). Every figure below comes from one `signoff run signoff/modulator.toml` of this
revision, the run that `make test` makes. Transistor figures simulate the first integrator from its
extracted layout (capacitance only) and every other cell as a schematic with estimated wire
loads, which signoff prints as "on the schematic" because the modulator as a whole is not drawn.
Model figures come from the real-number model with its terms simulated on the same netlists at
that corner and sample. Rows that are not met, or whose part is not built, are listed in
`signoff/pending`, which CI prints.

| row | limit | result | source, corners |
|---|---|---|---|
| loop_typical, loop_corners: -6 dBFS tone at 5.078125 MHz, 300 clocks | within 1 dB | 0.114 dB tt, 0.143 ss_hot, 0.155 ss_cold, 0.098 ff_cold (met) | transistors, all four |
| loop_calibrated: the same at the model's calibrated G and A2 | within 1 dB | 0.114 dB tt (G 49), 0.143 ss_hot (G 50), 0.098 ff_cold (G 49); **no figure at ss_cold, where the calibration ends in ERROR** | transistors, all four |
| loop_notch: normal-mode notch at the calibrated code | within 75 kHz of 5 MHz | +7.8 kHz tt, +6.3 ss_hot, -16.1 ff_cold; **no figure at ss_cold** (4.816 MHz at the nominal code) | transistors, all four |
| power, whole loop | at most 5.4 mW | 5.34 mW (met) | transistors, tt |
| loop_comparator_activity, loop_thresholds | none stuck, within 10 % | none stuck; 3.2 % tt to 9.4 % ff_cold (met) | transistors, all four |
| loop_resonator: notch from the fitted poles | 4.5 to 5.5 MHz | 4.816 (ss_cold) to 5.008 MHz (tt) (met) | transistors, all four |
| loop_coefficients: worst fitted c1, g, c2, a1, a2, DAC level | within 2 % | 1.75 % tt; **2.85 % ss_hot (g short, absorbed by the calibration), 8.81 % ss_cold (g bank reset), 2.26 % ff_cold** | transistors, all four |
| dead_time_short, dead_time_long | 0.3 to 0.6 ns | 0.328 ns ff_cold to 0.577 ns ss_hot (met) | transistors, all four |
| model_agreement: test-mode ring frequency, model against transistors | within 0.5 % | 0.036 % tt, 0.073 ss_hot, 0.388 ss_cold, 0.038 ff_cold (met) | both, all four |
| ring_growth: test-mode ring after 1028 clocks | 0.3 to 1.5 times | 1.17 tt, 0.45 ff_cold; **0.23 ss_hot, 0.00012 ss_cold** | transistors, all four |
| ring_growth_10mhz: the same at G = 59, C2 = 6 | 0.3 to 1.5 times | **1.90 tt, 0.12 ss_hot, 4.6e-16 ss_cold, 0.15 ff_cold** | transistors, all four |
| model_agreement_10mhz: the ring's frequency at G = 59, C2 = 6 | within 0.5 % | 0.25 % tt, 0.03 ss_cold, 0.16 ff_cold; **1.08 % ss_hot** | both, all four |
| testmode_ring: D[2] sign changes over 128 clocks | within 2 of 25.6 | 0.63 counts off (met) | transistors, tt |
| notch_error_2mhz, _5mhz, _10mhz: notch after calibration | within 75 kHz | worst 7.9, 28.4, 58.4 kHz tt; 32.6, 27.9, **85.1** ss_hot; 12.9, 38.6, 67.8 and **ERROR in 1 sample** ff_cold; **ERROR at ss_cold, or 502.8 kHz (DONE at G = 28) at 2 MHz in 1 sample** | model, 6 samples a corner |
| sndr_5mhz: 200 kHz around the calibrated 5 MHz notch, -6 dBFS | at least 62 dB (stretch 66) | 66.4 dB tt, 63.3 ss_hot, 65.4 ff_cold worst; **no figure at ss_cold** | model, 6 samples a corner |
| sndr_10mhz: the same at 10 MHz | at least 62 dB | 62.6 dB tt worst; **58.7 ss_hot, 59.5 ff_cold, no figure at ss_cold and 1 ff_cold sample** | model, 6 samples a corner |
| calibrated_g_10mhz | at most 61 | 59 tt, 60 ss_hot, 59 ff_cold; **ERROR at ss_cold and 1 ff_cold sample** | model, 6 samples a corner |
| model_g_test: test-mode g at G = 49 | within 2 % | -0.13 % (met) | model, tt |
| ota_gain, worst of both integrators at the 2, 5 and 10 MHz codes | at least 60 dB | 67.1 dB at ss_hot (met) | transistors, all four |
| ota_phase_margin, ota_hold_phase_margin | at least 55 deg | 63.4 deg at ff_cold, 59.3 deg at ss_cold (met) | transistors, all four |
| settling: first integrator, 0.5 V step to 0.5 % of its settled value | at most 9 ns | 8.44 ns ss_hot, 8.79 ns ss_cold (met) | transistors, ss_hot and ss_cold |
| settle_p2_error: error left at the end of the real p2 | at most 0.15 % | 0.063 % tt, 0.054 % ff_cold; **0.36 % ss_hot, 0.43 % ss_cold** | transistors, all four |
| cm_settling: 100 mV common-mode step | at most 20 clocks | 2.7 to 3.7 clocks (met) | transistors, all four |
| cm_startup: after a 1 us supply ramp | at most 2000 ns | 0 ns tt and ff_cold, 19.8 ss_hot, 119.8 ss_cold; x1 settles at 890.9 to 907.0 mV, x2 at 898.8 to 906.5 (met) | transistors, all four |
| quantizer_thresholds, all four comparators evaluating | within 10 % | 2.0 % ss_cold to 9.0 % ff_cold (met) | transistors, all four |
| comparator_offset (30 samples), ota1_offset, ota2_offset (8 samples) | at most 5 mV sigma | 2.80, 0.84 and 1.76 mV (met) | transistors, tt |
| Cs1/Ci1, DAC units, c2 bits, summer weights, static thresholds, 8 samples | rows in `signoff/modulator.toml` | all met (DAC units 0.2518 to 0.2519 of Cs1) | transistors, tt |
| g bit ratios, 8 samples | 0.013 to 0.074 LSB by bit | g2 met; **g0, g1, g3, g4, g5 not met** (g5 -0.197 LSB) | transistors, tt |
| calibrator_bench, calibrator_reset | no failure, no unknown output | 0 failures over 29 cases, 0 unknown outputs (met) | RTL around the model |
| flow_setup_slack, flow_hold_slack, flow_violations | at least 0 ns, none | 2.78 ns, 0.084 ns, 0 violations (met) | routed calibrator, sky130hd |

The planted faults of the modulator (a c2 unit transposed, a calibrator bit kept on a strict
comparison, g bit 4's plates tied to bit 3 in the drawn array) are caught in that run. The
model's noise is a .noise estimate (81 uVrms in-band at tt, input referred), stated as such.

The first integrator alone (`signoff run signoff/integrator_fe.toml`) passes DRC, LVS and its
OTA gain row on the extracted cell, and its planted layout fault (a hold switch on the wrong
plate) is caught.

## Use

Two commands, from the project's root:

| command | what it does |
|---|---|
| `make` | runs the model at the typical corner: the block simulations on the extracted first integrator, the calibration at 2, 5 and 10 MHz with the calibrator RTL, the notch error before and after it, SNDR at 5 and 10 MHz, and the 5 MHz spectrum as `build/model_spectrum_tt.png` (about 3 minutes on one thread) |
| `make test` | runs the measurement tests (pytest) and then `signoff run` on every configuration in `signoff/` |

`make loop` runs the whole modulator on transistors for 300 clocks at the model's calibrated
5 MHz code (about 17 minutes on one thread), and `make loop-nominal` the same at the nominal
codes. `make bench BENCH=testmode CORNER=ss_cold` runs one bench at one corner, and `make
testmode` counts the test-mode ring over 1024 clocks on transistors (over two hours on one
thread). `make flow` routes the calibrator, `make calibration-sweep` runs the calibrator on the
model against injected ratio errors, and `make target-table` writes the calibrator's targets.
`make layout` draws the first integrator into build/, and `make crossed` runs the block benches
at the crossed corners, outside CI. The design notes are in `doc/`: the datasheet, the design
review, the design failures, the crossed corners and the calibration sweep.

The project needs `signoff`, the sign-off command installed on this machine, together with
ngspice, Verilator, Icarus Verilog, Yosys, OpenROAD with its flow scripts under `$FLOW_HOME`,
Magic and the SKY130 PDK under `$PDK_ROOT`. `signoff run` prints one verdict as its last line,
and only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failing item is on the
list of open items in `signoff/pending`, which CI prints. Python scripts use numpy and scipy, and
`.ci/run` installs them with matplotlib and pytest into a private environment.
