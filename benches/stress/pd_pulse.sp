* MARTEN power-down pulse during a conversion
.param vdd=1.8
.param tclk=250u
.param pd_release=312.5u
.param tone_hz=1005.3
.param tone_vpk=0.225 $ peak a side, 0.45 V differential (-6 dBFS)
.param vrefp=1.25
.param vrefn=0.35
.param vref={vrefp-vrefn}

.param vcm_in={(vrefp+vrefn)/2}

* pulse timing
* Rising CLK edges fall at tclk/2 + n tclk, the n-th after the first PD release. The pulse starts in
* P2, 10 us before edge 65, and ends in P1, so that it cuts both phases and hides that edge from
* the sequencer.
.param pulse_start={tclk/2+65*tclk-10u}
.param pulse_end={pulse_start+20u}
.param record_from={pulse_end+31*tclk}
.param tstop={record_from+225*tclk+0.0625*tclk}
.csparam tone_hz={tone_hz}
.csparam tone_vpk={tone_vpk}
.csparam vref={vref}
.csparam supply_v={vdd}
.csparam record_from_s={record_from}
.csparam pulse_start_s={pulse_start}
.csparam pulse_end_s={pulse_end}

.include ../../circuits/marten.spice
.include ../../circuits/resonator.spice
.include ../../build/sequencer_cosim.spice

* supply, ramped with PD high
VDD vdd 0 PWL(0 0 10u {vdd})
VSS vss 0 0

* clock, low first
* Edges slower than about 5 ns make ngspice step across the kit flip-flops' internal transitions,
* which then count wrongly, so the clock has 1 ns edges.
VCLK clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 1k

* power-down, released in the middle of P2, then pulsed
VPD pd_src 0 PWL(0 0 10u {vdd} {pd_release} {vdd} {pd_release+10n} 0
+ {pulse_start} 0 {pulse_start+10n} {vdd} {pulse_end} {vdd} {pulse_end+10n} 0)
RPD pd_src pd 1k

* reference through its source impedance
VREFP refp_src 0 {vrefp}
VREFN refn_src 0 {vrefn}
RREFP refp_src vrefp 1k
RREFN refn_src vrefn 1k

* tone, -6 dBFS differential, through 10 kOhm a side
VINP inp_src 0 SIN({vcm_in} {tone_vpk} {tone_hz} 0 0 0)
VINN inn_src 0 SIN({vcm_in} {-tone_vpk} {tone_hz} 0 0 0)
RINP inp_src inp 10k
RINN inn_src inn 10k

* time points across the P2 edge
* P2 rises 40 to 70 ns after CLK falls over the corners. Where ngspice stepped across that edge in
* a few ns, the StrongARM rested balanced or decided against 70 mV, and the SR latch was set before P2
* rose. A time point every 1 ns from 30 to 90 ns after each falling CLK edge resolves the decision.
VSTEP step 0 PWL(0 0 29n 0 30n 0 31n 0.001 32n 0 33n 0.001 34n 0 35n 0.001 36n 0 37n 0.001 38n 0 39n 0.001 40n 0 41n 0.001 42n 0 43n 0.001 44n 0 45n 0.001 46n 0 47n 0.001 48n 0 49n 0.001 50n 0 51n 0.001 52n 0 53n 0.001 54n 0 55n 0.001 56n 0 57n 0.001 58n 0 59n 0.001 60n 0 61n 0.001 62n 0 63n 0.001 64n 0 65n 0.001 66n 0 67n 0.001 68n 0 69n 0.001 70n 0 71n 0.001 72n 0 73n 0.001 74n 0 75n 0.001 76n 0 77n 0.001 78n 0 79n 0.001 80n 0 81n 0.001 82n 0 83n 0.001 84n 0 85n 0.001 86n 0 87n 0.001 88n 0 89n 0.001 90n 0 {tclk} 0) r=0
RSTEP step 0 1meg

* device under test
XDUT vdd vss clk pd inp inn vrefp vrefn vcm bit ready marten

* next stage, on a supply of its own so that its current is not the macro's
VLOAD vload 0 PWL(0 0 10u {vdd})
XBITFF clk bit vss vss vload vload bit_q sky130_fd_sc_hd__dfxtp_1
XREADYFF clk ready vss vss vload vload ready_q sky130_fd_sc_hd__dfxtp_1
CVCM vcm vss 1p

.save v(clk) v(pd) v(bit) v(xdut.dp) v(ready) v(xdut.p2) v(xdut.xcmp.outp) v(xdut.xcmp.outn)

* options of the tone bench
.option klu method=gear bypass=0
.tran 1u {tstop} 0 1u

.control
set num_threads=1
* ngspice cuts trtol to 1 where XSPICE devices are present, so restore its default of 7
set xtrtol=7
run
rusage totiter traniter tranpoints accept rejected trantime

* write every time point, with digits enough for picoseconds at 0.1 s
set wr_singlescale
set wr_vecnames
option numdgt=12
wrdata glitch.dat v(bit) v(xdut.p2) v(xdut.xcmp.outp) v(xdut.xcmp.outn)
wrdata events.dat v(clk) v(xdut.dp) v(ready) v(pd)
print tone_hz
print tone_vpk
print vref
print supply_v
print record_from_s
print pulse_start_s
print pulse_end_s
.endc
.end
