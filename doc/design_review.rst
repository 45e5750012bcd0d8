Design review
=============

The plan was reviewed three times by reading it against the specification and
the locked rows, and each finding below was fixed in the design or is
still listed in ``signoff/pending``. The table keeps the failing case, its
severity, the fix (or the reason for none) and the test or run that covers
it. Cases 15 to 17 come from the second review, 18 to 23 from the review
of the dither, model and layout changes, 24 to 30 from the work that
followed, 31 to 43 from the review after sign-off, which ran the
built macro through short simulations and read the plan's changes, and
47 from a reading of the datasheet. Cases
39, 41 and 44 to 46 concern the fourth-order mode and the decimator, which
are not built yet, and are not in this table.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - Standard-threshold transmission gates at ss, 1.62 V and -40 C leave
       both devices in weak inversion between about 0.85 and 1.2 V, so
       Cfb and Cs1 end their phase short by millivolts that depend on the
       signal.
     - serious
     - Every signal switch uses nfet_01v8_lvt and pfet_01v8_lvt, sized so
       that Ron x C stays within 1/15 of the shortest phase (12.5 us at
       40 kHz) at the worst node voltage.
     - switch bench (row switch_resistance, every corner), tone_corners
   * - 2
     - Running the transistor tone record in both the tone and the model
       benches, and again under each planted fault, does not fit 30
       minutes of CI on 8 cores.
     - serious
     - Only the tone bench runs the whole circuit. The model replays the
       same cycles there, and the model bench runs block simulations only.
       Faults aim at short benches.
     - CPU time of each tone run, in the README
   * - 3
     - Finite OTA gain moves the notch as well as leaking the
       integrators, 1.8 Hz at 62 dB, which leaves too little SNR margin.
     - serious
     - The OTA is designed for 68 dB over the I1 swing at every corner,
       and the model takes the gain measured at the swing.
     - ota bench (row ota_gain)
   * - 4
     - The clock runs in power-down, so switch gates, comparator and
       latches toggle and the current at 40 kHz exceeds 1 uA at 105 C.
     - serious
     - The clock generator has an enable (BIAS_EN) that holds every phase
       low, which also keeps the comparator in reset.
     - powerdown bench at 4 and 40 kHz (row powerdown_current)
   * - 5
     - A comparator clocked by CLK races the DAC latch closing on P1, so
       at ff the DAC uses y[n] and the loop diverges.
     - serious
     - The comparator is clocked by P2 from the clock generator, a
       non-overlap gap after the DAC latch closed.
     - tone bench, which fails when a DAC bit differs from the previous
       decision
   * - 6
     - The I1 noise gain at f0 is 13.6, and kT/C of Cfb and Cs2 was left
       out of the budget.
     - minor
     - Budget recomputed, Cu = 500 fF, flicker limit 1.5 uV/rtHz at 1 kHz.
     - ota bench (noise_1k_uv), model bench (pending)
   * - 7
     - The Hann estimator errs by up to 0.1 dB over start phases.
     - minor
     - The circuit gets 0.2 dB of the 0.3 dB.
     - tests/test_measure.py
   * - 8
     - The settling estimate left out the feedback factor.
     - minor
     - tau is about 0.25 us with it, 50 tau at 40 kHz.
     - loop bench, model bench (pending)
   * - 9
     - BIAS_EN taken from a register behind the PD synchroniser starts
       the bias late, and never with the clock stopped.
     - minor
     - BIAS_EN is the inverse of PD through one kit gate.
     - startup and ready benches
   * - 10
     - With no power-on reset and PD low during the supply ramp, the
       registers start anywhere.
     - minor
     - None. PD must be high while VDD ramps, as the pin table says.
     - startup and ready benches ramp VDD with PD high
   * - 11
     - READY can count 32 or 33 edges when PD is released near a CLK
       edge.
     - minor
     - PD is released in the middle of P2 in the benches, and READY falls
       asynchronously with PD.
     - ready bench (row ready_delay)
   * - 12
     - The first decision after READY is undefined, because x2 is exactly
       zero in HOLD.
     - minor
     - The SR latch is forced to +1 while HOLD is high, so the first DAC
       level is known, and the model starts from y[-1] = +1.
     - tone bench (first DAC bit)
   * - 13
     - The loop in HOLD, with the T-switch closed, is not covered by the
       stability rows.
     - minor
     - The loop bench measures HOLD as a third phase.
     - loop bench
   * - 14
     - The ideal baseline is about 54 dB at long records.
     - minor
     - Budget rebuilt on 54 dB.
     - model bench (pending)
   * - 15
     - The SNR row is judged at one tone and phase where the ideal loop
       gives 53.8 dB, while over ten tones from 991 to 1009 Hz and four
       start phases it falls to 51.7 dB (999 and 1001 Hz).
     - serious
     - The model bench takes snr_db as the lowest SNR over that grid, at
       each corner with the mismatch draw. The dither at the quantiser
       (cases 18 and 19) lifts it.
     - runs/ideal_grid.md, runs/dither_grid.md; model bench (row snr, run C7)
   * - 16
     - Wiring in the drawn core can change a charge-transfer ratio by 1%
       and move the notch by 6 Hz, while the model still sees the
       schematic's capacitors and no row locates the notch.
     - serious
     - The model takes the transfer ratios of Cs1, Cfb and Cs2 from
       settled steps on the extracted core (case 30).
     - model bench on the extracted core (run C7)
   * - 17
     - The common-mode loop's load changes severalfold between P1, P2 and
       HOLD, and one phase can be short of margin while another passes.
     - serious
     - cmfb_pm_deg is printed for each OTA in each of P1, P2 and HOLD,
       with the CMFB capacitors and loads as in that phase.
     - loop bench (row cmfb_phase_margin)
   * - 18
     - Nothing checked the dither in the circuit. A sequence that stopped
       at READY, or a dither pair with both gates on one tap, would pass
       the tone rows and the model's own SNR, while the chip ran
       undithered. The dither's size is a ratio of transconductances
       times a tap difference, which a first sizing can miss by a factor
       of two.
     - serious
     - The model bench measures the comparator's threshold for every
       dither code at its corner, and the model uses those levels. A
       project row (dither_size) holds the largest level to the window
       that the grid chose. The tone run saves both dither bits and a
       row (tone_dither) compares them with the model's generator in
       every cycle.
     - model bench (row dither_size), tone bench (row tone_dither), run C7
   * - 19
     - The budget assumed a continuous uniform dither, which a few
       switched pairs can't make, and the lowest SNR moves by about
       0.5 dB with the seed.
     - serious
     - The level count and size were chosen on the model's grid with the
       chip's own sequence and three noise seeds: four levels up to 0.03
       to 0.036 VREF give 52.5 to 52.8 dB for an ideal loop with kT/C at
       105 C, against 51.2 to 51.7 dB with none. Two and eight levels
       give about the same. The margin at the worst corner is in the
       README (row snr).
     - runs/dither_grid.md; model bench (row snr, run C7)
   * - 20
     - The simulation plan charged 8 CPU-minutes a tone run, while run C1
       measured 22 to 27 and another machine of the same kind over 60, so
       a 2-core machine could not finish CI within 120 minutes.
     - serious
     - The tone run's cost came down first (case 28), then one ss tone run
       with the extracted core was timed before the rest was built on
       it. CI prints the sum of the CPU time of every run.
     - runs T0 to T2 (runs/tone_cost.md); CPU time at the end of CI (run C3)
   * - 21
     - Charge-transfer ratios read from an integrator's output alone
       carry its finite gain already, and a model that adds the gain
       again doubles the gain's notch shift.
     - minor
     - The ratios come from the change of voltage across each
       integrating capacitor (output minus summing node), with the
       sampling capacitors' share of the summing node taken out, and the
       model adds the gain once when it closes each transfer.
     - tests/test_blocks.py, tests/test_model.py
   * - 22
     - Cs1 is one unit a side, so Cs1P and Cs1N can't share the centroid
       of the I1 array.
     - minor
     - Cs1P and Cs1N take the centre column of the I1 array as a pair
       mirrored about its centre. Ci1, Cfb, Cs2 and Ci2 are built of
       pairs mirrored about the centre, so they share it.
     - LVS of the resonator core, doc/layout.png
   * - 23
     - Once the core is drawn, LVS refuses the estimated wire loads in its
       schematic, and benches that instantiate its children directly stay
       on the schematic.
     - minor
     - The wire loads moved to circuits/wires.spice, which only the loop
       bench includes. Every other bench simulates the extracted core,
       and the ota bench reads the gain of each OTA inside it.
     - ota bench on the extracted core (run C3), README table
   * - 24
     - The loop bench carries a hand-kept copy of the resonator netlist,
       which can drift from the product netlist and can't follow the
       drawn core.
     - minor
     - tests/test_loop_network.py fails CI when the loop bench's network
       and circuits/resonator.spice differ in any device or connection.
       Stability can't be broken open inside an extracted netlist, so the
       loop bench stays on the schematic with the wire loads.
     - tests/test_loop_network.py
   * - 25
     - Gain and phase margin were shown at fixed bias currents of 0.75 and
       0.5 uA, not at what the bias block delivers at that corner
       (0.54 to 1.07 uA for IB1 over the corners and crossings).
     - minor
     - The ota, loop and wake benches take IB1 and IB2 from the bias
       block, and the startup bench loads the bias block with the two
       OTAs.
     - ota, loop and startup benches (run C3), runs/crossed_corners.md
   * - 26
     - ready_common_mode had 1.2 mV of margin at ss, VCM sat 9.8 mV below
       its target at tt, and neither crossed corners nor mismatch had
       been run.
     - serious
     - The divider's end switches were resized so that their drops
       match, and each OTA makes its CMFB reference from a replica of its
       sinks. A project row holds the common mode under fixed-seed
       mismatch at every corner.
     - ready and wake benches (run C3), runs/crossed_corners.md
   * - 27
     - The comparator's SR latch held its state only with a time point
       forced every 0.5 ns, so its state depended on the simulator's time
       step.
     - serious
     - The latch was mended so that the step control sees it, and the
       clocks bench uses ngspice's own step control.
     - clocks bench (run C3)
   * - 28
     - A tone run cost 22 to over 60 CPU-minutes, so CI could not finish
       on a 2-core machine.
     - serious
     - The sequencer runs as logic in Icarus in the tone bench, and the
       latches were mended so that every whole-circuit bench runs at
       ngspice's default tolerances. A run costs about 0.46 of the deck
       of run C1, not a third: device bypass reached 0.31 but let the SR
       latch flip in the simulation, so the rest is listed in
       signoff/pending (tone_cpu_time).
     - runs T1 and T2 (runs/tone_cost.md), tone CPU times in the README
       (run C3)
   * - 29
     - The ideal loop misses 52 dB at its worst tone and phase in the
       band (51.2 to 51.7 dB with the kT/C noise of the drawn capacitors
       at 105 C), so the SNR row needs the dither, and its margin must be
       shown at the worst corner with the mismatch draw.
     - serious
     - A four-level dither at the quantiser, sized on the grid (cases 18
       and 19). The model bench prints the lowest SNR over the grid at
       each corner with the fixed-seed mismatch draw, and the README
       gives the worst.
     - runs/dither_grid.md; model bench (row snr, run C7)
   * - 30
     - A parasitic across Cs2 or Cfb in the drawn core moves the notch
       while every tone row still passes, since 224 recorded cycles
       resolve the tone and not the noise floor. With Cfb drawn at seven
       units the notch moved 80 Hz and the tone's amplitude error was
       0.014 dB.
     - serious
     - The model takes the charge-transfer ratios measured on the
       extracted core, and the planted fault (Cfb with seven units in
       schematic and layout, DRC and LVS clean) is caught by the snr row.
     - run F1 (runs/notch_fault.md); planted fault in every CI run (caught in run C7)
   * - 31
     - A tone at exactly f0, which a synchronous impedance measurement
       injects, gives 49.2 to 51.4 dB in the model at start phases 0 and
       pi/2, while the grid of ten odd-hertz tones read 52.57 dB.
     - serious
     - f0 and three tones within half a hertz of it joined the grid. Three
       attempts on the model (dither, notch position, OTA gain) are
       recorded. Only a notch 0.1 Hz above f0 reaches 52 dB, and it needs a
       trim of c that the core does not have, so the snr row is unmet and
       listed in signoff/pending.
     - model bench (row snr), runs/f0_attempts.md (run K7), doc/design.rst
       (SNR at f0)
   * - 32
     - The StrongARM's input pair kicks X2P and X2N down by 200 to 290 mV
       in the macro, and code 3's threshold there is 50 mV at ff against
       31 mV on the comparator deck, so the model's dither is too small.
     - serious
     - Four MIM units from each comparator input to VSS inside the
       comparator, its benches driven through 100 kOhm and 0.5 pF, and an
       in-macro check of code 3 at every corner (within 0.7 mV in run K11).
     - model bench (row macro_threshold), runs/comparator_runs.md
   * - 33
     - model_agreement compares amplitudes, which pass a model with no
       dither or with its decisions a cycle late.
     - serious
     - The tone bench replays the run with its own decisions forced at the
       model's DAC and prints bit_errors and decision_error_mv, held at 3
       mV at every corner and mismatch sample.
     - tone bench (rows decision_error, decision_error_mismatch),
       tests/test_tone.py
   * - 34
     - The supply bench passed signoff's default 30-minute limit on a
       loaded machine, and the sign-off failed.
     - serious
     - The supply bench simulates the 32 cycles to READY once for both
       clocks (0.60 of the old deck's CPU time, runs/supply_cost.md), and
       every bench over five minutes carries a limit of three times its
       wall time.
     - clean-clone CI run, runs/supply_cost.md
   * - 35
     - At +2 dBFS the comparator missed a decision and the SR latch
       flipped in P1, and the DAC check can't see either.
     - serious
     - The tone bench counts BIT edges outside the decision windows and
       windows without a decision (bit_glitches). The overload cases run in
       make stress.
     - tone bench (rows bit_glitches, bit_glitches_mismatch),
       runs/stress.md
   * - 36
     - snr_db counted a line on a band edge in part, by an amount that
       moved with the record length.
     - minor
     - A line within a main lobe of an edge is counted whole on the side
       where its centre lies.
     - tests/test_measure.py (lines on and beside each edge, four record
       lengths)
   * - 37
     - model.notch_hz left out the finite gain's shift.
     - minor
     - The notch comes from the eigenvalues of the model's linearised
       cycle, gains included, and a row holds it within 1 Hz of f0.
     - notch bench (row notch_offset), tests/test_model.py
   * - 38
     - VCM's output resistance is 162 kOhm at ss, and the datasheet gave no
       load limit.
     - minor
     - The datasheet gives the resistance and a load of at most 10 nA, and
       a row holds the resistance at 200 kOhm.
     - vcm bench (row vcm_output_resistance), doc/datasheet.rst
   * - 40
     - Once f0 joins the grid the snr row misses, and a row once met fails
       CI when missed.
     - serious
     - The grid's change landed with the attempts, and the row is listed
       in signoff/pending as unmet with its best figure, the analysis and
       the attempts, saying that run C7's 52.57 dB came from a grid without
       f0.
     - signoff/pending, runs/f0_attempts.md
   * - 42
     - With the kick absorbed, the dither falls below the dither_size
       window at ss.
     - serious
     - Dither pairs of 2.7/7 um, four MIM units on each tap and wider
       enables give 0.0326 to 0.0343 VREF at tt, ss and ff.
     - model bench (row dither_size), runs/comparator_runs.md (run K7)
   * - 43
     - A threshold search inside the macro costs 10 to 20 CPU-minutes a
       set, too much for every corner and clock.
     - serious
     - The kick is absorbed on the comparator's own inputs, so the
       comparator deck stays valid, and one in-macro check of code 3 (one
       cycle per step, about 3 CPU-minutes) runs at each corner.
     - model bench (row macro_threshold)
   * - 47
     - The datasheet allowed any capacitance on VCM, though READY does
       not wait for VCM, and gave run C7's snr as met.
     - serious
     - Use BIT from five times 162 kOhm times C after PD; snr cells come
       from signoff/pending.
     - doc/datasheet.rst, README.md
