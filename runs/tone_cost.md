# Cost of the tone run

The tone bench converts a -6 dBFS tone for 256 clock cycles after the
sequencer's release, with the whole macro as transistors. Its cost is
measured as CPU time, as a ratio between two decks run on one machine.

## Run T1: today's deck against the deck of run C1

Both commands were started together on 2026-12-20 on the 8-core machine
that runs CI, each under `/usr/bin/time -v`, with nothing else running:

- old: `signoff sim signoff/marten.toml tone --corner tt --samples 0` in a
  clone of commit 5dc4964, the deck of run C1 (sequencer as kit-cell
  transistors, Gear at trtol 1, no device bypass, maximum step tclk/50);
- new: the same command in this tree (sequencer logic in Icarus behind
  its transistor port buffers, Gear at ngspice's default trtol of 7,
  device bypass, maximum step tclk/10), with the extracted core, which
  adds 800 parasitic capacitors to the core's 238 transistors and 92 MIM
  units.

| Deck | User CPU | Wall | amp_error_db | DAC mismatches |
|---|---|---|---|---|
| old (run C1's) | 1859.7 s | 31:00 | 0.0356 | 0 |
| new | 568.7 s | 9:38 | 0.0721 | 0 |

The new deck costs 0.306 of the old, a factor of 3.27. The two shared the
machine for the new deck's whole run and the old deck's first third; the
old deck ran its last 21 minutes alone, which favours the old figure.
One run of the old deck alone, earlier the same day, took 1404 CPU s;
against that, the ratio is 0.405. Loaded and unloaded runs of one deck
differ by up to 1.8 times on this machine, so only runs started together
are compared.

ngspice's rusage for the new deck: 79,492 time points, of which 20,159
were rejected, and 372,927 Newton iterations over about 257 cycles, that
is about 230 accepted points and 1,450 iterations a cycle. A 25-cycle
part of the run, with every time point written, put about 93 accepted
points in the 20 us after each CLK edge (52 of them in the first 20 ns,
where CLK, the sequencer's port buffers and the clock generator switch,
and 20 around the non-overlap gap 50 to 100 ns later) and 12 in the rest
of each half cycle.

Taking the bench's two load flip-flops out (5 fF in their place) took 3%
more time points and saved 5% of CPU time in that 25-cycle part, so they
stay.

## Run T2: device bypass on and off, in the case that failed

In CI run C2 the third mismatch sample of the tone run at tt failed: the
comparator's SR latch changed state in the non-overlap gap with no input
moving (doc/failures.rst, SR latch flipping under device bypass). That
run's deck (`run.sp` of that sample, with its `cells.spice`) was run again
outside signoff with signoff's ngspice start-up settings (compatibility
mode hsa, one thread), under `/usr/bin/time`, on 2026-12-20. It repeats
run C2's output file byte for byte.

Two pairs, each started together:

| Pair | Deck | User CPU | DAC mismatches |
|---|---|---|---|
| 1 | as in run C2, device bypass on | 462.4 s | 1 (cycle 122), as in run C2 |
| 1 | the same, writing every time point of 12 more nodes | 495.9 s | 1 (cycle 122) |
| 2 | the same as C2 with 24 more nodes written, bypass on | 477.0 s | 1 (cycle 122) |
| 2 | as the second of pair 1, with device bypass off | 695.8 s | 0 (amp_error_db 0.0511) |

Writing 12 extra nodes cost about 7% (pair 1), and the bypass-on deck of
pair 2 wrote 12 nodes more than the bypass-off one, so without bypass the
run costs about 1.46 to 1.55 times as much. Applied to run T1, the deck
as it now stands costs about 830 to 880 CPU s, or 0.45 to 0.47 of the
deck of run C1. That range is a product of measured ratios, not a run of its
own; CI run C3 gives the CPU time of each tone run as the deck now stands
(README).

The 25-cycle part in run T1's section was run outside signoff, without
those start-up settings, so its counts of points are a guide to where the
time goes and not the figures of a signoff run.

## Run T3: where the rejected points come from

25-cycle parts of run C3's deck at tt (bypass off), run outside signoff
with its start-up settings on 2026-12-20, four at once: the deck as it
stands took 34,891 Newton iterations over 7,384 time points, of which
1,799 were rejected. Raising the Newton limit per time point (itl4) from
10 to 30 changed none of those counts, so the rejected points come from
the truncation-error test, not from Newton failing. Taking out the two
load flip-flops saved 7% of the iterations. CPU times in this run varied
by 15% between decks with identical counts, so only the counts are
compared.

## Run T0: one ss tone run with the extracted core

Before the benches were moved onto the extracted core, one tone run at
ss with the extracted core took 1494 CPU s. That deck still ran at
trtol 1, because ngspice lowers trtol to 1 in any deck with an XSPICE
device unless xtrtol is set (doc/failures.rst, trtol ignored in decks
with XSPICE devices).

The CPU time of each tone run in CI is in the README, from run C3.
