Design
======

MARTEN converts a differential input near fs/4 into a bitstream with a
second-order bandpass loop. Integrator I1 is delaying and integrator I2 is
non-delaying, and I2 feeds back into I1 through Cfb. Normalised to
VREF = VREFP - VREFN, the circuit realises

.. code-block:: text

   x2[n]   = x2[n-1] + b x1[n]
   y[n]    = sgn(x2[n])
   x1[n+1] = x1[n] + a (u[n] + y[n-1]) - c x2[n]      a = 1/4, b = 1, c = 2

so that NTF = 1 + z^-2 and STF = z^-1. Only the product bc places the
notch, and it is set by two ratios of unit capacitors.

Capacitors
----------

Every capacitor is a group of separate cap_mim_m3_1 units of about 500 fF
(w = l = 15.7 um). The top plate of each unit faces a summing node or the
side that is switched to VCM, and the bottom plate faces the driven side.

.. list-table::
   :header-rows: 1

   * - Capacitor
     - Units a side
     - Role
   * - Cs1
     - 1
     - samples the input on P1 and returns to the DAC level on P2
   * - Ci1
     - 4
     - I1 integrating capacitor, a = Cs1/Ci1
   * - Cfb
     - 8
     - samples x2 on P1, returns it to I1 on P2, c = Cfb/Ci1
   * - Cs2
     - 2
     - samples x1 on P2, returns it to I2 on P1
   * - Ci2
     - 2
     - I2 integrating capacitor, b = Cs2/Ci2

Cs1 and Cfb share their top-plate switches, because both plates go to VCM
on P1E and to the I1 summing node on P2.

Polarity
--------

The sign of each term comes from the cross-wiring of the differential
halves. The P half of I1 has its summing node on the OTA's INN input and
its integrating capacitor to OUTP. Its Cs1 samples INP and, on P2, returns
to VREFN when DP is high (y = +1), which adds +a VREF to x1. Its Cfb
samples X2N, which gives -c x2. Cs2 on the P half of I2 samples x1p. The
comparator takes X2P on its INP input, so BIT is 1 when x2 is above zero.

Timing
------

CLK enters through a two-inverter buffer (clkin) that drives the
sequencer and the clock generator. CLK high is P1 and CLK low is P2. P1E and P2E fall a few ns before P1 and
P2 and open the switches that tie top plates to VCM, so that the sampled
charge is set before the bottom-plate switches open. The comparator is
clocked by P2 and the DAC latch is transparent on P1, so the DAC applies
y[n-1] during P2 of cycle n while the comparator makes y[n].

The comparator's SR latch takes the StrongARM outputs through NOR gates
that P2EB closes a few ns before P2 falls. The precharge at the end of P2
can pull the high output down for a moment, and the gates keep that dip
from resetting the latch.

The DAC latch stores its level on two nodes that carry only the gates of
its long keepers and of the drivers of DP and DN, so the DAC switches'
charge never reaches its storage loop. The SR latch's feedback gates are
long for the same reason. Both hold their state at ngspice's default
tolerances, and the comparator's input pair (24/2 um lvt) keeps its
offset near 1.3 mV sigma (schematic, run C3 in the README), because a
quantiser offset of 0.01 VREF costs the ideal loop's model, with 0.03
VREF of dither, about 1.5 dB of its lowest SNR over the tone grid (a
design run of marten.loop, not kept as a numbered run).

The sequencer holds HOLD high from PD until the 32nd rising CLK edge after
PD falls. HOLD closes a T-switch across each integrating capacitor and
forces the comparator's SR latch to y = +1, so the first DAC level after
READY is known.

Comparator dither
-----------------

The sequencer's DITHER0 and DITHER1 move the comparator's threshold by a
pseudo-random step in every cycle. They change just after each rising CLK
edge and hold through the P2 in which the comparator decides. With
code = 2 DITHER1 + DITHER0 the shift is u (2 DITHER0 - 1) + 2u (2 DITHER1
- 1), so the codes give -3u, -u, +u and +3u. A positive shift means that
you need INP - INN that much higher for BIT = 1.

Each bit has two pairs of 1.2/3.5 um lvt devices on DP and DN beside the
input pair, one unit a side for DITHER0 and two for DITHER1. Their gates
are wired to TAPP and TAPN, the divider taps 150 mV above and below VCM,
and the raising pair has TAPP on the DN side while the lowering pair has
the taps the other way round. A series nfet from each pair's source to
TAIL enables the raising pair while the bit is high and the lowering pair
while it is low. The enabled pair unbalances the drain currents like an
input of about its W/L against the input pair's times the 0.3 V between
the taps, and it shares TAIL with the input pair so that the ratio holds
at the corners. Pairs whose gates were swapped between the taps by
transmission gates gave uneven levels (doc/failures.rst). Each tap has one
cap_mim_m3_1 unit in the vcm block, without which the taps collapse while
the pairs draw their gate charge and the unit falls to 1.4 mV at tt (a
design run, not kept).

.. list-table::
   :header-rows: 1

   * - Corner
     - Code 0
     - Code 1
     - Code 2
     - Code 3
     - Unit
     - Offset
     - Hysteresis
   * - tt
     - -28.2 mV
     - -9.7 mV
     - +9.6 mV
     - +28.2 mV
     - 9.43 mV
     - -0.03 mV
     - -0.15 mV
   * - ss
     - -24.9 mV
     - -8.7 mV
     - +8.7 mV
     - +24.9 mV
     - 8.34 mV
     - 0 mV
     - 0 mV
   * - ff
     - -30.7 mV
     - -10.3 mV
     - +10.3 mV
     - +30.7 mV
     - 10.24 mV
     - 0 mV
     - 0 mV

The table comes from signoff sim comparator at tt, ss and ff on
2026-12-20. Each threshold is the mean of the thresholds after a 0 and
after a 1, and the unit is their least-squares fit to -3, -1, +1 and +3.
The unit varies by a factor of 1.23 from ss to ff, and 9.4 mV at tt keeps
the largest level between 0.027 and 0.040 VREF, the window of the
dither_size row, at all three corners (0.0277 VREF at ss, 0.0341 at ff).
These design runs searched all four codes and came before the output
gates' threshold was lowered (doc/failures.rst). The comparator bench
that CI runs searches codes 1 and 2 only, so its unit is half their
difference, and in run C7 the model bench measured the largest level as
0.0320, 0.0280 and 0.0348 VREF at tt, ss and ff (README).

A mismatch between the raising and the lowering pair of a bit moves the
mean of the levels, which is the offset that the loop sees. Over the ten
fixed-seed mismatch samples at tt, the offset's mean minus and plus three
sigma are -3.99 and +3.62 mV, against -4.15 and +3.58 mV before the
dither, no sample moved by more than 0.41 mV, and the unit stays between
9.38 and 9.50 mV (signoff sim comparator --samples 10, 2026-12-20).

When P2 rises, TAPP dips by 124 mV, TAPN by 71 mV and VCM by 29 mV at tt,
the precharge at the end of P2 lifts them by about as much, and all three
are back within 0.1 mV 3 us after each edge (a design run of the
comparator bench's deck, not kept). The comparator bench compares each tap
12.5 us after every phase edge, where a 40 kHz clock ends the phase, with
its level at the end of a 4 kHz P1, and finds at most 9 uV at tt, ss and
ff (tap_settle_mv in the same runs).

In power-down the divider opens and the taps float. They meet only gates,
and every path from the dither pairs to VSS runs through TAIL, which is
off while P2 is low, so nothing in the dither draws static current at
either level of the bits. At ff and 105 C the comparator's supply
current in power-down rose from 0.65 nA to between 0.82 and 0.86 nA,
depending on the code, and the reference and VDD currents of the divider
did not change (a design run with the comparator, the clock generator and
the divider held in power-down, not kept).

The comparator bench searches all eight thresholds in one transient per
step, in windows of 25.6 mV around the levels of a 9 mV unit, and reports
an error when a threshold ends at the edge of its window. Each step
simulates 13 decisions where it simulated 4, so a run at tt takes 290
CPU s against 94 s for the bench before the dither, started side by side,
and a mismatch sample 316 s against 110 s with eight runs sharing the
machine (signoff sim comparator, 2026-12-20). The clocks bench ties both
taps to VCM, so that its 1 mV decisions stay 1 mV from the threshold.

Common mode
-----------

VCM is the midpoint of a poly divider across the reference. The divider
is opened at both ends in power-down, and its two end switches are sized
so that their drops match (a 10 um pfet_01v8_lvt at VREFP and a 2 um
nfet_01v8 at VREFN), because half of any difference between them appears
at VCM.

Each OTA has a switched-capacitor CMFB whose sense capacitors hold the
difference between the output common mode and CMC. In P2 the refresh
capacitors are charged to VCM on one side and VCMB on the other, and in
P1 they share that charge with the sense capacitors, so the loop settles
where the output common mode equals VCM plus the difference between CMC
and VCMB. Each OTA makes its own VCMB from one unit of its common-mode
sinks, carrying half the bias current under a half-size cascode, which is
the gate voltage that the sinks need. The output common mode then sits at
VCM within the mismatch of the mirrors and the charge of the CMFB
switches.

Sequencer
---------

The sequencer is synthesised to kit cells, with a kit buffer (buf_1) on
each port. The build writes it in two forms from the same netlist:

.. list-table::
   :header-rows: 1

   * - Form
     - File
     - Used by
   * - every cell as transistors
     - build/sequencer.spice
     - supply and powerdown benches
   * - the logic as its kit cells' functional models in Icarus, through
       d_cosim, behind the port buffers as transistors
     - build/sequencer_cosim.spice
     - tone and ready benches

The port buffers drive the analog blocks in both forms, so the clock
generator, the bias and the comparator see the same edges and loads. The
supply and powerdown benches keep the transistor form, because the logic's
own current and leakage belong to their figures, and neither figure
depends on the count. In ngspice the kit flip-flops can miss a count
where a time step spans a clock edge (doc/failures.rst), so the benches
that count to READY take the logic from Icarus.

The sequencer's own verification runs in Icarus (``make logic``, the
logic bench). tests/logic/sequencer_tb.sv drives the RTL with PD pulses
from 2 ps to 1000 cycles long, released at six phases of CLK, raised
again after every count of edges up to 35, and 400 more at random with a
fixed seed, and compares every output with a reference model written
from the behaviour above, 1 ps after every CLK edge and every PD change.
The model tabulates the dither sequence from its polynomial, and the
bench covers the sequence's whole period. It prints the number of
mismatches. tests/logic/reset_tb.sv starts with every register unknown,
asserts PD and counts the outputs that are not 0 or 1 from then on, on
the RTL and on the synthesised netlist with the kit's cell models.

The stock OpenROAD flow places and routes the sequencer on sky130hd
(``make flow``, the flow bench, flow/sequencer). It times the slow
(ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) libraries with a 5%
derate and CLK at 40 kHz. PD is asynchronous, so it has no hold check,
and a 10 ns bound keeps its release at every register and at BIAS_EN
together. The kit has no library at 105 C or 1.98 V, so these two stand
in for the macro's corners.

Dither
------

A second-order 1-bit loop is tonal. Over the grid of ten tones from 991
to 1009 Hz and four start phases, the ideal loop with the kT/C noise of
the drawn capacitors at 105 C reaches only 51.2 to 51.7 dB at its worst
point without dither (runs/dither_grid.md, three noise seeds). A small
pseudo-random offset of the comparator's threshold breaks the idle tones.
Added at the quantiser it is shaped by the NTF like the quantisation
error, so it costs little in the band. Added at I1 or I2 it would not be.

The sequencer makes the sequence. A 17-bit register with the feedback
polynomial x^17 + x^14 + 1 is set to all ones while PD is high, holds
through the two synchroniser edges after PD falls, and then steps twice
on every rising CLK edge. Its two newest bits are DITHER0 and DITHER1, so
every cycle gets a fresh pair of bits, and the sequence repeats only
after 131,071 cycles, beyond the model's 65,536-cycle records.

The comparator turns the code into a threshold shift of -3, -1, +1 or +3
units (Comparator dither above). The shift is a ratio of transconductances
times the tap difference, so it moves with the corner, and the model bench
measures every code's threshold at each corner. The project row
dither_size holds the largest level to 0.027 to 0.040 VREF, the window of
runs/dither_grid.md in which four levels keep the lowest SNR over the grid
within about 0.35 dB of its best. Two and eight levels reach about the
same lowest SNR, and four is the count that two weighted bits make. The
window is judged at the three sign-off corners only. At the crossed
corners ss_cold_1v98 and ss_passives_low the largest level is 0.026 VREF
(a design run of the comparator bench, not kept), just below it.

The tone run saves both dither bits, and the tone bench compares the code
of every decision with the model's generator (row tone_dither). A
sequence that stopped at READY would fail that row, and a dither pair
wired to one tap would fail dither_size.

Model
-----

marten/model.py advances the loop one clock cycle at a time, as the
circuit does. In P1, I2 takes b x1 from Cs2 while I1 holds. In P2 the
comparator decides on x2 against the threshold of the cycle's dither code
and of the previous decision, and I1 takes a (u + y[n-1]) - c x2. Every
quantity is in units of VREF. The terms are:

.. list-table::
   :header-rows: 1

   * - Term
     - Source
   * - charge-transfer ratios a, b and c
     - settled steps on the extracted core, from the change of voltage
       across each integrating capacitor (benches/model/transfer.sp)
   * - capacitor mismatch
     - a fixed-seed draw of every unit from the kit's MIM matching
       (0.47 % um), applied on top of the measured ratios
   * - finite gain
     - each OTA's summing node against its output over the swing, a cubic
       fit from the same run
   * - charge that no input explains, and droop while an integrator holds
     - the same run
   * - comparator offset, hysteresis and dither levels
     - the threshold of every dither code after a 1, and of one code
       after a 0 (benches/model/comparator.sp)
   * - kT/C noise
     - 4 kT C of each sampling capacitor a transfer, at the corner's
       temperature
   * - OTA noise (an estimate from .noise)
     - each OTA open loop at its operating point (benches/model/noise.sp):
       the floor times the closed integrator's noise bandwidth plus the
       density at f0 across half the clock

The ratios are taken across the integrating capacitor (output minus
summing node), and the sampling capacitors' share of the summing node's
final voltage is taken out before the fit. The model adds the finite gain
once, when it closes each transfer with the summing node at the fitted
voltage. A ratio read from the output alone would carry the gain error
too, and the model would count it twice. A parasitic across Cs2 or Cfb
in the drawn core changes b or c and moves the notch, which the tone rows
can't see in 256 cycles. The measured ratios carry it into the model.

ngspice has no periodic noise analysis and its devices are silent in a
transient, so the OTA noise is an estimate and is labelled as one
wherever it appears.

The model bench (``python3 -m marten.modelbench``) runs these blocks at
its corner through signoff's header and netlist, once at 4 kHz and once
at 40 kHz, and prints the lowest SNR over the tone grid with the mismatch
draw (snr_db, and snr_fast_db with f0 at 10 kHz and the band at 9990 to
10010 Hz). The tone bench runs the same blocks at its own corner and
mismatch sample after the transistor run, replays its 224 recorded
decisions in the model with the same input and dither codes, and prints
model_difference_db, the amplitude difference of the two.
