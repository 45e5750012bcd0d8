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
     - (VREFP + VREFN)/2 from a poly divider, high impedance, open in power-down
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
from the next rising edge. Release PD away from a CLK edge, in the low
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

@TABLE@

Resolution
~~~~~~~~~~

The SNR in the 20 Hz band around f0 at -6 dBFS depends on the tone's
frequency and its phase against the clock, because a second-order 1-bit
loop is tonal. The figure is therefore the lowest over ten tones from 991
to 1009 Hz and four start phases, 65,536 cycles each, with a fixed-seed
draw of the capacitor mismatch from the kit's MIM matching. The dither
lifts the lowest point by about 1 dB. Figure 2 shows the lowest over the
phases at each tone, at each corner, and at typical without the dither.

@NOISE@

.. figure:: spectrum.png

   Figure 1. Spectrum of the model's bitstream at typical, 1005 Hz at
   -6 dBFS, 65,536 cycles, 4-term Blackman-Harris window. The notch sits
   at 1 kHz, inside the 990 to 1010 Hz band.

.. figure:: snr_grid.png

   Figure 2. Lowest SNR over four start phases at each tone of the grid,
   from the model with each corner's block simulations and the mismatch
   draw, and at typical with the dither's levels set to their mean.

Area
----

The drawn core (both OTAs with their CMFB, the sampling and reset
switches, and the capacitor arrays with dummies) is 371.0 x 325.6 um,
120,798 um2, DRC clean in Magic and KLayout and LVS matched. The other
blocks (comparator, DAC latch, clock generator, bias, VCM divider and
sequencer) are not drawn yet, so the macro has no drawn area. Their
capacitors alone take about 2,100 um2 of MIM cells (six 17.56 x 16.1 um
units in the VCM block and the clock generator's four delay capacitors),
and the sequencer, placed and routed by the stock flow, takes @FLOWAREA@.
The macro will therefore be somewhat larger than 125,000 um2, a figure
that is not signed off.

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
