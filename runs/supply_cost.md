# Cost of the supply run

The supply bench gives the macro's whole VDD current while it converts a
-6 dBFS tone near f0 after READY, with a 4 kHz clock (idd_ua) and with a
40 kHz clock (idd_fast_ua). Every sequencer cell is a transistor, so the
logic's own current is in both figures. The deck simulates the 32 cycles
to READY once: the macro converts at 4 kHz from power-up, and 38 cycles
after the start the clock changes to 40 kHz without a new power-down. The
tone moves to 10053 Hz at its last zero crossing before the change. Each
figure is the average over one period of the tone (four clock cycles),
from the cycle after READY at 4 kHz and from the third cycle after the
change at 40 kHz. READY must rise before the first average, or the run
fails. The deck before it ran two transients of 42.25 cycles from
power-up, one at each clock, and averaged over six cycles from the third
after READY.

Cost is CPU time (user plus system) under `/usr/bin/time -v`, compared
between decks started together on one machine. The circuits were being
changed by other work at the same time, so each run names the state of
circuits/ that it used.

## Runs S5 and S6: the deck of commit e7f77f1 against the one-run deck

Both commands were started together on 2026-12-21 at 00:58 on the 8-core
machine, which other work loaded to about 6:

- old (S5): `signoff sim build/work/supply/old.toml supply_old --corner tt
  --samples 0 --out build/work/supply/S5`, where old.toml, outside the
  project, includes signoff/marten.toml and names a copy of the supply deck
  of commit e7f77f1 as the bench supply_old;
- new (S6): `signoff sim signoff/marten.toml supply --corner tt --samples 0
  --out build/work/supply/S6`.

Both used the working tree's circuits at 00:58, which differed from commit
e7f77f1 in comparator.spice (four 0.5 pF MIM units a side on the
comparator's inputs) and vcm.spice (four MIM units on each dither tap in
place of one). Neither change was committed then.

| Run | Deck | Clock cycles simulated | CPU | Wall | idd_ua | idd_fast_ua |
|---|---|---|---|---|---|---|
| S5 | old | 2 x 42.25 | 1402.2 s | 23:35 | 11.37629 | 11.64118 |
| S6 | new | 38 + 6.75 | 846.8 s | 14:21 | 11.37733 | 11.63611 |

The new deck costs 0.60 of the old. The two shared the machine for the new
deck's whole run. The old deck ran its last 9 minutes without it, which
favours the old figure. The 4 kHz figure of the new deck is 0.001 uA above
the old and the 40 kHz figure 0.005 uA below it. Both differences are
within 0.05 uA (0.4%), which is taken here as agreement because single
cycles at 40 kHz scatter by about 0.03 uA about their mean (run S4). No
current is counted twice in either deck.

## Run S9: the final deck

The deck of run S6 was then given a second check that makes the run fail
instead of measuring the wrong state: the fast clock must reach its sixth
rising edge before the 40 kHz average ends, and the deck prints the clock
that it measured as fast_clock_khz. The check does not change the
simulation. Run S9, `signoff sim signoff/marten.toml supply --corner tt
--samples 0 --out build/work/supply/S9`, started on
2026-12-21 at 01:41 on the circuits of runs S5 and S6 (their comments
since edited), gave the figures of run S6 to every printed digit. The
deck has since changed in one comment only.

| Run | CPU | Wall | idd_ua | idd_fast_ua | ready_cycles | fast_clock_khz |
|---|---|---|---|---|---|---|
| S9 | 816.4 s | 13:35 | 11.37733 | 11.63611 | 32.5 | 40 |

## Runs S7 and S8: ss and ff

The new deck at the other two sign-off corners, for the datasheet. The
supply rows are judged at tt only. Run S7 started on 2026-12-21 at 01:21
on the circuits of runs S5 and S6, and run S8 at 01:28 on the same
netlists with edited comments.

| Run | Corner | CPU | Wall | idd_ua | idd_fast_ua |
|---|---|---|---|---|---|
| S7 | ss, 1.62 V, -40 C | 826.5 s | 13:47 | 7.90150 | 8.12718 |
| S8 | ff, 1.98 V, 105 C | 712.1 s | 11:52 | 16.10212 | 16.43020 |

## Run S4: where the average settles

Run S4, `signoff sim build/work/supply/old.toml supply_diag --corner tt
--samples 0 --out build/work/supply/S4`, started on 2026-12-21 at 00:35 on
the circuits of runs S5 and S6. Its deck was the one-run deck with the
change after 42 cycles and 16 cycles at 40 kHz, and it printed the average
of every single cycle. It cost 1168.5 CPU s (19:40 wall).

- At 4 kHz the cycles from the one before READY to the ninth after it
  averaged 11.3757 to 11.3784 uA. HOLD and conversion draw the same
  current within 0.003 uA, so the average can start in the cycle after
  READY, and its six cycles from the third after READY (the old window)
  gave 11.37629 uA, as in run S5.
- After the change to 40 kHz single cycles drew 11.608 to 11.699 uA with no
  trend: the first four averaged 11.657 uA and the last four 11.654 uA.
  Two cycles are left for the change before the average.
- The 31st cycle after the start, in HOLD, drew 16.11 uA against 11.38 uA in
  its neighbours. That matches the comparator's latch held at its
  balanced point for a whole P2, which run S11 showed with waveforms. It
  lies outside both averages.

## Runs S1 to S3 and S10 to S13: the logic in Icarus

The first attempt kept the plan's route: the macro with the sequencer's
logic in Icarus behind its transistor port buffers
(build/sequencer_cosim.spice), and a separate run of the sequencer's kit
cells for the logic's own current. It was dropped for the reasons below.

Run S1 was the deck of commit 3632f35 on the circuits of that commit,
started on 2026-12-20 at 23:11 beside short runs of this work:
1517.4 CPU s, 25:20 wall, idd_ua 11.37391 and idd_fast_ua 11.61802.

Runs S2 and S3 (2026-12-20, 23:24 and 23:40, with the comparator's first
two kickback units a side in the working tree) ran the macro with the
logic in Icarus through signoff. Icarus can't be started twice in one
ngspice run, so after `alterparam` and `reset` the 40 kHz run of S2 had no
logic, READY never rose, and the failed measure voided the run. Its 4 kHz
run gave 11.37069 uA for the macro without the logic's own current, in
292.3 CPU s for the whole run. Run S3 repeated the 4 kHz run with a
maximum step of tclk/10 in 234.6 CPU s and gave the same figure to all
seven digits, so the maximum step never set the step there.

Runs S10 to S13 were run by hand on 2026-12-20 and 21 with `ngspice -b`,
two at a time beside other work, on copies of the run decks that signoff
wrote for runs S1 and S3 (so on their circuits), with signoff's ngspice
start-up file where not said otherwise. Their averages run from cycle
35.5 to 41.75. CPU times are user time only.

- S10, the sequencer's 70 kit cells alone on their own VDD: with CLK
  through 1 kOhm from a 1 ns source, READY rose on the 33rd edge at 4 kHz.
  ngspice had crossed two of the CLK port buffer's output edges in single
  steps of about 72 ns, and the counter missed the edge after the second.
  At 40 kHz in the same run READY rose on the 32nd edge and the logic drew
  18.6 nA. With the macro's clock buffer (clkin) in front and a maximum
  step of tclk/50, READY rose on the 32nd edge at 4 kHz and the logic drew
  3.47 nA, in 216.9 s for 42 cycles. With a maximum step of tclk/4 it rose
  on the 36th edge. The logic's own current is 0.03% and 0.16% of the
  figures, but its 1124 transistors cost about 5 s a clock cycle, and the
  run must count to READY.
- S11, the macro with the logic in Icarus at 40 kHz and trtol 7: in 4 of
  14 cycles the comparator's outputs stayed at 0.684 V both, unresolved,
  for the whole P2, once with 63 mV at its inputs, and those cycles drew
  16.3 uA against 11.6 uA. The average came to 13.12 uA (204.6 s), and to
  12.37 uA on the circuits of commit 3632f35 (220.2 s, without the
  start-up file). The Icarus interface also printed 25 to 45 "time
  reversal" errors a run.
- S12, the same at 40 kHz with trtol 1: no unresolved decision and no
  time reversal, 11.620 uA, in 457.7 s. With chgtol 1e-16 at trtol 7: no
  unresolved decision, 11.613 uA, but 50 time reversal errors, in 442.8 s.
  At 4 kHz, trtol 1 took 494.8 s against 178.1 s at trtol 7 (that one
  without the start-up file).
- S13, the deck of commit 3632f35 at 40 kHz alone with the average of
  every cycle: 11.553 to 11.638 uA in cycles 28 to 40, so no cycle with an
  unresolved decision, and 11.61802 uA as in run S1, in 689.7 s.

So the logic in Icarus needs trtol 1 at 40 kHz, which doubles the macro's
cost, and the kit cells' own run costs about half as much as the macro
because it must count to READY. In the one-run form of this deck the pair
comes to an estimated 750 CPU s from these parts, about 12% below run S6.
That would take two decks and a post script, count the port buffers
twice, and leave a kit-cell run whose flip-flops miss edges at the step
that the 40 kHz part gets. The deck keeps every sequencer cell as a
transistor.

## Time limit

At tt the bench took 14:21 of wall time beside other runs (run S6), so it
needs a time limit of at least 45 minutes, about three times that.
