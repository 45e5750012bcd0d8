* DAC latch

.subckt daclatch VDD VSS D DB EN Q QB

* Every pmos is 0.25 um long. At 0.15 um a pfet_01v8 leaks about 0.1 uA per um at ff, 105 C.

* enable inverse
XENB ENB EN VDD VSS daclatch_inv

* pass D and DB while EN is high
XPASS M D EN ENB VDD VSS daclatch_tgate
XPASSB MB DB EN ENB VDD VSS daclatch_tgate

* output inverters, cross-coupled through the hold gates while EN is low
XQ Q MB VDD VSS daclatch_inv
XQB QB M VDD VSS daclatch_inv
XHOLD M Q ENB EN VDD VSS daclatch_tgate
XHOLDB MB QB ENB EN VDD VSS daclatch_tgate
.ends daclatch

.subckt daclatch_inv Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ twice n for a balanced threshold
.ends daclatch_inv

.subckt daclatch_tgate A B CK CKB VDD VSS
XN A CK B VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
XP A CKB B VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum
.ends daclatch_tgate
