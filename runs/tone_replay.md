# Design runs of the tone bench's replay

Runs made on 2026-12-21 while the tone bench's forced replay and its glitch count were written,
each with `signoff sim signoff/marten.toml BENCH --samples 0 --out build/work/lead/RUN` unless
said. The machine was shared by other work (load 4 to 7). CPU is the command's user time.

| Run | Command | Circuits | Figures |
|---|---|---|---|
| A1 | tone at tt | comparator with two kickback units a side and the first dither | bit_errors 10, decision_error_mv 26.7 with the input in units of the nominal reference and sampled on the 1 us grid; 40 BIT edges outside the decision windows; 26.8 CPU-min |
| A2 | tone at tt, x2 and P1E saved at every time point | comparator and vcm as committed in c38ba5c | bit_errors 3, decision_error_mv 3.77, x2_error_mv 0.74 (0.26 rms), 41 BIT edges outside the decision windows and none unresolved, amp_error_db 0.0249, model_difference_db 0.0137; 31.1 CPU-min |
| A3 | tone at its rows' corners and samples, `-j 5` | as A2 | see below |
| A4 | model at tt | as A2 | snr_db 49.80 (band tones 52.44, tones at f0 49.80), snr_fast_db 70.49, notch_offset_hz -0.52, dither_vref 0.0326, macro_threshold_error_mv -0.15; 9.8 CPU-min |
| A5 | notch at tt, ss and ff, `-j 3` | as A2 | notch_offset_hz -0.520, -0.508 and -0.429 (-0.155, -0.037 and -0.124 with ideal OTAs) |

In run A2 the comparator's input x2, read at the last time point before P2 starts to rise, lies
0.19 mV below x2 where P1E fell, with 0.03 mV of scatter, so the model's x2 is what the
comparator sees. The three cycles that differ put the threshold of code 3 after a -1 above
32.8 mV (29.5 mV on the comparator deck), of code 2 after a -1 above 11.1 mV (10.0 mV) and of
code 2 after a +1 below 5.9 mV (9.75 mV). A run of the in-macro deck with the DAC held at y = -1 in
place of +1 gave 29.33 mV against 29.35 mV, so the DAC's level alone does not shift it.

Run A3 at ss failed the tone bench's DAC check in 3 cycles (first in cycle 100), and at ff gave
bit_errors 3, decision_error_mv 69.0, x2_error_mv 1.45, amp_error_db 0.0171 and no glitches. The
whole set of six runs took 178 CPU-minutes with five at a time, 55 minutes of wall time.

Run A3, mismatch samples at tt:

| Sample | amp_error_db | model_difference_db | bit_errors | decision_error_mv | x2_error_mv | bit_glitches |
|---|---|---|---|---|---|---|
| 1 | 0.0128 | 0.0241 | 5 | 33.9 | 16.5 | 0 |
| 2 | 0.0574 | 0.0324 | 30 | 139.0 | 15.1 | 34 |
| 3 | 0.0442 | 0.0554 | 46 | 356.0 | 8.3 | 102, of which 7 windows without a decision |

In sample 3 the StrongARM rested with both outputs at 0.68 V through the whole P2 in 7 cycles,
with 16 to 18 mV at its inputs. In the first of them the simulator took one step of 31 ns from
before P2 started to rise to where it stood at 1.24 V.

At ff the cycle with 69 mV of decision error had x2 at 78 mV against a threshold of 10.25 mV
(code 2, after a +1), and OUTN fell 1.2 ns after a single step of 2.3 ns that took P2 from 0 to
0.95 V, so the comparator decided -1 with 68 mV the other way.

## The deck's step control at ss

At ss the SR latch changed state early in P1, 2.7 to 4.3 us after the rising CLK edge, with SP,
SN and HOLD low, and the DAC latch, transparent in P1, passed the new state on. In run R5 of the
stress work (runs/stress.md), whose probe saved the latch's nodes, L rose from 0 to 1.38 V within
one step of 4.3 ns with nothing driving it. Decks that differ from the tone bench in their step
control only, on the circuits of run A2, each a copy of the deck named as a bench of a throwaway
configuration that included signoff/marten.toml:

| Run | Change to benches/tone.sp | Corner | Result |
|---|---|---|---|
| A6 | maximum step 5 us | ss | DAC check failed in 2 cycles, first in cycle 48 |
| A7 | maximum step 1 us | ss | DAC check failed in 3 cycles, first in cycle 48 |
| A7 | maximum step 1 us | tt | 39 BIT edges outside the decision windows, decision_error_mv 3.77, x2_error_mv 0.87 |
| A8 | maximum step 1 us and a time point every 1 ns from 30 to 90 ns after each falling CLK edge | tt | no BIT edges outside the decision windows, bit_errors 0, decision_error_mv 0, x2_error_mv 1.31, all 224 decisions of the free replay equal to the run's; 2504 s of transient analysis against 1698 s for run A3's deck at tt, started within an hour of each other |

The tone deck now has run A8's step control, and the comparator's SR latch carries 200 fF on
each of its nodes.

## Run A9: the deck and circuits as committed

`signoff sim signoff/marten.toml tone --corner tt -j 4`, `--corner ss --samples 0` and `--corner ff
--samples 0`, started together on 2026-12-21 at 03:33 with the tone deck of run A8 and 200 fF on
each node of the comparator's SR latch, beside other work (load about 10 on 8 cores).

| Run | amp_error_db | bit_errors | decision_error_mv | x2_error_mv | bit_glitches | Transient analysis |
|---|---|---|---|---|---|---|
| tt | 0.0112 | 0 | 0 | 1.30 | 0 | 2452 s |
| ss | 0.0251 | 2 | 5.21 | 16.52 | 0 | 2441 s |
| ff | 0.0048 | 1 | 0.23 | 1.16 | 0 | 2419 s |
| tt, sample 1 | 0.0146 | 1 | 2.36 | 16.48 | 0 | 2538 s |
| tt, sample 2 | 0.0021 | 3 | 12.54 | 15.05 | 0 | 2404 s |
| tt, sample 3 | 0.0112 | 0 | 0 | 4.82 | 0 | 2455 s |

The DAC check passed in every run, at ss too. The clocks bench on the same circuits gave a
decision time of 20.0, 35.7 and 13.9 ns at tt, ss and ff, against 10.2, 15.8 and 7.7 ns without
the latch's load (run K6).
