MARTEN datasheet
================

MARTEN is a second-order switched-capacitor bandpass sigma-delta
modulator for a battery-management chip. It digitises a differential
signal near a quarter of its clock, the response of a cell to an injected
current near 1 kHz, into a 1-bit stream with its quantisation noise
notched out of a 20 Hz band around f0 = fs/4. It is a hard macro on
SKY130 with 1.8 V devices.

You supply the clock (4 kHz for f0 = 1 kHz, or 40 kHz for 10 kHz), a
0.9 V differential reference that sets full scale, and the input at the
common mode that the macro gives on VCM. The bitstream leaves on BIT, to
be sampled on the rising clock edge. The macro has no trim, and every
offset and gain below is untrimmed.

How it works
------------

The loop filter is a lossless-discrete-integrator resonator: a delaying
integrator I1 and a non-delaying integrator I2, with I2 fed back into I1
through a capacitor ratio of 2. That one ratio of unit capacitors places
the noise-transfer zeros at fs/4. A StrongARM comparator with an SR latch
is the quantiser, and the decision of the previous cycle drives the DAC,
which shares the input's sampling capacitor. Normalised to the
reference, the loop is

.. code-block:: text

   x2[n]   = x2[n-1] + x1[n]
   y[n]    = sgn(x2[n] + d[n])
   x1[n+1] = x1[n] + (u[n] + y[n-1])/4 - 2 x2[n]

so that NTF = 1 + z^-2 and STF = z^-1. d[n] is a small pseudo-random
dither at the quantiser (four levels, up to about 0.03 of the reference),
which breaks the idle tones of the 1-bit loop. doc/design.rst describes
the circuit.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
   * - CLK
     - input
     - 4 kHz clock, 50% duty (40 kHz in the fast-clock mode)
   * - PD
     - input
     - power-down, active high, asynchronous. Hold it high while VDD ramps
   * - INP, INN
     - input
     - differential input, common mode at VCM, full scale +-0.9 V differential
   * - VREFP, VREFN
     - input
     - reference, 1.25 V and 0.35 V
   * - VCM
     - output
     - (VREFP + VREFN)/2 from a poly divider, 140 to 162 kOhm, open in power-down
   * - BIT
     - output
     - bitstream, 1 when the input is above zero, sample on rising CLK
   * - READY
     - output
     - rises on the 32nd rising CLK edge after PD falls, falls with PD

Operation
---------

Hold PD high while VDD ramps, because the sequencer has no power-on reset.
When PD falls, the bias and the clock generator start at once, both
integrators are held in reset across their capacitors, the first decision
is forced to 1 and the dither sequence starts from its seed. READY rises
on the 32nd rising CLK edge after PD falls, and the bitstream is valid
from the next rising edge, unless VCM carries a capacitor (see the load
on VCM below). Release PD away from a CLK edge, in the low
half of the clock, so that the count is exactly 32. PD high stops the
clocks, the bias and the divider, and READY falls at once.

.. list-table:: Operating conditions
   :header-rows: 1

   * - Quantity
     - Value
   * - supply
     - 1.62 to 1.98 V
   * - temperature
     - -40 to 105 C
   * - clock
     - 4 kHz (f0 = 1 kHz) or 40 kHz (f0 = 10 kHz), 50% duty
   * - reference
     - 1.25 V and 0.35 V, through up to 1 kOhm
   * - input
     - up to 10 kOhm a side, -6 dBFS (0.45 V peak differential) for the
       figures below
   * - load on VCM
     - at most 10 nA of DC. A capacitor delays valid data, see below.

VCM is the midpoint of a poly divider of 94 kOhm segments across the
reference, decoupled by 2 pF inside the macro. Its output resistance is
151, 162 and 140 kOhm at tt, ss and ff (the vcm bench, row
vcm_output_resistance), so each 10 nA that you draw from it moves it by
up to 1.6 mV. Use it to set the common mode of your driver through a
high-impedance input, such as an amplifier's reference pin. READY counts
clock edges and does not wait for VCM. With a capacitance C on VCM, use
BIT only from five times 162 kOhm times C after PD falls, where that is
later than READY.

The macro draws 11.4 uA at tt and 27 C while converting at 4 kHz (row
supply_current). As information, the same bench gave 7.9 uA at ss
(1.62 V, -40 C) and 16.1 uA at ff (1.98 V, 105 C), 8.1 and 16.4 uA at
40 kHz (design runs S7 and S8, runs/supply_cost.md); the specification
limits the current at typical only.

Performance
-----------

The table gives every row of the specification and the project's own,
with the worst figure of each row's runs at each corner (over
temperatures, mismatch samples, clock rates, both integrators and every
phase). Source says whether a figure comes from the model, from the
extracted layout of the resonator core with the other blocks as
schematics, or from schematics alone. Model figures take their parameters
from block simulations on the extracted core at the same corner. The
corners are tt (1.8 V, 27 C), ss (1.62 V, -40 C, high resistors and
capacitors) and ff (1.98 V, 105 C, low resistors and capacitors).

Every figure but the snr row's comes from run C7, the CI run (``bash .ci/run``) on a clean
clone of commit aafe4d5 on 2026-12-20, made before the comparator's
kickback load, its present dither pairs and the SR latch's capacitors.
The table was generated from its values.csv files by
``python3 -m marten.results`` with ``--rst``, except the snr row, whose
cells were written from ``signoff/pending``: the row is unmet.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss
     - ff
     - Source
     - Run
   * - tone_typical
     - <= 0.3
     - dB
     - 0.07461
     -
     -
     - extracted layout
     - C7
   * - tone_corners
     - <= 0.3
     - dB
     - 0.04043
     - 0.04533
     - 0.01366
     - extracted layout
     - C7
   * - model_agreement
     - <= 0.5
     - dB
     - 0.03973
     - 0.04463
     - 0.01296
     - model against extracted layout
     - C7
   * - snr
     - >= 52
     - dB
     - 49.80, unmet
     - unmet
     - unmet
     - model
     - A4, see signoff/pending
   * - snr_fast_clock (stretch)
     - >= 52
     - dB
     - 72.93
     - 73.28
     - 72.49
     - model
     - C7
   * - supply_current_fast_clock (stretch)
     - <= 20
     - uA
     - 11.62
     -
     -
     - extracted layout
     - C7
   * - ota_gain
     - >= 62
     - dB
     - 74.94
     - 72.81
     - 76.38
     - extracted layout
     - C7
   * - signal_phase_margin
     - >= 55
     - deg
     - 71.1
     - 74.87
     - 69.25
     - schematic
     - C7
   * - cmfb_phase_margin
     - >= 55
     - deg
     - 75.12
     - 73.85
     - 75.72
     - schematic
     - C7
   * - supply_current
     - <= 20
     - uA
     - 11.37
     -
     -
     - extracted layout
     - C7
   * - powerdown_current
     - <= 1
     - uA
     - 0.02791
     - 0.01827
     - 0.0847
     - extracted layout
     - C7
   * - ready_common_mode
     - <= 20
     - mV
     - 1.686
     - 1.288
     - 8.132
     - extracted layout
     - C7
   * - ready_delay
     - = 32
     - cycles
     - 32
     - 32
     - 32
     - extracted layout
     - C7
   * - bias_startup
     - <= 250
     - us
     - 1.744
     - 2.089
     - 1.445
     - schematic
     - C7
   * - logic_bench
     - <= 0
     - count
     - 0
     -
     -
     - RTL in Icarus
     - C7
   * - logic_reset
     - <= 0
     - count
     - 0
     -
     -
     - RTL and synthesised netlist in Icarus
     - C7
   * - flow_setup_slack
     - >= 0
     - ns
     - 8.432
     -
     -
     - routed sequencer
     - C7
   * - flow_hold_slack
     - >= 0
     - ns
     - 0.1629
     -
     -
     - routed sequencer
     - C7
   * - flow_violations
     - <= 0
     - count
     - 0
     -
     -
     - routed sequencer
     - C7
   * - ready_common_mode_mismatch
     - <= 20
     - mV
     - 6.205
     - 4.063
     - 12.89
     - extracted layout
     - C7
   * - dither_size
     - 0.027 to 0.04
     - VREF
     - 0.03205
     - 0.028
     - 0.03485
     - comparator schematic, model bench
     - C7
   * - tone_dither
     - <= 0
     - count
     - 0
     - 0
     - 0
     - extracted layout
     - C7
   * - switch_resistance
     - <= 200
     - kOhm
     - 10.67
     - 47.21
     - 6.097
     - schematic
     - C7
   * - clock_gap
     - >= 20
     - ns
     - 48.93
     - 68.63
     - 39.92
     - schematic
     - C7
   * - clock_early
     - >= 1
     - ns
     - 3.449
     - 5.929
     - 2.471
     - schematic
     - C7
   * - comparator_decision
     - <= 50
     - ns
     - 9.811
     - 15.35
     - 7.315
     - schematic
     - C7
   * - clock_errors
     - <= 0
     - count
     - 0
     - 0
     - 0
     - schematic
     - C7
   * - clock_enable_idle
     - <= 0
     - count
     - 0
     - 0
     - 0
     - schematic
     - C7
   * - comparator_offset
     - -4.5 to 4.5
     - mV
     - -3.935
     -
     -
     - schematic
     - C7
   * - comparator_overdrive
     - <= 0
     - count
     - 0
     -
     -
     - schematic
     - C7
   * - comparator_overdrive_decision
     - <= 50
     - ns
     - 10.2
     -
     -
     - schematic
     - C7

Resolution
~~~~~~~~~~

The SNR in the 20 Hz band around f0 at -6 dBFS depends on the tone's
frequency and its phase against the clock, because a second-order 1-bit
loop is tonal. The figure is therefore the lowest over ten tones from 991
to 1009 Hz and four at f0 and beside it (999.5, 1000, 1000.25 and 1000.5
Hz), each at four start phases, 65,536 cycles each, with a fixed-seed
draw of the capacitor mismatch from the kit's MIM matching. A line on a
band edge is counted whole on the side where its centre lies.

What you get depends on where your tone lies. A tone at exactly f0, which
a synchronous impedance measurement derives from the clock, is the
second-order mode's worst case: the model gives 49.8 to 50.4 dB there at
tt, ss and ff, against 51.1 to 52.4 dB over the ten band tones (worst of
three noise seeds, run K7, runs/f0_attempts.md). The specification's 52
dB is therefore not met at f0, and the snr row is listed as unmet in
signoff/pending. If you can choose the tone, place it a few hertz from
f0. With the notch trimmed 0.1 Hz above f0 the model reaches 52.1 dB over
the whole grid, but the drawn core has no such trim (doc/design.rst, SNR
at f0). Figure 2 shows the lowest over the phases at each tone, at each
corner, and at typical without the dither.

.. list-table:: Model parameters and noise (model bench, run C7 on commit aafe4d5, before the comparator's
   kickback load, its present dither pairs and the SR latch's capacitors)
   :header-rows: 1

   * - Quantity
     - Unit
     - tt
     - ss
     - ff
   * - OTA of I1, input noise density at 1 kHz (estimate from .noise)
     - nV/rtHz
     - 184
     - 181
     - 191
   * - OTA of I2, input noise density at 1 kHz (estimate from .noise)
     - nV/rtHz
     - 201
     - 195
     - 210
   * - OTA of I1, rms at its summing node a transfer (estimate from .noise)
     - uV
     - 51
     - 41
     - 63
   * - OTA of I2, rms at its summing node a transfer (estimate from .noise)
     - uV
     - 49
     - 39
     - 60
   * - kT/C across Ci1 a transfer, both halves
     - uV
     - 137
     - 120
     - 153
   * - kT/C across Ci2 a transfer, both halves
     - uV
     - 129
     - 113
     - 145
   * - OTA gain at the centre of the swing, I1
     - dB
     - 76.8
     - 74.6
     - 78.4
   * - OTA gain at the centre of the swing, I2
     - dB
     - 75.0
     - 72.8
     - 76.4
   * - charge-transfer ratio c = Cfb/Ci1, extracted core
     - 
     - 1.99981
     - 1.99995
     - 1.99983
   * - charge-transfer ratio b = Cs2/Ci2, extracted core
     - 
     - 0.99970
     - 0.99982
     - 0.99974
   * - notch from fs/4 set by b c alone, with the mismatch draw
     - Hz
     - -0.17
     - -0.05
     - -0.14
   * - largest dither level
     - VREF
     - 0.0321
     - 0.0280
     - 0.0348
   * - mean SNR over the tone grid
     - dB
     - 54.08
     - 54.42
     - 53.87

.. figure:: spectrum.png

   Figure 1. Spectrum of the model's bitstream at typical, 1005 Hz at
   -6 dBFS, 65,536 cycles, 4-term Blackman-Harris window. The notch sits
   at 1 kHz, inside the 990 to 1010 Hz band.

.. figure:: snr_grid.png

   Figure 2. Lowest SNR over four start phases at each tone of the grid,
   from the model with each corner's block simulations and the mismatch
   draw, and at typical with the dither's levels set to their mean.
   Figures 1 and 2 were made by ``scripts/datasheet_plots.py`` (``make
   plots``) from the parameter records of run C7's model bench.

Area
----

The drawn core (both OTAs with their CMFB, the sampling and reset
switches, and the capacitor arrays with dummies) is 371.0 x 325.6 um,
120,798 um2, DRC clean in Magic and KLayout and LVS matched. The other
blocks (comparator, DAC latch, clock generator, bias, VCM divider and
sequencer) are not drawn yet, so the macro has no drawn area. Their
capacitors alone take about 2,100 um2 of MIM cells (six 17.56 x 16.1 um
units in the VCM block and the clock generator's four delay capacitors),
and the sequencer, placed and routed by the stock flow, takes a die of
3,877 um2 at 30% utilisation (flow bench, run C7). The macro will
therefore be somewhat larger than 127,000 um2, a figure that is not
signed off.

.. figure:: layout.png

   Figure 3. The resonator core, drawn in Magic from the kit's device
   generators.

Limits of this datasheet
------------------------

- The OTA noise is an estimate from .noise at the OTAs' operating point,
  not a periodic noise analysis, which ngspice does not have.
- Noise in the transistor runs is absent: ngspice's devices are silent in
  a transient, so the tone rows carry no circuit noise. The model adds
  kT/C and the OTA noise estimate.
- The fast-clock figures (40 kHz, f0 = 10 kHz) are stretch rows: they are
  reported and gate nothing.
- Crossed corners (one process corner with the other's supply and
  temperature) are run outside CI with ``make crossed``. At two of them
  the largest dither level is 0.026 VREF, just below the window of the
  dither_size row, which is judged at the three corners above.
