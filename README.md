# MARTEN

MARTEN is a hard macro for a battery-management chip. It is a second-order
switched-capacitor bandpass sigma-delta modulator on SKY130 with 1.8 V
devices, with a lossless-discrete-integrator (LDI) resonator and a 1-bit
quantiser. With the clock at 4 kHz its noise notch sits at fs/4 = 1 kHz,
where it digitises a cell's response to an injected current for impedance
tracking. It runs from 1.62 to 1.98 V and from -40 to 105 C.

```
               +-----------+ BIAS_EN +--------+ IB1, IB2
  PD --------->| sequencer |----+--->|  bias  |-----------------+
  CLK --+----->|           |    |    +--------+                 |
        |      +-----------+    |    +--------+  VCM            |
        |        |HOLD  |READY  +--->|  vcm   |-------+         |
        |        |      +--> READY   +--------+       |         |
        |        |                                    v         v
        |   +----------+  P1, P2, P1E, P2E     +---------------------+
        +-->| clockgen |---------------------->|      resonator      |
            +----------+                       | Cs1 -> I1 -> Cs2 -> |
  INP, INN ----------------------------------->| I2, Cfb back to I1, |--X2P, X2N--+
  VREFP, VREFN ------------------------------->| DAC, CMFB, T-switch |            |
                 |HOLD            DP, DN  +--->+---------------------+            v
                 |               +----------+                            +------------+
                 |               | daclatch |<---------- BIT ------------| comparator |--> BIT
                 |               +----------+                            +------------+
                 +---------------------------- HOLD forces +1 ---------------^
```

The loop realises, in units of VREF = VREFP - VREFN,

```
x2[n]   = x2[n-1] + b x1[n]
y[n]    = sgn(x2[n])
x1[n+1] = x1[n] + a (u[n] + y[n-1]) - c x2[n]        a = 1/4, b = 1, c = 2
```

so that NTF = 1 + z^-2 and STF = z^-1. Only the ratio c = Cfb/Ci1 = 2, one
ratio of unit capacitors, places the notch. [doc/design.rst](doc/design.rst)
describes the circuit, its polarity and its timing.

## Results

RESULTS_TABLE

## Pins

| Pin | Direction | Description |
|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V |
| CLK | input | 4 kHz clock, 50% duty (40 kHz in the fast-clock mode) |
| PD | input | power-down, active high, asynchronous. Must be high while VDD ramps |
| INP, INN | input | differential input, common mode equal to VCM |
| VREFP, VREFN | input | reference, 1.25 V and 0.35 V (0.9 V differential) |
| VCM | output | (VREFP + VREFN)/2 from a poly divider, high impedance, open in power-down |
| BIT | output | bitstream, 1 = input above zero, sample on rising CLK |
| READY | output | rises on the 32nd rising CLK edge after PD falls, falls asynchronously with PD |

PD high holds every register of the sequencer in reset, stops the clock
generator and the bias, and opens the VCM divider. When PD falls, the bias
and the clocks start at once, both integrators are held in reset by
T-switches across their capacitors, and the first decision is forced to
+1. READY rises and the hold is released on the 32nd rising CLK edge.
Release PD away from a CLK edge so that the count is exactly 32.

## Use

You need the machine's tools on PATH: `signoff`, `ngspice`, `yosys` and
`make`, with the SKY130 kit under `$PDK_ROOT`. Two commands set up the
Python packages, synthesise the sequencer and run:

```
make tone     # converts the test tone at typical and prints amp_error_db
make test     # the unit tests, then signoff run on signoff/marten.toml
```

`signoff` is the project's sign-off tool, and the project needs it. Its
last line is the verdict, and only SIGNOFF PASS is signed off. SIGNOFF
OPEN means that everything that failed is on the pending list,
`signoff/pending`, which CI prints. CI runs `.ci/run`, which installs the
Python packages and runs `make test`.

## Verification

Each row is run by a plain ngspice deck in `benches/` at the corners of
the locked limits: tt (1.8 V, 27 C), ss (1.62 V, -40 C, high resistors and
capacitors) and ff (1.98 V, 105 C, low resistors and capacitors).
`tone_typical` also runs three fixed-seed mismatch samples at tt. The tone
bench runs the whole macro for 256 cycles, with the sequencer as the kit
cells' transistors, a -6 dBFS tone at 1005.3 Hz through 10 kOhm a side, the
reference through 1 kOhm and CLK with 1 ns edges through 1 kOhm. Its
script (`marten/tone.py`) discards the first 32 cycles, takes the amplitude
by Hann-windowed demodulation at the tone frequency, and fails the run when
the DAC level in any P2 differs from the decision of the cycle before.

The project adds rows of its own to the locked ones: the worst switch
resistance (`switch_resistance`), and the clock generator's gap and early
phases, the comparator's decision time and errors, and the idle clock in
power-down (`clocks` bench).

Every figure below is from the schematic with estimated wire loads; no
part is drawn yet. Rows that are not built yet are in `signoff/pending`.
