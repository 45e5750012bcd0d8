Design failures
===============

Each entry says what was seen, why, and what changed. Entries stay after
the fix.

A figure from a numbered run names it: CI runs C1 to C3 (C2 in
runs/tone_cost.md, C1 and C3 in earlier versions of the README), C6 (a clean-clone CI run of
commit cc9a05d that failed tone_typical, below), C7 and C9 (the README),
runs M1 to M9 (runs/model_cost.md), F1 (runs/notch_fault.md),
runs T0 to T3 (runs/tone_cost.md), X1 to X3
(runs/crossed_corners.md), A1 to A5 (runs/tone_replay.md), B1, G2 to G8
and K1 to K11 (runs/comparator_runs.md), S1 to S13 (runs/supply_cost.md)
and R1 to R9 (runs/stress.md). The other figures were made by the short
design runs that found and mended each failure, one bench at a time with
`signoff sim` or a hand-edited copy of a deck, which were not kept as
numbered runs; whether each of those ran on the schematic or on the
extracted core was not recorded, except where the entry says so.

OTA
---

Fold nodes at 0.18 V
   The folding nodes collapsed and the input pair sat in triode. Mirrors
   scaled by width were off ratio, so the tail current equalled the sum of
   the folding sources. The mirrors now use unit devices, with the folding
   sources at 2.75 IB and the input devices at 1.75 IB each.

Gain of 61 dB over the swing at ss
   The short folding sources worked near their knee and set the
   conductance of the folding nodes. They are now 4/8 units, the PMOS
   cascode is longer and the input pair has L = 2 um, which gives 72.8 dB
   at ss.

Phase margin of 57.6 degrees at ff
   I2 in HOLD had its folding-node pole near 9 MHz, set by the gate
   capacitance of a 16/3 PMOS cascode. A 10/2 cascode gives 67.9 degrees.

Output common mode 12 to 14 mV off at READY
   The common-mode sinks worked near their knee at ff, and the bias device
   that mirrors them saw a much larger drain voltage than the sinks. The
   sinks are 10% wider than the reference, which centres the common mode
   within 6 mV at every corner.

Output common mode 3 to 4 mV low, and more at the hot corners
   With VCM corrected, both integrators still settled 3.7 and 3.2 mV
   below it at tt. The CMFB took its reference from the OTA's bias diode,
   whose drain sits at its gate voltage, while the sinks work with 0.2 V
   across them under their cascodes, and the 10% wider sinks had been
   sized to cancel that at one corner only. Each OTA now makes its own
   reference (VCMB) from one sink unit under a half-size cascode at half
   the current, so the sinks need the reference voltage at every corner.
   The remaining error comes from the current ratios of the folding
   sources and the tail and from the CMFB switches, -2 to +6 mV at the
   corners, crossed corners included.

Common mode spread of 12 mV under mismatch
   The first fixed-seed mismatch runs of the wake bench gave a sigma of
   12 mV for the common mode of x1, and 21 mV in one sample at ss. The
   OTA's mirrors were written with m, so that the seven tail units, the
   eleven folding units and the sink pairs each took one mismatch draw
   for all their units, where the chip averages over them. The sink
   current is the difference of the folding and input currents, so one
   draw on the tail moved it by tens of percent. Every unit is now its own
   instance, as drawn, and the sigma is 3 to 4 mV.

Loop bench
----------

Reference at 158 V
   The 1 A injections of eight copies of the network coupled through shared
   1 kOhm reference and VCM nodes. Each copy now has its own source
   resistors and VCM divider.

Time step too small with 1 TH inductors
   Inductors that set the DC operating point stopped the transient.
   1 GOhm resistors replace them.

Switches and clocks
-------------------

T-switch closed at 10 Ohm
   The T-switch's tgates were wired with CK on a signal port. The port
   order is fixed.

Clock generator at 1.4 uA in power-down
   A pfet_01v8 of L = 0.15 um leaks about 0.1 uA per um at ff and 105 C.
   Every PMOS in the logic blocks is 0.25 um long, which brings the clock
   generator to 1 nA.

Comparator repeating its last bit
   OUTP and OUTN drove the SR latch directly, so their loads depended on
   the latch state and a 1 mV input gave the previous decision. Equal
   buffers with a low threshold now sit between them.

Comparator stuck at ss in simulation
   With the default trtol ngspice stepped over the whole P2 edge and the
   comparator rested at its balance point. The clocks bench runs with
   method=gear and trtol=1.

SR latch flipping without a cause
   In the clocks bench the SR latch flipped about 40 ns after a CLK edge,
   while the slow gap inverter switched, and not with 0.05 ns steps. The
   bench forces a time point every 0.5 ns for 200 ns after each CLK edge.

Wrong decisions at ss in the clocks bench
   With the default reltol of 1e-3 the comparator got four of eight 1 mV
   decisions wrong at ss, because the tolerance is as large as the input.
   The clocks bench runs with reltol = 1e-5.

SR latch reset by the precharge
   In the first tone run the bit changed at the rising CLK edge in some
   cycles, so the DAC used another level than the decision before (91 of
   224 cycles). When P2 falls, the precharge raises the low output, which
   turns on the regenerative NMOS of the high output and can pull that
   output down into its discharged drain node. In that run the dip reached
   the SR latch's reset input. The run used trapezoidal integration, which
   later proved unreliable for these latches (below), so the size of the
   dip in silicon is not known. The latch inputs are now NOR gates closed
   by P2EB, which rises a few ns before P2 falls, so the latch ignores the
   precharge whatever the dip.

SR latch flipping in the non-overlap gap, again
   With ngspice's default tolerances the comparator's SR latch changed
   state 10 to 15 ns before P2 rose, three times at ss and once at ff in
   40-cycle tone runs, and the next decision set it back. L and LB drove
   only minimum gates, so the latch's nodes held less charge than
   ngspice's chgtol of 1e-14 C and the step control did not see them. The
   feedback inputs of the NOR3 and the AOI21 now have 3 um2 of gate each.
   A sweep of the clocks bench's maximum step from the old 0.5 ns grid to
   no limit at ss and ff showed no change of state without a cause, so
   the bench runs with ngspice's own step control.

DAC latch flipping with nothing driving it
   At trtol 7, 40-cycle tone runs had the DAC latch change state in the
   gap or at a P2 edge while its input held (4 times at tt, 18 at ss, 4 at
   ff, and 3 times at ff even with trtol 1). Its storage loop ran through
   DP and DN, which carry the DAC switches, and its inner nodes held less
   gate charge than chgtol. DP and DN now come from their own drivers, and
   long keepers with 3 um2 of gate hold the state. Runs of 40, 100 and 256
   cycles at tt, ss and ff showed no flip.

trtol ignored in decks with XSPICE devices
   ngspice lowers trtol to 1 whenever a deck holds an XSPICE device, so
   the first tone runs with the sequencer in Icarus took as many time
   points as before. The tone deck sets xtrtol to 7 in its .control
   section, which restores the default.

Comparator offset of 12 mV sigma
   Ten mismatch samples at tt gave offsets from -23.5 to 15.5 mV with a
   2/0.3 um input pair. In the ideal loop with 0.03 VREF of dither an
   offset of 0.01 VREF lowers the lowest SNR over the tone grid by about
   1.5 dB. A 24/2 um lvt input pair and 3/0.6 um regenerative pairs give
   1.3 mV sigma (mean minus and plus three sigma -4.15 and +3.58 mV over
   ten samples at tt, schematic, run C3), and a project row holds both
   within 4.5 mV.

Dither levels uneven with switched gates
   The first dither circuit had one pair a bit on DP and DN, and
   transmission gates of 0.42 um lvt devices swapped its two gates
   between TAPP and TAPN. The comparator bench gave thresholds of -18.3,
   -3.8, +3.8 and +18.3 mV for codes 0 to 3 at tt, so the heavy bit
   weighed 1.5 units in place of 2, and -3.9, -0.3, +0.2 and +3.9 mV at
   ss. When P2 rises and the tail falls, the pairs draw their gate
   charge through the switches, and the gates lagged the taps through
   the 1 to 2 ns of the decision, the heavy bit's by 48 mV against 20 mV
   at tt because its switches carry two units. With ideal switches the
   same pairs gave even levels, and switches of 2 and 4 um still gave
   1.7 units for the heavy bit at ss (design runs of a reduced deck with
   four comparators). Each bit now has two pairs whose gates are wired
   to the decoupled taps, one enabled through a series nfet in its source
   while the bit is high and the other while it is low. The levels are
   -28.2, -9.7, +9.6 and +28.2 mV at tt (signoff sim comparator,
   2026-12-20).

Bias and sequencer
------------------

VCM 9.8 mV below the reference midpoint
   The divider's top switch was a pfet_01v8 of 1 um with its source at
   VREFP = 1.25 V, so its gate overdrive was small and it dropped 25 mV
   at tt and 50 mV at sf and -40 C, while the bottom nfet dropped 5 mV.
   Half the difference appeared at VCM. The top switch is now a
   pfet_01v8_lvt of 10 um and the bottom one an nfet of 2 um, whose drops
   match within 0.4 mV at every corner and crossed corner.

IB1 drifting by 1%
   The bias current seemed to drift slowly in the startup bench. It was
   trapezoidal ringing on the 0 V sense sources, and the bench runs with
   Gear.

Start-up window shorter than the limit
   The startup bench watched IB1 for 150 us after each event, less than
   the 250 us that bias_startup allows, and a core that never started made
   the bench stop with an error in place of a figure. Each window is now
   390 us, and a core that never settles reads as the whole window.

A reset inverter for every flip-flop
   abc gave each flip-flop's reset its own inverter (12 in all). Synthesis
   runs opt_merge -share_all after abc.

Output ports without a driver
   Yosys did not know the kit cells, so check reported undriven outputs.
   The Liberty file is read with -lib before synthesis.

Whole circuit
-------------

Kit flip-flops counting wrongly
   READY rose on the 11th to 22nd rising edge in place of the 32nd when CLK
   had edges of 5 ns or more. ngspice stepped across the flip-flops'
   internal transitions; with a 0.5 ns maximum step the same netlist
   counted correctly. The benches drive CLK with 1 ns edges through
   1 kOhm.

Decisions that depend on the time step
   With trapezoidal integration, and with Gear at the default trtol of 7,
   the comparator's outputs swung between both states within one P2 edge,
   and the bit sequence differed from runs with trtol = 1 or
   chgtol = 1e-16, which agreed with each other.

DAC latch and counter flipping under device bypass
   With Gear at trtol = 3 and device bypass, the first whole set of tone
   runs had the DAC latch change state at a P2 edge while its input held
   (3 cycles at ff, 12 in one mismatch sample at tt), and READY came 1 to 5
   edges late at ss and in two samples. A 56-cycle run at ff showed the
   flip with bypass, and none without it or with chgtol = 1e-16. Without
   bypass, trtol = 5 let READY rise on the 5th edge and trapezoidal
   integration on the 16th. Device bypass is off in every
   whole-circuit bench.

Clock edges stepped across
   After the DAC latch and counter faults above, READY still came one edge
   late at ss and in two mismatch samples. The time points showed one
   32 ns step across a 1 ns CLK edge, which the kit flip-flops of the
   sequencer then took as no edge. With a maximum step of tclk/10 this
   happened at some edges only. The whole-circuit benches use a maximum
   step of tclk/50, and the macro now buffers CLK (clkin) before the
   sequencer and the clock generator, so that the flip-flops see an edge
   that their own buffer sets. Either change alone gave READY on the 32nd
   edge at ss.

Latches flipping in the non-overlap gap
   At ff one run had BIT and the DAC latch change state together in one
   1 ns step during the gap after P1, with the comparator in reset and the
   DAC latch closed. Newton had settled on the other state of the
   bistable circuits. The same 69 cycles with a maximum step of tclk/50
   ran without it.

Power-down current of 3.8 uA at tt and 105 C
   Every other cycle the bench's flip-flop on BIT sat at mid-rail for a
   whole CLK high phase and drew 31 uA from VDD, which the bench counted
   as the macro's. The load flip-flops now have a supply of their own.

DAC latch flipping at a P2 edge
   With Gear at trtol = 2, a maximum step of tclk/50 and the clock buffer
   in place, four of six 256-cycle tone runs still had one or two cycles
   in which the DAC latch changed state as P2 rose while its input held.
   The amplitude was within 0.11 dB in every run. The latch's inner nodes
   hold less charge than ngspice's chgtol of 1e-14 C, so they do not limit
   the step. Earlier short runs with trtol = 1 (50 cycles at tt) and with
   chgtol = 1e-16 (56 cycles at ff) showed no flip. The whole-circuit
   benches run with trtol = 1.

Sequencer flip-flops dominating the tone run
   The sequencer's kit cells held more than half of the tone run's 3716
   circuit equations, and their flip-flops set the step control at every
   clock edge although they only count to 32 once. The whole-circuit
   benches that need no transistor-level logic now run the same
   synthesised netlist as logic in Icarus through d_cosim, behind the
   kit's port buffers, which stay as transistors. A 40-cycle part of the
   tone run went from 229 to 97 CPU seconds at the same options.

Tone run over 20 minutes
   The first 256-cycle run at tt had not finished after 20 minutes. Most of
   the time went into loading the matrix of about 680 transistors, more
   than half of them the sequencer's kit cells, and reltol = 1e-4 took
   three times the time steps of the default. KLU at the default reltol
   cut a 40-cycle part of the run from 166 s to 56 s (with device bypass,
   which was later dropped). The time-step control that the latches need
   costs much of that again, so a 256-cycle run takes 22 to 27 CPU-minutes
   (run C1 in the README), against the 8 CPU-minutes that the plan allows.
   With the sequencer's logic in Icarus, the latches mended so that they
   hold at ngspice's default tolerances (entries above), trtol back at 7,
   device bypass on again and the maximum step back at tclk/10, the tone
   run took 568.7 CPU s against 1859.7 s for the deck of run C1, started
   side by side (run T1 in runs/tone_cost.md). Bypass then let the SR
   latch flip in CI run C2 (below) and was taken out again, which costs
   1.5 times the CPU time (run T2), so a run now costs about 0.46 of the
   deck of run C1. That misses the third that a 2-core CI machine needs,
   and stays in signoff/pending as tone_cpu_time.

SR latch flipping under device bypass
   In CI run C2, one of the three mismatch samples of the tone run at tt
   had BIT change from -1 to +1 about 45 ns after P2 fell, in the
   non-overlap gap, so the DAC applied +1 after a -1 decision (cycle 122
   of 224). The run repeats exactly with signoff's ngspice settings. With
   the comparator's nodes saved, SP, SN and SET stayed at 0 V through the
   gap, and L went from 0 to 1.36 V in a single accepted step of 4.2 ns:
   nothing drove the latch, and the simulator settled on its other state
   within one step. The same run with device
   bypass off made no such step and no DAC mismatch, at 1.5 times the
   CPU time (runs/tone_cost.md, run T2). The tone bench runs without
   bypass again, and the cost that bypass saved is listed in
   signoff/pending (tone_cpu_time).

Kit flip-flops missing a count at crossed corners
   In the ready bench at ff, 105 C and 1.62 V, and at sf, -40 C and
   1.62 V, READY came one edge late, with trtol 7 and with trtol 1 alike.
   At one CLK edge ngspice took a single 6 ns step from the start of the
   1 ns ramp, past the breakpoint at its end, and the counter's
   flip-flops did not count. The kit cells can't be changed, so the ready
   bench now takes the sequencer's logic from Icarus behind the
   transistor port buffers, as the tone bench does. The supply and
   powerdown benches keep the transistor form, since their figures don't
   depend on the count.

Comparator deciding on a kicked input
   When P2 rises, the StrongARM's input pair draws its channel charge from
   X2P and X2N. On I2's output alone the common mode fell by 190 mV at ss
   and 270 mV at ff for a few nanoseconds, and code 3's threshold in the
   macro was 49.7 to 50.7 mV at ff, against 31.25 mV on the comparator
   deck, whose 10 kOhm and 1 pF source took the kick itself (design runs
   B1_ss and B1_ff, 2026-12-21). The dither the chip had was half as large
   again as the model's. The comparator now has four cap_mim_m3_1 units
   from each input to VSS, and its benches drive it through 100 kOhm and
   0.5 pF, as I2's output looks at that time scale. The in-macro threshold
   agrees with the deck within 0.7 mV at tt, ss and ff (run K11), and the
   model bench checks it at every corner (row macro_threshold).

Dither levels spread over the corners
   With the kick absorbed, the 1.2/3.5 um dither pairs gave code 3 at 18.75
   mV at ss and 25.75 mV at ff, a spread of 1.37 and a level below the
   dither_size window at ss. Four tap units alone, shorter or longer pairs
   alone, wider enables alone and taps at 50 mV each left the spread at
   1.13 to 1.49 or made the codes uneven. Pairs of 2.7/7 um, four MIM units
   on each tap and enables of 2 and 4 um together give 1.05, and the
   largest level is 0.0326 to 0.0343 VREF at tt, ss and ff (run K7).

In-macro threshold deck that could not resolve 0.5 mV
   The first in-macro deck ramped the input slowly through one long
   release from HOLD. The T-switches' release left an oscillation of about
   1 mV at fs/4 on x2, so the swept values had gaps wider than a step
   (runs K2 and K4). The deck now releases HOLD for one cycle at a time,
   which gives every measurement the same start. Three cycles of HOLD left
   x2's common mode 100 mV off, and six left 25 mV at ss, where the
   decisions came out inconsistent; the deck holds for twelve. At reltol
   1e-3 a decision with 25 mV of overdrive came out wrong, and a maximum
   step of tclk/10 moved the threshold by 2 mV because the disabled dither
   pairs' sources float and the taps dipped differently, so the deck runs
   at reltol 1e-4 around each decision and tclk/50. A B-source that used
   {2*tclk} divided by 2 and then multiplied by tclk, because the
   parameter is pasted without brackets, so the deck uses parameters of one
   name only in B-sources.

StrongARM resting balanced after a long step
   In one mismatch sample of the tone run at tt (design run A3), the
   StrongARM rested with both outputs at 0.68 V through the whole P2 in 7
   of 224 cycles, with 16 to 18 mV at its inputs. In the first of them
   the simulator took one step of 31 ns, from before P2 started to rise to
   where it stood at 1.24 V. With a step many times the regeneration's
   time constant, Gear integration damps the growth that regeneration
   needs, so the balanced state stands. At ff a step of 2.3 ns across the
   same edge let the comparator decide -1 with x2 68 mV above its
   threshold, and at tt BIT rose 8.6 to 10.2 ns before P2 started to rise
   in 41 cycles, with SP, SN and HOLD low, and the decision that followed
   took it back (design run A2). None of these moved the DAC check. The
   tone deck now puts a time point every 1 ns from 30 to 90 ns after each
   falling CLK edge, where P2 rises at every corner, and in the same run
   at tt the three kinds were gone and the model agreed with all 224
   decisions (design run A8, runs/tone_replay.md).

SR latch changing state in P1 at ss
   At ss the tone bench failed its DAC check in 2 or 3 cycles, with the
   tone deck's maximum step of tclk/10, of 5 us and of 1 us alike (design
   runs A3, A6 and A7): the SR latch changed state 2.7 to 4.3 us after the
   rising CLK edge, while I2 slewed, and the DAC latch, transparent in P1,
   passed the new state on. A probe of the latch's nodes (run R5) showed L
   rising from 0 to 1.38 V within one step of 4.3 ns with SP, SN and SET
   low, so a Newton iterate that strays had landed in the other stable
   state. The latch's two nodes now carry 200 fF of MIM each, which pins
   them for the length of a step, and the deck keeps a maximum step of
   1 us.

Model replay of a mismatch sample that is another circuit
   In the tone run's mismatch samples the model's x2 differed from the
   circuit's by 8 to 16 mV, against 0.74 mV at the nominal corner (design
   runs A2 and A3). The kit draws mismatch per instance in netlist order,
   and the model's block decks hold only some of the macro's instances, so
   their draws are not the tone run's, though they run with its seed. The
   row decision_error_mismatch is listed in signoff/pending.

Supply run restarting the logic in Icarus
   A supply deck with the logic in Icarus ran its 40 kHz part after
   alterparam and reset, and Icarus refused to run again ("This VVP
   simulation has already run and can not be reused"). READY never rose,
   and the failed measure voided the run (design run S2). The supply deck
   keeps every sequencer cell as transistors and covers both clocks in one
   transient (runs/supply_cost.md).

Kit cells alone missing counts
   The sequencer's kit cells run alone with CLK through 1 kOhm counted to
   READY on the 33rd edge at 4 kHz, because ngspice crossed two edges of
   the CLK buffer's output in single steps of about 72 ns (design run
   S10). With clkin in front and a maximum step of tclk/50 they counted 32.

Layout
------

Core with no devices
   The first GDS of the resonator core gave LVS no devices at all. The
   top script's helper procs were named snap and tag, which are Magic
   commands that the kit's device generators call, so every generated
   device cell came out empty. The helpers were renamed.

Tap spacing at shared VSS rails
   Transmission gates stacked upside down to share a VSS rail had their
   substrate taps 0.26 um apart, against 0.27 um in diff/tap.3. The tap
   now starts 0.14 um from the cell edge.

Doubled rail vias
   Two rows sharing a rail each dropped a via2 to the supply line 0.32 um
   from the other, which broke the via2 and met2 spacing. Each shared rail
   is now tied once.

DAC level against the decision before it in two mismatch samples
   In CI run C6 two of the three mismatch samples of the tone run at tt
   failed the DAC check (3 and 2 cycles). In one of them the StrongARM
   had rested with both outputs at 0.68 V for the whole P2, where the
   simulator's large steps hide the regeneration, as in "Comparator stuck
   at ss in simulation" above. Both output gates passed that level in
   part, so the SR latch's two inputs were on together and both its
   outputs low, and the latch fell into the other state when P2EB closed
   the gates at the next rising edge. The gates now have a threshold of
   0.46 to 0.55 V over tt, ss and ff (a 4 um pull-down and a 4 um long
   pull-up, by a DC sweep of the gate alone), below the 0.68 V balance
   point of that run, so an unresolved decision leaves the latch as it
   was. A rerun of that sample's first 37 cycles decided
   every cycle, the clocks bench meets its rows at tt, ss and ff
   (decision time 15.4 ns at ss, against 8.0 before), and every tone run
   of run C7 passed the check.

Comparator bench at 5 minutes a run
   With the dither, the comparator bench searched all four codes after a
   1 and after a 0 (13 decisions a step) at reltol 1e-5, 290 s a run and
   27 CPU-minutes over its ten samples in run C6. It now searches codes 1
   and 2, which together enable each dither pair once, so their mean
   threshold is the mean over all four codes while the pairs' shifts add,
   at reltol 1e-4, 14 CPU-minutes over the ten samples in run C7. The
   model bench measures all four levels.

Model
-----

Band-edge lines counted in part
   snr_db summed the bins from 990 to 1010 Hz of a Blackman-Harris
   spectrum, so a line within a main lobe of an edge was counted in part,
   by an amount that moved with the record length: a line as strong as the
   floor at 990 Hz beside a 995 Hz tone read 35.8 dB against a known 34.0
   dB. The model's loop makes such lines at f0 +- 2(f - f0) for the tones
   at 995 and 1005 Hz, exactly on the edges. A line within a main lobe of
   an edge is now counted whole on the side where its centre lies, and the
   band tones' lowest SNR at tt fell from 53.07 to 51.87 dB on the
   parameters of design run K1 (a comparison of the two measurements on
   one grid, 2026-12-21).

Grid without f0
   Run C7 signed off snr at 52.57 dB on ten tones at odd hertz, which never
   meet f0. A synchronous impedance measurement injects exactly f0, where
   the loop gives 49.8 to 50.4 dB at start phases 0 and pi/2 (doc/design.rst,
   SNR at f0). The grid now holds f0 and three
   tones within half a hertz of it, and the snr row is unmet and listed in
   signoff/pending.

Notch without the finite gain
   model.notch_hz solved z^2 - (2 - bc) z + 1 = 0 and left out the OTAs'
   finite gain, which moves the notch by -0.37 Hz at tt. The notch is now
   taken from the eigenvalues of one cycle of the model linearised at the
   centre of the swing, which agree with a hand-derived map within 1 mHz
   (tests/test_model.py), and the row notch_offset holds it within 1 Hz.

Forced replay 20 mV off the circuit
   The first forced replay of a tone run at tt disagreed with the
   transistors in 10 cycles, with the model's x2 up to 26.7 mV from its
   threshold (design run A1, 2026-12-21). Two errors of scale were to
   blame, each multiplied by the open resonator's gain near f0 (about 15
   at 1005.3 Hz): the input was taken in units of the nominal 0.9 V
   reference where the model's DAC levels use the 0.897 V that the block
   runs measure, and the sampling instants came from the clock's edges on
   the 1 us grid of tone.dat, half a microsecond late. The replay now
   scales the input by the measured reference and samples it where P1E
   falls in the waveforms saved at every time point, and the model's x2
   then follows the circuit's within 0.74 mV (design run A2).


Model bench over ten minutes at one corner
   The first model bench took 2.5 minutes for each charge-transfer run
   and 4.8 minutes for each comparator search, twice over for the two
   clocks. Both decks ran at reltol 1e-5 through the clock generator,
   whose RC delays and the comparator's regeneration take hundreds of
   time points at each edge. The transfer deck now runs at the default
   tolerance, which moves c by 8e-6, and the comparator deck searches
   every code after a 1 and one code after a 0 (seven decisions a step,
   six steps in a window of +-16 mV around each code's level) at reltol
   1e-4, where the default tolerance gives wrong decisions. Phases from bench sources would have cost a third as much
   but moved b by 2e-4 and the dither levels by 6%, so both decks keep
   the clock generator (runs M1 to M9, runs/model_cost.md).

OTA gain bench at reltol 1e-5
   The ota bench resolved the summing nodes with reltol 1e-5, which took
   290 to 476 s of wall time a run at the crossed corners (four runs at a
   time, runs/crossed_corners.md), and CI runs it six times. At the
   default tolerance both gains agree within 0.01 dB (runs M1 to M3,
   runs/model_cost.md), so it runs there.
