* StrongARM comparator with SR latch

.subckt comparator VDD VSS INP INN CLK CLKEB Q QB SET D0 D1 TAPP TAPN

* Every pmos is 0.25 um long or more. At 0.15 um a pfet_01v8 leaks about 0.1 uA per um at ff, 105 C.

* input pair and tail
* A threshold offset at the quantiser lowers the in-band SNR of this 1-bit loop, so the pairs are
* sized for an offset of about 1.3 mV sigma at tt.
XTAIL TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ off in reset, so no static current, wide for the large input pair
XINP DP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ lvt for headroom at 0.8 V common mode, ss 1.62 V -40 C, 48 um2 for offset
XINN DN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=24 l=2 ad=6.96 as=6.96 pd=48.58 ps=48.58 $ matched to XINP

* regenerative pair
* OUTP falls when INP is higher.
XNP OUTP OUTN DP VSS sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.8 um2 for offset
XNN OUTN OUTP DN VSS sky130_fd_pr__nfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XNP
XPP OUTP OUTN VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ 1.8 um2 for offset
XPN OUTN OUTP VDD VDD sky130_fd_pr__pfet_01v8 w=3 l=0.6 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matched to XPP

* precharge while CLK is low
XRDP DP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ clears the previous decision from the pair drains
XRDN DN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XRDP
XROP OUTP CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum, precharge has a whole P1
XRON OUTN CLK VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ matched to XROP

* gated buffers
* Equal loads on OUTP and OUTN in either latch state avoid a decision that favours the last one.
* A low threshold keeps the buffers quiet while both outputs dip together. It lies below the 0.68 V
* at which both outputs rested when the StrongARM stayed balanced in a tone run, so an unresolved
* decision leaves the SR latch as it was rather than driving both of its inputs at once.
* CLKEB (P2EB) closes the buffers before CLK falls, because the precharge can pull the high output
* down through the regenerative pair into the discharged drain node and reset the SR latch.
XBUFP SP OUTP CLKEB VDD VSS comparator_gate
XBUFN SN OUTN CLKEB VDD VSS comparator_gate

* SR latch, set by SP, forced to L = 1 while SET is high
* L and LB each drive one long feedback pair, so that each holds more than 1e-14 C of gate charge.
* With minimum feedback devices ngspice's step control ignored the latch, and a large step could
* settle it in its other state while the non-overlap delay switched.
XSETB SETB SET VDD VSS comparator_inv
XLB LB SP L SET VDD VSS comparator_nor3
XL L SN SETB LB VDD VSS comparator_aoi21

* output drivers
* Q and QB come from their own inverters, so their loads never reach the SR latch nodes.
XQ Q LB VDD VSS comparator_driver
XQB QB L VDD VSS comparator_driver

* dither pairs
* Each bit has a raising pair, with TAPP on the DN side, and a lowering pair with the taps swapped.
* The enabled pair shifts the threshold by about its W/L against the input pair's times the 0.3 V
* between the taps, and it shares TAIL with the input pair so that the ratio holds at the corners.
* The gates are wired to the decoupled taps and the pairs are enabled at their sources, because
* gates swapped between the taps by transmission gates lagged them during the decision, which made
* the levels uneven and almost flat at ss. A mismatch between the two pairs of a bit moves the offset.
* At 1.2/3.5 um the levels rose by 1.37 times from ss to ff once the kickback load was added, and
* at 2.4/7 um with the wider enables and more tap decoupling by 1.07 times.
XR0P DP TAPN raise0 VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=7 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ lvt like the input pair, long so that the levels move little with the corner
XR0N DN TAPP raise0 VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=7 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ unit
XL0P DP TAPP lower0 VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=7 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ unit
XL0N DN TAPN lower0 VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=7 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ unit
XR1P1 DP TAPN raise1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=7 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ unit
XR1P2 DP TAPN raise1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=7 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ unit
XR1N1 DN TAPP raise1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=7 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ unit
XR1N2 DN TAPP raise1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=7 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ unit
XL1P1 DP TAPP lower1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=7 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ unit
XL1P2 DP TAPP lower1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=7 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ unit
XL1N1 DN TAPN lower1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=7 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ unit
XL1N2 DN TAPN lower1 VSS sky130_fd_pr__nfet_01v8_lvt w=2.7 l=7 ad=0.783 as=0.783 pd=5.98 ps=5.98 $ unit

* dither pair enables
XD0B D0B D0 VDD VSS comparator_inv
XD1B D1B D1 VDD VSS comparator_inv
XER0 raise0 D0 TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ wide, a minimum switch degenerated the pair at ss and shrank its level
XEL0 lower0 D0B TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matched to XER0
XER1 raise1 D1 TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ twice XER0 for twice the pair
XEL1 lower1 D1B TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XER1

* kickback load
* The input pair draws its channel charge from INP and INN when CLK rises. On I2's output alone,
* about 0.5 pF behind some 100 kOhm at the time scale of the decision, the common mode fell by 190
* to 270 mV and the dither levels grew by half. Two units a side left a dip of 90 mV at tt and a
* code 3 threshold that moved by 5 mV with the source, four units leave 57 mV and 2 mV. The units
* sit here, on the comparator's side of any mode switch, because a switch of some kOhm in front
* of them would leave the charge to the gates' side during the decision. They come last so that
* the devices above keep their mismatch draws.
XKP1 INP VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ 0.5 pF unit, four a side
XKP2 INP VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ unit
XKP3 INP VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ unit
XKP4 INP VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ unit
XKN1 INN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ matched to XKP1
XKN2 INN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ matched to XKP2
XKN3 INN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ matched to XKP3
XKN4 INN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ matched to XKP4

* SR latch node loads
* The latch changed state in tone runs at ss with SP, SN and SET all low, within one time step while
* I2 slewed in P1, where a Newton iterate that strays can land in the other stable state. 200 fF on
* each node pins it for the step at a few ns more set time. They come last, so that the other
* devices keep their mismatch draws.
XCL L VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ about 200 fF
XCLB LB VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ matched to XCL
.ends comparator

.subckt comparator_driver Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ DAC latch, flip-flop and wiring
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice n
.ends comparator_driver

* Y = not (A or B)
.subckt comparator_gate Y A B VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ strong n for a threshold near 0.5 V
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPB M B VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPA Y A M VDD sky130_fd_pr__pfet_01v8 w=0.42 l=4 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ long, weak pull-up keeps the threshold below the outputs' balance point
.ends comparator_gate

.subckt comparator_inv Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n
.ends comparator_inv

.subckt comparator_nor3 Y A B C VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ feedback, 3 um2 of gate
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPA X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series
XPB W B X VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ feedback, 3 um2 of gate, wide for the rising edge of LB
XPC Y C W VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ three in series
.ends comparator_nor3

* Y = not (A and B or C)
.subckt comparator_aoi21 Y A B C VDD VSS
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ two in series
XNC Y C VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ feedback, 3 um2 of gate
XPA M A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ in series with C
XPB M B VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ in series with C
XPC Y C M VDD sky130_fd_pr__pfet_01v8 w=3 l=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ feedback, 3 um2 of gate, wide for the rising edge of L
.ends comparator_aoi21
