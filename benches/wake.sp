* MARTEN core common mode after wake-up
* The sequencer is left out: BIAS_EN and HOLD come from sources timed as it drives them, so a
* mismatch sample costs a short run.
.param vdd=1.8
.param tclk=250u
.param pd_release={1.25*tclk}
.param ready_at={pd_release+31.25*tclk} $ the 32nd rising CLK edge after PD release
.param vcm_target=0.8
.csparam vcm_target={vcm_target}
.csparam ready_at={ready_at}

.include ../circuits/bias.spice
.include ../circuits/vcm.spice
.include ../circuits/clockgen.spice
.include ../circuits/comparator.spice
.include ../circuits/resonator.spice

* supply, ramped in 10 us with the macro powered down
VDD vdd 0 PWL(0 0 10u {vdd})
VSS vss 0 0

* enable at PD release in the middle of P2, integrators held in reset throughout
VEN en_src 0 PWL(0 0 {pd_release} 0 {pd_release+10n} {vdd})
REN en_src en 1k
VHOLD hold_src 0 PWL(0 0 10u {vdd})
RHOLD hold_src hold 1k

* clock
VCLK clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 1k

* DAC level as the comparator forces it in reset
VDP dp_src 0 PWL(0 0 10u {vdd})
VDN dn_src 0 0
RDP dp_src dp 1k
RDN dn_src dn 1k

* reference and a quiet input
VREFP refp_src 0 1.25
VREFN refn_src 0 0.35
RREFP refp_src vrefp 1k
RREFN refn_src vrefn 1k
VINP inp_src 0 {vcm_target}
VINN inn_src 0 {vcm_target}
RINP inp_src inp 10k
RINN inn_src inn 10k

* bias, common mode and clocks
XBIAS vdd vss en ib1 ib2 bias
XVCM vdd vss vrefp vrefn vcm en tapp tapn vcm
XCLK vdd vss clk en p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen

* device under test
XRES vdd vss inp inn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn hold ib1 ib2 x2p x2n resonator

* loads, the comparator with its latch forced and its dither bits low, and the VCM pin's driver
XCMP vdd vss x2p x2n p2 p2eb bit bitb hold vss vss tapp tapn comparator
CVCM vcm vss 1p

.save v(xres.x1p) v(xres.x1n) v(x2p) v(x2n) v(vcm)
.option method=gear
.tran 1u {ready_at} 0 {tclk/50}

.control
set num_threads=1
run

* common mode of each integrator where READY would rise
let cm1_wave = (v(xres.x1p)+v(xres.x1n))/2
let cm2_wave = (v(x2p)+v(x2n))/2
meas tran cm1 find cm1_wave at=$&ready_at
meas tran cm2 find cm2_wave at=$&ready_at
meas tran vcm_pin find v(vcm) at=$&ready_at
let vcm_error_mv = (vcm_pin - vcm_target)*1000
print vcm_error_mv
let cm_error_mv = abs(cm1 - vcm_target)*1000
print cm_error_mv
let cm_error_mv = abs(cm2 - vcm_target)*1000
print cm_error_mv
.endc
.end
