* Folded-cascode OTA

.subckt ota VDD VSS INP INN OUTP OUTN CMC IB

* reference diode and tail
XMREF IB IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=2 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two units of IB/2, moderate inversion for low gm
XMTAIL TAIL IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ seven units, 1.75 IB for each input device

* input pair
XM1 FOLDN INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ lvt for the 0.8 V input common mode at ss, 40 um2 for flicker
XM2 FOLDP INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=20 l=2 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matched to XM1

* folding current sources
XM3 FOLDN BP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=11 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ eleven units of IB/4, 2.75 IB, long for output resistance
XM4 FOLDP BP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=11 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matched to XM3

* output cascodes
XM5 OUTN CP FOLDN VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ weak inversion, small Vdsat for the upper swing
XM6 OUTP CP FOLDP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ matched to XM5
XM7 OUTN CN SINKN VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion, small Vdsat for the lower swing
XM8 OUTP CN SINKP VSS sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ matched to XM7

* common-mode controlled sinks
XM9 SINKN CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=4 m=2 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ units of XMREF made 10% wider, centres the output common mode over corners
XM10 SINKP CMC VSS VSS sky130_fd_pr__nfet_01v8 w=1.1 l=4 m=2 ad=0.319 as=0.319 pd=2.78 ps=2.78 $ matched to XM9

* source bias
XMB1 BP IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, IB/2
XMB2 BP BP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of IB/4

* pmos cascode bias
XMB3 CP IB VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ one unit, IB/2
XMB4 CP CP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow diode leaves 0.2 to 0.3 V across XM3

* nmos cascode bias
XMB5 CN BP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=8 m=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ two units of IB/4, IB/2
XMB6 CN CN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ narrow diode leaves 0.2 to 0.25 V across XM9

.ends ota
