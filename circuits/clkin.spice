* Clock input buffer
.subckt clkin VDD VSS A Y
XN1 MID A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ minimum load on the pin
XP1 MID A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.25 ad=0.244 as=0.244 pd=2.26 ps=2.26 $ 0.25 um against leakage at ff and 105 C
XN2 Y MID VSS VSS sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.365 as=0.365 pd=3.1 ps=3.1 $ edges below 1 ns into the sequencer and the clock generator
XP2 Y MID VDD VDD sky130_fd_pr__pfet_01v8 w=2.52 l=0.25 ad=0.731 as=0.731 pd=5.62 ps=5.62 $ twice n
Cw_mid MID VSS 2f
.ends clkin
