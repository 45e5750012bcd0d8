# Cost of the model bench's block runs

Design runs of the model bench's decks at tt, on the extracted resonator core and the comparator
as they stood while the dither pairs were being sized (their first version), each run by hand
with the signoff header and netlist of a `signoff sim` model run. Times are wall seconds of one
ngspice run with one to three other simulations sharing the 8 cores, so they compare the decks
with each other, not with CI.

## Charge transfers (benches/model/transfer.sp, 4 kHz, 18 cycles after HOLD)

| Run | Phases | reltol | Time (s) | a | b | c | OTA gains (dB) |
|---|---|---|---|---|---|---|---|
| M1 | clock generator | 1e-5 | 174 | 0.249984 | 0.999736 | 1.999822 | 76.57, 74.93 |
| M2 | clock generator | 1e-4 | 97 | 0.249987 | 0.999738 | 1.999835 | 76.57, 74.93 |
| M3 | clock generator | 1e-3 (default) | 47 | 0.250029 | 0.999748 | 1.999838 | 76.57, 74.93 |
| M4 | bench sources, 1 ns edges, 20 ns gaps | 1e-4 | 42 | 0.249975 | 0.999919 | 1.999930 | 76.57, 74.93 |

The default tolerance moves c by 8e-6 (0.005 Hz of notch) and the gains by under 0.01 dB, so the
deck and the ota bench run at it. Phases from bench sources move b by 2e-4 and c by 5e-5: the
clock generator's own edges set the switches' charge, so the deck keeps the generator.

## Comparator thresholds (benches/model/comparator.sp)

| Run | Decisions a step, steps | Phases | reltol | Time (s) | Thresholds of codes 0 to 3 (mV) |
|---|---|---|---|---|---|
| M5 | 12, 9 | clock generator | 1e-5 | 316 | -18.26, -3.81, 3.81, 18.26 |
| M6 | 12, 9 | clock generator | 1e-4 | 181 | -18.46, -3.91, 3.91, 18.26 |
| M7 | 12, 9 | clock generator | 1e-3 | 87 | -49.9 to +49.9, in no order of the codes |
| M8 | 12, 9 | bench sources | 1e-4 | 50 | -17.09, -3.13, 3.13, 16.89 |
| M9 | 7, 8 | clock generator | 1e-4 | 100 | -18.55, -3.71, 3.71, 18.16 |

At the default tolerance the decisions near the threshold come out wrong. Bench sources shift
the levels by 6%, so the deck keeps the clock generator, and seven decisions a step (every code
after a 1, code 3 after a 0 for the hysteresis) at reltol 1e-4 is what it runs.

The deck that CI runs searches each of the five thresholds in a window of +-16 mV around its
code's level for a 9 mV unit, in six steps (0.5 mV), which took 48 to 62 s a run at tt in a
`signoff sim` model run before commit cc9a05d. The whole model bench, both clocks, took 3.8
minutes at tt in that run.
