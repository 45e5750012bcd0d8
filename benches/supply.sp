* MARTEN supply current while converting
* One run covers both clocks. The macro converts at 4 kHz from power-up, and the clock then changes to
* 40 kHz without a new power-down, so the 32 cycles to READY are simulated once.
.param vdd=1.8
.param tclk=250u
.param tfast=25u
.param pd_release={1.25*tclk}
.param switch_at={38*tclk} $ the last of the 38 slow pulses ends here
.param tone_hz=1005.3
.param tone_stop={19/(2*tone_hz)} $ a zero crossing of the slow tone between the slow average and the change
.param tstop={switch_at+6.75*tfast}
.param vrefp=1.25
.param vrefn=0.35
.param vcm_in={(vrefp+vrefn)/2}
.csparam period={tclk}
.csparam slow_from={33.5*tclk}
.csparam slow_to={37.5*tclk}
.csparam switch_at={switch_at}
.csparam fast_from={switch_at+2.5*tfast}
.csparam fast_to={switch_at+6.5*tfast}
.csparam supply_v={vdd}

.include ../circuits/marten.spice
.include ../circuits/resonator.spice
.include ../build/sequencer.spice

* supply, ramped with PD high
VDD vdd 0 PWL(0 0 10u {vdd})
VSS vss 0 0

* clock, 38 cycles at 4 kHz, then 40 kHz
VCLK clk_src clk_fast PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk} 38)
VCLKFAST clk_fast 0 PULSE(0 {vdd} {switch_at+tfast/2} 1n 1n {tfast/2-1n} {tfast})
RCLK clk_src clk 1k

* power-down
VPD pd_src 0 PWL(0 0 10u {vdd} {pd_release} {vdd} {pd_release+10n} 0)
RPD pd_src pd 1k

* reference
VREFP refp_src 0 {vrefp}
VREFN refn_src 0 {vrefn}
RREFP refp_src vrefp 1k
RREFN refn_src vrefn 1k

* tone near f0, -6 dBFS
* The second source of each side repeats the slow tone from its zero crossing at tone_stop, where it
* is in antiphase, so the two cancel from there on and the tone ten times faster takes over.
VINP inp_src inp_stop SIN({vcm_in} 0.225 {tone_hz} 0 0 0)
VINPSTOP inp_stop inp_fast SIN(0 0.225 {tone_hz} {tone_stop} 0 0)
VINPFAST inp_fast 0 SIN(0 0.225 {10*tone_hz} {tone_stop} 0 0)
VINN inn_src inn_stop SIN({vcm_in} -0.225 {tone_hz} 0 0 0)
VINNSTOP inn_stop inn_fast SIN(0 -0.225 {tone_hz} {tone_stop} 0 0)
VINNFAST inn_fast 0 SIN(0 -0.225 {10*tone_hz} {tone_stop} 0 0)
RINP inp_src inp 10k
RINN inn_src inn 10k

* device under test
XDUT vdd vss clk pd inp inn vrefp vrefn vcm bit ready marten

* next stage, on a supply of its own so that its current is not the macro's
VLOAD vload 0 PWL(0 0 10u {vdd})
XBITFF clk bit vss vss vload vload bit_q sky130_fd_sc_hd__dfxtp_1
XREADYFF clk ready vss vss vload vload ready_q sky130_fd_sc_hd__dfxtp_1

.save i(VDD) v(ready) v(clk)
* KLU runs the whole circuit about three times faster than the default solver. Gear keeps the
* comparator's regeneration from ringing. Tolerances are ngspice's defaults.
.option klu method=gear
* A maximum step of tclk/50 keeps each clock edge under the step control. The 40 kHz part keeps the
* same step, a fifth of its period, and gave the figure of a separate 40 kHz run within 0.005 uA.
.tran 0.1u {tstop} 0 {tclk/50}

.control
set num_threads=1
run

* READY before the slow average, or the run fails
let threshold = supply_v/2
meas tran ready_at when v(ready)=$&threshold rise=1 to=$&slow_from
let ready_cycles = ready_at/period
print ready_cycles

* the fast clock through its average, or the run fails
meas tran fast_first when v(clk)=$&threshold rise=1 from=$&switch_at
meas tran fast_sixth when v(clk)=$&threshold rise=6 from=$&switch_at to=$&fast_to
let fast_clock_khz = 5/(fast_sixth - fast_first)/1000
print fast_clock_khz

* average over one period of the tone at each clock, from the cycle after READY at 4 kHz and from
* the third cycle after the change at 40 kHz
meas tran idd avg i(VDD) from=$&slow_from to=$&slow_to
let idd_ua = -idd*1e6
print idd_ua
meas tran idd_fast avg i(VDD) from=$&fast_from to=$&fast_to
let idd_fast_ua = -idd_fast*1e6
print idd_fast_ua
.endc
.end
