# bugnotchmodulator datasheet

bugnotchmodulator converts a 200 kHz channel centred anywhere from 2 to 10 MHz into a five-level
code at 50 MHz. It is a fully differential switched-capacitor bandpass sigma-delta modulator with
one resonator. A forward-Euler and a backward-Euler integrator are closed by the binary bank g,
so the notch of the noise transfer function sits at fs/2pi acos((2 - c2 g)/2). The input and both
integrator outputs are summed passively at a five-level flash quantizer, and a capacitive DAC
feeds the code back into the first integrator. The a2 feedforward weight is chosen with g so that
the NTF is 1 - (2 - c2 g) z^-1 + z^-2 and the STF is 1.

This revision closes the loop on transistors at all four corners, with the first integrator
drawn and extracted, and adds the start-up calibrator (RTL, routed on sky130hd) and a
real-number model of the loop built from block simulations at each corner and mismatch sample.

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
settled within 2.4 ns of CLK falling in the first cut; it has not been measured since.

## Band codes

| target | C2 | G | A2 | A2[5:0] |
|---|---|---|---|---|
| 2 MHz | 1 | 16 | +31 | 011111 |
| 5 MHz | 2 | 49 | +20 | 010100 |
| 10 MHz | 6 | 59 | -4 | 100100 |

G is the nominal code. In use the calibrator sets G, and A2 from G and C2.

## Calibrator

The calibrator (`rtl/calibrator.sv`, 1,045 cells and 9,619 um2 after synthesis on sky130hd) runs once after START. It holds TEST,
waits 128 clocks for the common-mode loops, and then tries each g bit from the MSB. A trial
asserts CLEAR for 4 clocks and KICK for 1, waits 4 clocks and counts the sign changes of D[2]
over 1024 clocks. The count is resolved to a quarter from the clocks before the first and after
the last sign change, and the bit is kept when that reading is at most twice the target. A window
with no sign change in its last 32 clocks is a dead ring. Noise on a decayed ring can keep D[2]
changing sign, so such a ring is not always seen as dead. A dead ring is repeated once, and a second dead
ring ends the search with ERROR, with G at the bits kept so far (1 where none was kept, since
G = 0 would not ring). After the last bit, G and G + 1 are compared and the closer is kept.
G is never measured past 63, and a target more than three counts (73 kHz) above the reading at
63 ends in ERROR. A2 follows from G and C2 by a 15-entry table, the integrators are cleared, TEST
is released and DONE is raised. A search takes about 6,344 clocks (127 us) without repeats.

| port | direction | function |
|---|---|---|
| clk, rst_n | input | the modulator's CLK, asynchronous reset |
| start | input | starts a calibration |
| d2 | input | D[2] of the modulator |
| c2[3:0] | input | the band code C2 |
| target[11:0] | input | the wanted count over 1024 clocks, in half counts |
| test, kick, clear | output | to the modulator's TEST, KICK and CLEAR |
| g[5:0], a2[5:0] | output | to G and A2 (A2 in sign and magnitude) |
| done, error | output | DONE after a search that ended on a code; ERROR after two dead rings or a target out of reach |

The flow (`make flow`, the stock OpenROAD flow on sky130hd at 50 MHz with a 5 % derate) gives
2.78 ns of setup slack at ss_n40C_1v60, 0.084 ns of hold slack at ff_n40C_1v95 and no routing
violation, in the `flow` bench of one clean-clone `make test`.

## Calibration targets

The target input is the typical model's test-mode ring, read the way the calibrator reads it, at
the g whose normal-mode notch is the wanted frequency, in half counts. `make target-table`
(`python3 -m model.targets`) writes the whole table from 2 to 10 MHz in 0.1 MHz steps into
`model/target_table.json`.

| notch | C2 | target | target[11:0] |
|---|---|---|---|
| 2 MHz | 1 | 163 | 0x0A3 |
| 5 MHz | 2 | 409 | 0x199 |
| 10 MHz | 6 | 818 | 0x332 |

## Model

The model (`model/loop_model.sv`, run in Verilator with the calibrator RTL) follows the loop
equations with each non-ideal term named after its cause:

    d1[n]    = c1 (u[n] - v[n]) - g x2[n]
    x1s[n+1] = l1 x1[n] + (1 - e1) d1[n] + n1[n]
    x1[n+1]  = x1s[n+1] + e1 d1[n]
    x2[n+1]  = l2 x2[n] + c2 x1s[n+1] + n2[n]
    y[n]     = u[n] + a1 x1[n] + a2 x2[n],   v[n] = Q5(y[n])

Every term is simulated at the corner and mismatch sample of the run, with the first integrator
extracted: the capacitor ratios as charge moved in the real phases (`benches/mismatch_fe.sp`,
`benches/mismatch_be.sp`, `benches/mismatch_summer.sp`), the four comparator offsets
(`benches/blocks/comparators.sp`), and l1, l2, e1 and g in each mode from 22 clocks of the whole
modulator (`benches/blocks/resonator.sp`), fitted at the phase ends. The radius and frequency
follow from these terms.

The noise injected at x1 and x2 each clock is a .noise estimate, since ngspice has no periodic
noise analysis (`benches/blocks/noise.sp`). Each integrator is held in its integrating phase at
DC, the OTA's input density at 5 MHz is taken as white and integrated through the closed loop's
gain to the output, and kT/C of the branches that sample onto each integrator is added at the
corner's temperature from the simulated ratios at G = 49 and C2 = 2. At tt this gives 589 uFS a
clock at x1 and 278 uFS at x2, or 81 uVrms in-band referred to the input, 38 uV of it kT/C.
Flicker noise is left out. The clip level of each integrator is the differential output at which
its OTA's incremental gain has fallen to half, from a ramp driven through the capacitive
feedback (`benches/blocks/swing.sp`): 0.81 FS on x1 and 0.78 FS on x2 at tt. The block
simulations take about 2.5 CPU-minutes a run.

## Calibration on the model

The table gives the distance of the model's normal-mode notch from the target before calibration
(at the band plan's nominal G) and after it, over the 6 fixed-seed mismatch samples of each corner.
Every figure comes from the model with its terms simulated at that corner and sample on the
extracted first integrator, in the `model` bench of one `signoff run signoff/modulator.toml` of
this revision (the run that `make test` makes). The limit after calibration is 75 kHz.

| corner | 2 MHz before | 2 MHz after | 5 MHz before | 5 MHz after | 10 MHz before | 10 MHz after | G at 10 MHz |
|---|---|---|---|---|---|---|---|
| tt | 2.9 to 7.9 kHz | 2.9 to 7.9 kHz | 8.6 to 28.4 kHz | 8.6 to 28.4 kHz | 2.5 to 58.4 kHz | 2.5 to 58.4 kHz | 59 |
| ss_hot | 14.8 to 32.6 kHz | 14.8 to 32.6 kHz | 30.3 to 78.6 kHz | 12.9 to 27.9 kHz | 77.4 to 168.1 kHz | 1.5 to 65.9 kHz in samples 1, 2, 4, 5 and 6; **85.1 kHz in sample 3 (fail)** | 60 |
| ss_cold | 70.8 to 117.3 kHz | **ERROR in samples 1 to 4 and 6; 502.8 kHz in sample 5 (DONE at G = 28) (fail)** | 139.7 to 257.7 kHz | **ERROR (fail)** | 299.4 to 559.1 kHz | **ERROR (fail)** | ERROR |
| ff_cold | 6.2 to 12.9 kHz | 6.2 to 12.9 kHz | 13.7 to 38.6 kHz | 13.7 to 38.6 kHz | 8.0 to 67.8 kHz | 8.0 to 67.8 kHz in samples 1 and 3 to 6; **ERROR in sample 2 (fail)** | 59, ERROR in sample 2 |

At tt the calibrator keeps the nominal codes in every band and sample. At ff_cold it keeps them
at 2 and 5 MHz, and at 10 MHz it keeps G = 59 in five samples and ends in ERROR in sample 2,
where the test-mode ring at the 10 MHz codes decays (see Test mode and Known limitations). At
ss_hot the g bank reads short: the calibration keeps G = 16 at 2 MHz, takes G = 50 at 5 MHz and
G = 60 at 10 MHz in every sample, where sample 3 fails at 85.1 kHz. At ss_cold the test-mode
ring decays (model radius 0.986 at the nominal sample). Five samples end in ERROR at 2 MHz, and
sample 5 shows what noise on the dead ring can do: D[2] kept changing sign, the 2 MHz calibration
ended DONE at G = 28, 502.8 kHz off, and the 5 MHz one then ended in ERROR. DONE does not prove a
tuned notch there. So the limit fails at ss_cold in every band, at ff_cold in one of six 10 MHz
calibrations and at ss_hot in one.

SNDR in 200 kHz around the calibrated notch with a -6 dBFS tone, from the same runs, is 66.4 to
68.2 dB at 5 MHz and 62.6 to 65.9 dB at 10 MHz at tt, and 65.4 to 67.7 dB at 5 MHz at ff_cold.
At ss_hot it is 63.3 to 65.7 dB at 5 MHz; at 10 MHz samples 1, 2 and 6 give 62.8, 63.4 and
63.6 dB, and samples 3, 4 and 5 fail at 58.7, 60.4 and 60.3 dB. At 10 MHz at ff_cold samples 1, 3,
4 and 6 give 65.6, 62.1, 65.4 and 63.1 dB, sample 5 fails at 59.5 dB (notch 67.8 kHz off), and
sample 2 gives no figure (ERROR). ss_cold gives no figure. The noise in these runs is the .noise estimate of
the Model section (611 to 635 uFS a clock at x1 over the tt samples), not a periodic noise analysis.

![Model spectrum at tt, calibrated 5 MHz notch](model_spectrum_tt.png)

The spectrum is the 65,536-clock run of the model at tt with the terms of the nominal sample,
drawn by `python3 -m model.plot` from the model_g_test run of a `make test` on the revision
before both OTAs' sinks moved onto the CMFB lines (the same bench that `make run` calls with
`signoff sim signoff/modulator.toml model --corner tt --samples 0`). That run gave 68.1 dB of
SNDR in the 200 kHz band, and the plot has not been redrawn; this revision's run of the same
bench gives 67.7 dB, and 65.6 dB at the calibrated 10 MHz notch.

## Performance

The table of results is kept once, in the README, with the corners and the run that made each
figure. In short, in one `signoff run signoff/modulator.toml` of this revision with the first
integrator extracted, the whole loop at the model's calibrated 5 MHz code passes a -6 dBFS tone
at 5.078125 MHz within 0.16 dB at every corner, uses all five levels and draws 5.34 mW at tt. The
normal-mode notch fitted to those runs lies 7.8 kHz (tt) and 6.3 kHz (ss_hot) above 5 MHz and
16.1 kHz under it at ff_cold.
At ss_cold the mismatch samples end in ERROR, but noise on the dead ring can keep D[2] changing
sign, so a calibration there can also end DONE far off target, and DONE does not prove a tuned
notch. The loop there runs the nominal codes, and its notch lies at 4.816 MHz. The OTA rows hold at
every corner, and the first integrator settles a 0.5 V step to 0.5 % of its settled value in
8.44 ns at ss_hot and 8.79 ns at ss_cold. After a 1 us supply ramp both integrators' output
common modes lie within 10 mV of VCM at the end of p2 at every corner (x1 890.9 mV at ff_cold to
907.0 mV at ss_hot, x2 898.8 to 906.5 mV; ``cmfb`` bench), which leaves x1 about 1 mV of margin
at ff_cold and 3 mV at ss_hot.

The fitted loop coefficients of those runs agree with the model's block-simulated terms at the
same corner within 2 % everywhere (largest difference: g, 1.97 % at ff_cold):

| corner | g, model / loop | c1, model / loop | l1, model / loop | l2, model / loop |
|---|---|---|---|---|
| tt (G 49) | 1.537 / 1.518 | 0.998 / 0.990 | 0.997 / 0.989 | 1.000 / 0.997 |
| ss_hot (G 50) | 1.533 / 1.518 | 0.990 / 0.987 | 0.985 / 0.984 | 1.002 / 1.000 |
| ss_cold (G 49) | 1.380 / 1.396 | 0.997 / 0.990 | 0.947 / 0.947 | 1.003 / 1.003 |
| ff_cold (G 49) | 1.550 / 1.520 | 0.993 / 0.989 | 0.994 / 0.988 | 1.000 / 1.000 |

The model's terms are those of the ``testmode`` bench (nominal sample), scaled to the loop's G at
ss_hot, and the loop's are those of the ``loop`` bench, both in the same run.

![Whole-loop output spectrum at tt](loop_spectrum_tt.png)

The spectrum above is of the last 256 clocks of the ``loop`` bench at tt on the schematic
(`signoff sim signoff/modulator.toml loop --corner tt`, before the last dead-time change). It
was drawn by `python3 -m measure.plots loop.txt doc/loop_spectrum_tt.png` from that run's
waveform table. The resolution is 195 kHz a bin, so it shows the shaped noise around the notch
only coarsely.

The block power figures of the first cut (1.89 mW an OTA) no longer hold: the first OTA draws
about 1.5 mA from the supply at tt (sources of 756 uA a side) and the second is the same cell at
0.45 of its size.

## Test mode

With TEST high, CLEAR high for four clocks and KICK high for one, the resonator rings at
fs/2pi acos((2 - c2 g)/2) and D[2] changes sign twice a period. The count over 1024 clocks is
2 f0 1024/fs, 205 at the 5 MHz codes. Every top plate switches in test mode as in use, so the
first integrator's feedback factor, and with it its settling error, is the same in both modes.

The ``testmode`` bench rings the transistors at G = 49 and C2 = 2 with the first integrator
extracted, and the model at the same codes, and fits both over the 64 clocks after the kick.

| corner | transistor ring | radius | after 1028 clocks | model ring | model radius | difference |
|---|---|---|---|---|---|---|
| tt | 5.0066 MHz | 1.00015 | 1.17 | 5.0048 MHz | 0.99990 | 0.036 % |
| ss_hot | 4.9620 MHz | 0.99857 | 0.23 | 4.9584 MHz | 0.99817 | 0.073 % |
| ss_cold | 4.8626 MHz | 0.99125 | 0.00012 | 4.8437 MHz | 0.98626 | 0.388 % |
| ff_cold | 5.0034 MHz | 0.99922 | 0.45 | 5.0014 MHz | 0.99886 | 0.038 % |

The ``testmode_10mhz`` bench does the same at the 10 MHz codes, G = 59 and C2 = 6, where c2 g
is 1.38 against 0.38 and a share of the step that arrives late moves the radius about four
times as far (`signoff sim signoff/modulator.toml testmode_10mhz --corner CORNER`, extracted
first integrator):

| corner | transistor ring | radius | after 1028 clocks | model ring | model radius | difference |
|---|---|---|---|---|---|---|
| tt | 9.9732 MHz | 1.00062 | 1.90 | 9.9978 MHz | 1.00039 | 0.25 % |
| ss_hot | 9.7910 MHz | 0.99793 | 0.12 | 9.8963 MHz | 0.99869 | 1.08 % |
| ss_cold | 9.6482 MHz | 0.96623 | 4.6e-16 | 9.6512 MHz | 0.98557 | 0.03 % |
| ff_cold | 9.9833 MHz | 0.99813 | 0.15 | 9.9995 MHz | 0.99770 | 0.16 % |

No corner keeps the ring within 0.3 to 1.5 times its start over the count there, and at ss_hot
the model's ring lies 1.08 % above the transistors', so the terms taken at the 5 MHz codes do
not carry to the top of the band at that corner.

At tt the transistor ring's count of sign changes of D[2] over 128 clocks lies 0.63 from the
25.6 expected.
The 1024-clock count (`make testmode`) takes over two hours on one thread and has not been run
to the end.

## Known limitations

- At ss_cold the g bank's reset in p1 runs with a 2.5 ns time constant and leaves about 4 % of
  the previous clock's x2 on its plates. The test-mode ring decays (radius 0.99125 on
  transistors at G = 49, C2 = 2), and the loop at the nominal 5 MHz codes puts its normal-mode
  notch at 4.816 MHz, 184 kHz low. At ss_cold the mismatch samples end in ERROR, except that in
  sample 5 noise on the dead ring kept D[2] changing sign and the 2 MHz calibration ended DONE
  at G = 28, 502.8 kHz off target: DONE does not prove a tuned notch there. The fix is inside the drawn first integrator
  and is not built yet.
- The first integrator leaves 0.36 % (ss_hot) and 0.43 % (ss_cold) of a 0.5 V step at the end of
  p2 on the extracted cell, against the 0.15 % that the ring needs (0.06 and 0.05 % at tt and
  ff_cold). The crossed corners have not been rerun since it was redrawn.
- At ss_hot x1 loses about 0.56 % a clock in test mode. The settling error used to make up for
  it, and with the step settled the test-mode ring keeps only 0.23 of its start after 1028
  clocks. The cause is not separated.
- The summing nodes of the drawn first integrator couple about 2.4 fF (at G = 59) to the g
  bank's bottom-plate wiring. That charge enters with g x2 in p2 and leaves in p1 after the c2
  bank has sampled x1, which acts as a share of the step arriving late with the wrong sign (the
  model's e1 in test mode is -0.39 % at ff_cold). At ff_cold, where the step settles fully,
  nothing offsets it, so the ring at the 10 MHz codes decays to 0.15 of its start over the
  count, and one of six 10 MHz calibrations ends in ERROR. At tt charge from the bank's top-plate
  switches on the p2 edge offsets it, and the ring there grows to 1.90. Screening the summing nodes restored the ff_cold calibrations but raised the 5 MHz
  ring at tt to 1.56, over its 1.5 bound, so it is not built.
- At ss_hot the g bank reads about 3 % short and x1 loses 1.5 % a clock in normal mode, so the
  10 MHz calibration needs G = 60 and the model's SNDR at 10 MHz falls to 58.7 dB in the worst
  sample. The first OTA's clip level there is 0.55 to 0.58 FS, against 0.78 to 0.81 FS at tt.
- The g bits of the drawn bank miss their ratio rows, because their routes couple to the shared
  top plates by amounts that do not scale with the bit.
- The model's noise is a .noise estimate without flicker noise, since ngspice has no periodic
  noise analysis.
