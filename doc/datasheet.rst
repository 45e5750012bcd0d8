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
