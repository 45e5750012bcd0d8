* MARTEN supply current while converting
.param vdd=1.8
.param tclk=250u
.param pd_release={1.25*tclk}
.param tstop={pd_release+41*tclk}
.param vrefp=1.25
.param vrefn=0.35
.param vcm_in={(vrefp+vrefn)/2}
.param tone_hz={1005.3*250u/tclk}

.include ../circuits/marten.spice
.include ../circuits/resonator.spice
.include ../build/sequencer.spice

* supply, ramped with PD high
VDD vdd 0 PWL(0 0 10u {vdd})
VSS vss 0 0

* clock and power-down
VCLK clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 1k
VPD pd_src 0 PWL(0 0 10u {vdd} {pd_release} {vdd} {pd_release+10n} 0)
RPD pd_src pd 1k

* reference
VREFP refp_src 0 {vrefp}
VREFN refn_src 0 {vrefn}
RREFP refp_src vrefp 1k
RREFN refn_src vrefn 1k

* tone near f0, -6 dBFS
VINP inp_src 0 SIN({vcm_in} 0.225 {tone_hz} 0 0 0)
VINN inn_src 0 SIN({vcm_in} -0.225 {tone_hz} 0 0 0)
RINP inp_src inp 10k
RINN inn_src inn 10k

* device under test
XDUT vdd vss clk pd inp inn vrefp vrefn vcm bit ready marten

* next stage, on a supply of its own so that its current is not the macro's
VLOAD vload 0 PWL(0 0 10u {vdd})
XBITFF clk bit vss vss vload vload bit_q sky130_fd_sc_hd__dfxtp_1
XREADYFF clk ready vss vss vload vload ready_q sky130_fd_sc_hd__dfxtp_1

.save i(VDD) v(ready)
* KLU runs the whole circuit about three times faster than the default solver. Gear keeps the
* comparator's regeneration from ringing. Tolerances are ngspice's defaults.
.option klu method=gear
* A maximum step of tclk/50 keeps each clock edge under the step control. tclk/10 ran no faster.
.tran 0.1u {tstop} 0 {tclk/50}

.control
set num_threads=1

* average over six cycles, two after READY
run
let period = 250e-6
let from = 35.5*period
let to = 41.5*period
meas tran idd avg i(VDD) from=$&from to=$&to
let idd_ua = -idd*1e6
print idd_ua

* repeat at 40 kHz
alterparam tclk=25u
reset
run
let period = 25e-6
let from = 35.5*period
let to = 41.5*period
meas tran idd_fast avg i(VDD) from=$&from to=$&to
let idd_fast_ua = -idd_fast*1e6
print idd_fast_ua
.endc
.end
