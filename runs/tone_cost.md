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
  device bypass, maximum step tclk/10), with the core's schematic.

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

## Run T0: one ss tone run with the extracted core

Before the benches were moved onto the extracted core, one tone run at
ss with the extracted core took 1494 CPU s. That deck still ran at
trtol 1, because ngspice lowers trtol to 1 in any deck with an XSPICE
device unless xtrtol is set (doc/failures.rst, trtol ignored in decks
with XSPICE devices).

The CPU time of each tone run in CI is in the README, from run C2.
