* MARTEN wake from power-down
.param vdd=1.8
.param tclk=250u
.param pd_release={1.25*tclk}
.param tstop={pd_release+32*tclk}
.param vcm_target=0.8
.csparam vcm_target={vcm_target}
.csparam period={tclk}
.csparam supply_v={vdd}

.include ../circuits/marten.spice
.include ../circuits/resonator.spice
.include ../build/sequencer_cosim.spice

* supply, ramped in 10 us with PD high
VDD vdd 0 PWL(0 0 10u {vdd})
VSS vss 0 0

* clock, and PD released in the middle of P2
VCLK clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 1k
VPD pd_src 0 PWL(0 0 10u {vdd} {pd_release} {vdd} {pd_release+10n} 0)
RPD pd_src pd 1k

* reference and a quiet input
VREFP refp_src 0 1.25
VREFN refn_src 0 0.35
RREFP refp_src vrefp 1k
RREFN refn_src vrefn 1k
VINP inp_src 0 {vcm_target}
VINN inn_src 0 {vcm_target}
RINP inp_src inp 10k
RINN inn_src inn 10k

* device under test
XDUT vdd vss clk pd inp inn vrefp vrefn vcm bit ready marten

* next stage, on a supply of its own so that its current is not the macro's
VLOAD vload 0 PWL(0 0 10u {vdd})
XBITFF clk bit vss vss vload vload bit_q sky130_fd_sc_hd__dfxtp_1
XREADYFF clk ready vss vss vload vload ready_q sky130_fd_sc_hd__dfxtp_1

.save v(clk) v(ready) v(xdut.xres.x1p) v(xdut.xres.x1n) v(xdut.x2p) v(xdut.x2n)
* KLU runs the whole circuit about three times faster than the default solver. Gear keeps the
* comparator's regeneration from ringing. Tolerances are ngspice's defaults.
.option klu method=gear
* A maximum step of tclk/50 keeps each clock edge under the step control. tclk/10 ran no faster.
.tran 0.1u {tstop} 0 {tclk/50}

.control
set num_threads=1
* ngspice cuts trtol to 1 where XSPICE devices are present, so restore its default of 7
set xtrtol=7
run

* edges from PD release to READY
let threshold = supply_v/2
meas tran first_edge when v(clk)=$&threshold rise=2
meas tran ready_at when v(ready)=$&threshold rise=1

* common mode of each integrator at READY
let cm1_wave = (v(xdut.xres.x1p)+v(xdut.xres.x1n))/2
let cm2_wave = (v(xdut.x2p)+v(xdut.x2n))/2
meas tran cm1 find cm1_wave at=$&ready_at
meas tran cm2 find cm2_wave at=$&ready_at
let cm_error_mv = abs(cm1 - vcm_target)*1000
print cm_error_mv
let cm_error_mv = abs(cm2 - vcm_target)*1000
print cm_error_mv

* whole cycles only: READY off a clock edge counts as no delay
let cycles = (ready_at - first_edge)/period
let whole = floor(cycles + 0.5)
let delay_cycles = (abs(cycles - whole) lt 0.01)*(whole + 1)
print delay_cycles
.endc
.end
