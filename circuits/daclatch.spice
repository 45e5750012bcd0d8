* DAC latch

.subckt daclatch VDD VSS D DB EN Q QB

* Every pmos is 0.25 um long or more. At 0.15 um a pfet_01v8 leaks about 0.1 uA per um at ff, 105 C.

* enable inverse
XENB ENB EN VDD VSS daclatch_inv

* pass D and DB while EN is high
XPASS M D EN ENB VDD VSS daclatch_tgate
XPASSB MB DB EN ENB VDD VSS daclatch_tgate

* keep M and MB while EN is low
* The outputs come from their own drivers, so the storage loop carries no switch gates or wiring.
* The keepers are long so that each storage node holds more than 1e-14 C of gate charge. With
* minimum devices ngspice's step control ignored the loop, and a large step could settle it in its
* other state.
XKEEP K MB VDD VSS daclatch_keeper
XKEEPB KB M VDD VSS daclatch_keeper
XHOLD M K ENB EN VDD VSS daclatch_tgate
XHOLDB MB KB ENB EN VDD VSS daclatch_tgate

* drive the DAC switches
XQ Q MB VDD VSS daclatch_driver
XQB QB M VDD VSS daclatch_driver
.ends daclatch

.subckt daclatch_inv Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n for a balanced threshold
.ends daclatch_inv

.subckt daclatch_keeper Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ 3 um2 of gate, 2e-14 C or more at ss
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.5 l=2 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ same gate area as n
.ends daclatch_keeper

.subckt daclatch_driver Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ four switch gates and 20 fF of wiring
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=1.68 l=0.25 ad=0.487 as=0.487 pd=3.94 ps=3.94 $ twice n
.ends daclatch_driver

.subckt daclatch_tgate A B CK CKB VDD VSS
XN A CK B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XP A CKB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends daclatch_tgate
