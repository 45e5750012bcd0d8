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
long for the same reason, and its two nodes carry 200 fF of MIM each,
because in tone runs at ss the latch changed state in one time step with
nothing driving it (doc/failures.rst). Both hold their state at ngspice's default
tolerances, and the comparator's input pair (24/2 um lvt) keeps its
offset near 1.3 mV sigma (schematic, run C3 in the README), because a
quantiser offset of 0.01 VREF costs the ideal loop's model, with 0.03
VREF of dither, about 1.5 dB of its lowest SNR over the tone grid (a
design run of marten.loop, not kept as a numbered run).

The sequencer holds HOLD high from PD until the 32nd rising CLK edge after
PD falls. HOLD closes a T-switch across each integrating capacitor and
forces the comparator's SR latch to y = +1, so the first DAC level after
READY is known.

Comparator inside the macro
---------------------------

When P2 rises, the StrongARM's 24/2 um input pair draws about 100 fC of
channel charge from each input. On I2's output alone, about 0.1 pF at the
time scale of a decision, that pulled the common mode of X2P and X2N down
by 190 mV at ss and 270 mV at ff, and the decision was made on a
disturbed x2: code 3's threshold in the macro was 50.2 mV at ff against
31.25 mV on the comparator deck. The comparator now carries its own
kickback load, four cap_mim_m3_1 units (about 2 pF) from each input to
VSS, placed inside the block so that it stays on the comparator's side of
any switch that a later mode puts in front of it. The dip is now 44 to 72
mV, and a change of the deck's source impedance from 10 kOhm with 1 pF to
10 kOhm alone moves code 3 by 2 mV, where two units a side left 5 mV
(design runs K2 to K11, 2026-12-21). The load slows I2's output a
little and raised the loop's lowest signal phase margin (73.1, 80.5 and
69.7 degrees at tt, ss and ff, run K10).

At the time scale of a decision, I2's output behaves like about 0.5 pF
behind 100 kOhm, its closed-loop output resistance, so the comparator
deck of the model (benches/model/comparator.sp), the comparator bench and
the clocks bench drive the comparator through 100 kOhm and 0.5 pF a side.
The model bench checks that this stays true in the macro. Its in-macro
deck (benches/model/macro_threshold.sp) holds the DAC at y = +1 and the
dither at code 3, and releases the extracted core from HOLD for one cycle
at a time after 12 cycles of HOLD, in which the common-mode loops settle.
The first transfer after a release gives x2 = (u + VREF)/4, and the
decision on it follows a decision on x2 = 0, which is a 0. Ten releases
step x2 by 0.45 mV across 2 mV either side of the comparator deck's code
3 after a 0, and the row macro_threshold holds the difference within 2
mV. A slow ramp without the releases kept an oscillation of about 1 mV at
fs/4 from the charge of the T-switches' release, so it could not resolve
0.5 mV (doc/failures.rst).

Comparator dither
-----------------

The sequencer's DITHER0 and DITHER1 move the comparator's threshold by a
pseudo-random step in every cycle. They change just after each rising CLK
edge and hold through the P2 in which the comparator decides. With
code = 2 DITHER1 + DITHER0 the shift is u (2 DITHER0 - 1) + 2u (2 DITHER1
- 1), so the codes give -3u, -u, +u and +3u. A positive shift means that
you need INP - INN that much higher for BIT = 1.

Each bit has two pairs of 2.7/7 um lvt devices on DP and DN beside the
input pair, one unit a side for DITHER0 and two for DITHER1. Their gates
are wired to TAPP and TAPN, the divider taps 150 mV above and below VCM,
and the raising pair has TAPP on the DN side while the lowering pair has
the taps the other way round. A series nfet from each pair's source to
TAIL (2 um for DITHER0, 4 um for DITHER1) enables the raising pair while
the bit is high and the lowering pair while it is low. The enabled pair
unbalances the drain currents like an input of about its W/L against the
input pair's times the 0.3 V between the taps, and it shares TAIL with
the input pair so that the ratio holds at the corners. Each tap has four
cap_mim_m3_1 units in the vcm block, because the pairs draw their gate
charge from the taps when P2 rises. Pairs whose gates were swapped
between the taps by transmission gates gave uneven levels
(doc/failures.rst).

Once the kickback load was in place, the 1.2/3.5 um pairs of the first
dither gave levels that spread by 1.37 times from ss to ff. Longer pairs,
four tap units and wider enables together bring the spread to 1.05, and
no one of them alone did (doc/failures.rst). The model bench measured the
largest level as 0.0326, 0.0326 and 0.0343 VREF at tt, ss and ff (design
run K7, 2026-12-21), near the middle of the dither_size window (0.027 to
0.040 VREF), with code 3 at 29.4, 29.25 and 30.75 mV. The comparator
deck alone gave about 0.028 VREF at the crossed corner ss_cold_1v98 and
0.032 at ss_passives_low.

A mismatch between the raising and the lowering pair of a bit moves the
mean of the levels, which is the offset that the loop sees. Over the ten
fixed-seed mismatch samples at tt the offset's mean minus and plus three
sigma are -3.84 and +3.64 mV, with the unit between 9.75 and 10.0 mV
(design run K8 of the comparator bench).

In power-down the divider opens and the taps float. They meet only gates,
and every path from the dither pairs to VSS runs through TAIL, which is
off while P2 is low, so nothing in the dither draws static current at
either level of the bits. At ff and 105 C the comparator's supply
current in power-down is 1.00 to 1.04 nA, all leakage (a design run with
the comparator, the clock generator and the divider held in power-down,
not kept).

The comparator bench searches codes 1 and 2, which enable each dither
pair once, in windows around the levels of a 9 mV unit, and reports an
error when a threshold ends at the edge of its window. The clocks bench
ties both taps to VCM, so that its 1 mV decisions stay 1 mV from the
threshold.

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
window is judged at the three sign-off corners only. The window was
chosen on the grid of ten band tones, before f0 joined it, and with the
edge lines counted partly (SNR at f0 below).

The tone run saves both dither bits, and the tone bench compares the code
of every decision with the model's generator (row tone_dither). A
sequence that stopped at READY would fail that row, and a dither pair
wired to one tap would fail dither_size.

SNR at f0
---------

A tone at exactly f0 is the second-order loop's worst case. With
z^-1 replaced by -z^-2, NTF = 1 + z^-2 is the first-order lowpass NTF
1 - z^-1, so the bandpass loop is two first-order loops interleaved, one
on the even and one on the odd cycles. A tone at fs/4 reaches them as two
constant inputs, u sin(phi) and u cos(phi). At start phases 0 and pi/2
one of them is almost zero, and a first-order loop with an input near
zero falls into an idle pattern whose tones lie at a frequency that grows
with the input, so they land in the band. A dither breaks such tones
only if it is about as large as the quantiser's step, far more than the
0.03 VREF that the band tones allow. The tones beside f0 (999.5 to 1000.5
Hz) drift slowly through the same patterns.

With the measured parameters of run K7 (tt, ss and ff, the chip's
dither, the fixed-seed mismatch draw), the lowest SNR over the four tones
at and beside f0 is 49.8, 50.3 and 50.4 dB, against 51.1 to 52.4 dB over
the ten band tones, worst of three noise seeds (runs/f0_attempts.md).
Three attempts were made on the model, each at every corner:

.. list-table::
   :header-rows: 1

   * - Attempt
     - Best variant
     - Lowest over the grid
   * - Dither: 2, 4, 8 and 16 levels from 0.02 to 0.05 VREF
     - 16 levels at 0.05 VREF
     - 50.5 dB
   * - Notch position: c trimmed so that the notch, finite gain
       included, lies at f0, 0.1 Hz or 0.2 Hz either side
     - 0.1 Hz above f0
     - 52.1 dB
   * - OTA gain: 10, 20 and 40 dB more than measured
     - 20 dB more
     - 51.2 dB

Only the notch moves the figure at f0. The finite gain of the OTAs moves
the notch by about -0.37 Hz, and the drawn ratios by a further -0.04 to
-0.15 Hz, so the notch lies 0.43 to 0.52 Hz below f0 (row notch_offset).
Placed 0.1 Hz above f0, it lifts f0 to 52.5 to 52.9 dB and the lowest
over the grid to 52.1 dB, at every corner. That needs bc about 0.094%
larger, a trim of about 4 fF across each Cfb, which the drawn core does
not have yet, and the margin is small: 0.2 Hz either side of the best
place costs about a decibel, and the 3-sigma MIM mismatch of b and c
moves the notch by about 0.4 Hz. The snr row is therefore unmet and
listed in signoff/pending with these figures. The fourth-order mode is
the design's answer at f0.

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
10010 Hz).

The grid holds ten tones from 991 to 1009 Hz, 2 Hz apart, and four at
f0 and beside it (999.5, 1000, 1000.25 and 1000.5 Hz), each at start
phases 0, pi/4, pi/2 and 3 pi/4, 65,536 cycles after 32 discarded. A
synchronous impedance measurement derives its current from the clock, so
a tone at exactly f0 is what you will most often convert, and it is the
loop's worst case (SNR at f0 below). At 40 kHz the band tones keep their
offsets in hertz, because the band is 20 Hz wide at either clock, and the
tones near f0 keep theirs as a share of the clock (9995, 10000, 10002.5
and 10005 Hz). The SNR is taken in 990 to 1010 Hz with a Blackman-Harris
window after the tone is fitted out, and a line that lies within a main
lobe of a band edge is counted whole on the side where its centre lies.
Counting the bins alone took half of a line on an edge, by an amount that
moved with the record length (doc/failures.rst).

The bench also prints notch_offset_hz, the NTF zeros' distance from f0
with the mismatch draw, from the eigenvalues of one cycle of the model
linearised at the centre of the swing, so that each OTA's finite gain
moves them as it does in the circuit (about -7.25/A x fs/4pi, -0.4 Hz at
75 dB).

The tone bench runs the same blocks at its own corner and mismatch
sample after the transistor run and replays its 224 recorded cycles in
the model twice. The free replay, with the model's noise and its own
decisions, gives model_difference_db, the amplitude difference that
model_agreement holds. The forced replay applies the run's own decisions
at the model's DAC, with the noise off, so that the model's x2 follows
the circuit's cycle by cycle. It prints bit_errors, the cycles whose
decision still differs, and decision_error_mv, the largest distance of
the model's x2 from its threshold in those cycles, which the row
decision_error holds at 3 mV. An amplitude alone can't tell a model with
no dither or with its decisions a cycle late from a good one, and a
decision can differ only where x2 lies within the model's own error of
the threshold. The bench also prints x2_error_mv, the largest difference
between the model's x2 and the circuit's, read at each cycle's sampling
instant.

The forced replay runs the resonator open, so its x2 follows every error
of scale between the input and the DAC with the resonator's gain near
f0 (about 15 at 1005.3 Hz). The input is therefore taken in units of the
reference that the block runs measured, and sampled where P1E falls in
the saved waveforms rather than at the 1 us grid's clock edges, because
the nominal reference (0.3% off) and the grid's half microsecond each put
15 to 20 mV into the replay's x2.
