# Design runs of the comparator in the macro

Runs made on 2026-12-20 and 2026-12-21 while the comparator's kickback load, its benches' source
impedance, the in-macro threshold deck and the dither pairs were settled. The machine was shared
by other work (load 4 to 6), so CPU times compare decks only roughly. CPU is ngspice's user time.
The model decks were run through `marten.blocks.simulate` with the header and netlist of a
`signoff sim signoff/marten.toml model` run at the same corner, which hold the extracted core.

## In-macro threshold against the comparator deck

| Run | What | tt | ss | ff | CPU a run |
|---|---|---|---|---|---|
| B1 | in-macro deck on the comparator of commit 97253ee (no kickback load) | | above 46.1 mV | 49.7 to 50.7 mV | 109 to 116 s |
| K2 | first in-macro deck, a slow ramp of the input | kick 230 to 268 mV | | | 235 s |
| K11 | in-macro deck, final circuit, code 3 after a 0 | 29.35 mV | 28.83 mV | 30.13 mV | 155 to 178 s |
| K11 | comparator deck at the same corner, code 3 after a 0 | 29.50 mV | 29.25 mV | 30.75 mV | |
| K11 | common-mode dip of X2P and X2N at the decision | 56 mV | 44 mV | 72 mV | |
| G2 | K11's deck, earlier run | same thresholds | | | 182 to 223 s |
| G7 | reltol 1e-4 through the whole transient, ss | | 28.829 mV | | 306 s |
| G8 | maximum step tclk/200, ss | | 28.830 mV | | 298 s |

## Source impedance of the comparator deck (tt, dither of the first design)

| Kickback load | 10 kOhm and 1 pF | 10 kOhm alone | 100 kOhm and 0.5 pF | In the macro |
|---|---|---|---|---|
| two units a side | 23.75 mV | 28.75 mV | 25.5 mV | 25.54 mV |
| four units a side | 21.75 mV | 23.75 mV | 22.75 mV | 22.36 mV |

## Dither and the other rows on the final circuit

| Run | Bench | tt | ss | ff | Cost |
|---|---|---|---|---|---|
| K1 | model (commit 97253ee circuit), largest dither level | 0.03205 VREF | | | 7m25 CPU |
| K7 | model, largest dither level at 4 kHz | 0.03261 VREF | 0.03260 VREF | 0.03429 VREF | 7m16 to 7m41 CPU |
| K7 | model, largest dither level at 40 kHz | 0.0315 VREF | 0.0309 VREF | 0.0332 VREF | |
| K6 | clocks, comparator_decision | 10.17 ns | 15.80 ns | 7.69 ns | about 1 CPU-min |
| K6 | clocks, clock_errors | 0 | 0 | 0 | |
| K9 | clocks at the crossed corners | 8.63 ns at ss_cold_1v98 | 15.79 ns at ss_passives_low | 0 errors | |
| K10 | loop, lowest signal phase margin | 73.1 deg | 80.5 deg | 69.7 deg | 75 to 92 CPU s |
| K10 | loop, lowest CMFB phase margin | 75.1 deg | 73.9 deg | 75.7 deg | |
| K8 | comparator, ten samples at tt: offset at 3 sigma | -3.84 / +3.64 mV | | | 21.2 CPU-min |

The comparator deck alone at the crossed corners (84 and 88 CPU s) gave code 3 at 25.25 mV at
ss_cold_1v98, about 0.028 VREF, and about 0.032 VREF at ss_passives_low, with VREF taken as
0.897 V rather than measured.

## Dither variants at ss and ff

Code 3 with four kickback units a side and the comparator deck at 100 kOhm and 0.5 pF.

| Variant | ss | ff | ff/ss |
|---|---|---|---|
| 1.2/3.5 um pairs, one tap unit (the first design) | 18.75 mV | 25.75 mV | 1.37 |
| four tap units alone | 22.0 mV | 30.25 mV | 1.375 |
| L = 2 um | 20.25 mV | 30.25 mV | 1.49 |
| taps at +-50 mV with three times the width | 11.25 mV | 14.75 mV | 1.31 |
| wider enables alone | 21.25 mV | 28.25 mV | 1.33 |
| 2.4/7 um alone | 11.25 mV | 12.75 mV, codes uneven | 1.13 |
| 2.4/7 um, four tap units and wider enables | 27.0 mV | 28.75 mV | 1.065 |
| 2.7/7 um, four tap units and wider enables (built) | 29.25 mV | 30.75 mV | 1.05 |
