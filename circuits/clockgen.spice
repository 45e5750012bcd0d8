* Two-phase clock generator

.subckt clockgen VDD VSS CLK EN P1 P1B P1E P1EB P2 P2B P2E P2EB

* gate the clock input with the enable
* Both input gates hold their outputs while EN is low, so nothing past them toggles.
XENB ENB EN VDD VSS clockgen_inv
XREQ1 REQ1B CLK EN VDD VSS clockgen_nand2
XREQ2 REQ2 CLK ENB VDD VSS clockgen_nor2
XREQ2B REQ2B REQ2 VDD VSS clockgen_inv

* cross-coupled set gates
XS1 S1 REQ1B GUARD2 VDD VSS clockgen_nor2
XS2 S2 REQ2B GUARD1 VDD VSS clockgen_nor2

* phase 1 outputs
XP1 VDD VSS S1 P1 P1B P1E P1EB clockgen_phase

* phase 2 outputs
XP2 VDD VSS S2 P2 P2B P2E P2EB clockgen_phase

* non-overlap delays from each late output back to the other set gate
XD1 VDD VSS P1 GUARD1 clockgen_gap
XD2 VDD VSS P2 GUARD2 clockgen_gap
.ends clockgen

* one phase with its early copy
* The late output is the OR of S and S delayed, so it rises with the early one and falls later.
.subckt clockgen_phase VDD VSS S P PB PE PEB
XSB SB S VDD VSS clockgen_inv
XSR SB SR VSS sky130_fd_pr__res_high_po w=0.35 l=27 $ about 25 kOhm, with the cap sets the early lead
XSC SR VSS sky130_fd_pr__cap_mim_m3_1 w=8 l=8 $ about 130 fF
XSD SD SR VDD VSS clockgen_inv
XLATE LATEB S SD VDD VSS clockgen_nor2
XLATEN LATE LATEB VDD VSS clockgen_inv
XEARLYB EARLYB S VDD VSS clockgen_inv
XEARLY EARLY EARLYB VDD VSS clockgen_inv
XDP P LATEB VDD VSS clockgen_driver
XDPB PB LATE VDD VSS clockgen_driver
XDPE PE EARLYB VDD VSS clockgen_driver
XDPEB PEB EARLY VDD VSS clockgen_driver
.ends clockgen_phase

* non-overlap delay
.subckt clockgen_gap VDD VSS IN OUT
XR IN MID VSS sky130_fd_pr__res_high_po w=0.35 l=270 $ about 250 kOhm
XC MID VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 200 fF, with 250 kOhm sets most of the gap (40 ns at ff with res and cap low)
XI1 MIDB MID VDD VSS clockgen_inv
XI2 OUT MIDB VDD VSS clockgen_inv
.ends clockgen_gap

* gates
* Every pmos is 0.25 um long. At 0.15 um a pfet_01v8 leaks about 0.1 uA per um at ff, 105 C.
.subckt clockgen_inv Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n for a balanced threshold
.ends clockgen_inv

.subckt clockgen_nand2 Y A B VDD VSS
XNA Y A X VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XNB X B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPA Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the inverter
XPB Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the inverter
.ends clockgen_nand2

.subckt clockgen_nor2 Y A B VDD VSS
XNA Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XNB Y B VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XPA X A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the inverter
XPB Y B X VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ same as the inverter
.ends clockgen_nor2

* output driver for 150 fF of switch gates and wiring
.subckt clockgen_driver Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ about 1 ns edges into 150 fF
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice n
.ends clockgen_driver
