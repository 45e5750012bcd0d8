* Signal switches

* transmission gate
.subckt tgate A B CK CKB VDD VSS
XN A CK B VSS sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ lvt closes the dead band at ss, 1.62 V, -40 C, minimum width
XP A CKB B VDD sky130_fd_pr__pfet_01v8_lvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ lvt minimum length, twice n keeps Ron under 50 kOhm at ss
.ends tgate

* T-switch for the integrator reset
.subckt tswitch A B REF CK VDD VSS
XI CKB CK VDD VSS tswitch_inverter
XOUTER B MID CK CKB VDD VSS tgate $ sees the output swing when open
XINNER MID A CK CKB VDD VSS tgate $ open with MID held at REF, so the summing node side leaks almost nothing
XSHUNT MID REF CKB CK VDD VSS tgate $ ties MID to the common mode while the reset is open
.ends tswitch

* control inverter
.subckt tswitch_inverter Y A VDD VSS
XN Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XP Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.25 long, off while HOLD is high and leaking 0.1 uA at 0.15
.ends tswitch_inverter
