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
