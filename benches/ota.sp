OTA gain inside the resonator core over the integrator swing
* A fs/4 square wave at the input makes the resonator ring up, so that x1 and x2 pass through
* their whole swing. At the end of each integrating phase the summing nodes and outputs are
* settled, and marten.gain takes each OTA's gain from the slope between them.
.param vdd=1.8
.param tclk=250u
.param release={4*tclk}
.param tstop={release+28*tclk}
.param pump=0.0675 $ 0.15 VREF differential, rings x1 past its swing within 24 cycles
.csparam supply_v={vdd}

.include ../circuits/bias.spice
.include ../circuits/vcm.spice
.include ../circuits/clockgen.spice
.include ../circuits/comparator.spice
.include ../circuits/resonator.spice

* supply, ramped, then the bias and clocks enabled
VDD vdd 0 PWL(0 0 10u {vdd})
VSS vss 0 0
VEN en_src 0 PWL(0 0 20u 0 20.01u {vdd})
REN en_src en 1k

* clock, and the integrators held in reset for four cycles
VCLK clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 1k
VHOLD hold_src 0 PWL(0 0 10u {vdd} {release} {vdd} {release+10n} 0)
RHOLD hold_src hold 1k

* DAC level held at y = +1
VDP dp_src 0 PWL(0 0 10u {vdd})
VDN dn_src 0 0
RDP dp_src dp 1k
RDN dn_src dn 1k

* reference
VREFP refp_src 0 1.25
VREFN refn_src 0 0.35
RREFP refp_src vrefp 1k
RREFN refn_src vrefn 1k

* input, a square wave at fs/4 changing in the middle of P2
VINP inp_src 0 PULSE({0.8+pump} {0.8-pump} {release+tclk/4} 1u 1u {2*tclk-1u} {4*tclk})
VINN inn_src 0 PULSE({0.8-pump} {0.8+pump} {release+tclk/4} 1u 1u {2*tclk-1u} {4*tclk})
RINP inp_src inp 10k
RINN inn_src inn 10k

* bias, common mode and clocks
XBIAS vdd vss en ib1 ib2 bias
XVCM vdd vss vrefp vrefn vcm en tapp tapn vcm
XCLK vdd vss clk en p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen

* device under test
XRES vdd vss inp inn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn hold ib1 ib2 x2p x2n resonator

* load, the comparator in reset with its dither bits low
XCMP vdd vss x2p x2n vss vdd bit bitb vss vss vss tapp tapn comparator
CVCM vcm vss 1p

.save v(p1) v(p2) v(xres.x1p) v(xres.x1n) v(xres.sum1p) v(xres.sum1n) v(x2p) v(x2n) v(xres.sum2p) v(xres.sum2n)
* The summing nodes move by about x/A, near 100 uV. With the default reltol both gains agree with a
* run at reltol 1e-5 within 0.01 dB, at a quarter of its cost.
.option method=gear vntol=1e-7
.tran 1u {tstop} 0 {tclk/50}

.control
set num_threads=1
run
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata gain.dat v(p1) v(p2) v(xres.x1p) v(xres.x1n) v(xres.sum1p) v(xres.sum1n) v(x2p) v(x2n) v(xres.sum2p) v(xres.sum2n)
print supply_v
.endc
.end
