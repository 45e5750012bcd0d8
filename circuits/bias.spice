* Beta-multiplier bias with start-up

.subckt bias VDD VSS EN IB1 IB2

* enable inverter
XINVN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic only
XINVP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, logic only

* core nmos pair, ratio 8
XM1 NGATE NGATE VSS VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ weak inversion at 0.25 uA, long for low DIBL and offset
XM2A PGATE NGATE RTOP VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of XM1, K = 8 sets dVgs near 70 mV
XM2B PGATE NGATE RTOP VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of XM1
XM2C PGATE NGATE RTOP VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of XM1
XM2D PGATE NGATE RTOP VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of XM1
XM2E PGATE NGATE RTOP VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of XM1
XM2F PGATE NGATE RTOP VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of XM1
XM2G PGATE NGATE RTOP VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of XM1
XM2H PGATE NGATE RTOP VSS sky130_fd_pr__nfet_01v8 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ unit of XM1

* degeneration, about 280 kOhm
XR0 RTOP R1 VSS sky130_fd_pr__res_high_po w=0.69 l=98 $ length trimmed for a 0.25 uA unit at tt
XR1 R1 R2 VSS sky130_fd_pr__res_high_po w=0.69 l=98 $ same segment
XR2 R2 R3 VSS sky130_fd_pr__res_high_po w=0.69 l=98 $ same segment
XR3 R3 R4 VSS sky130_fd_pr__res_high_po w=0.69 l=98 $ same segment
XR4 R4 R5 VSS sky130_fd_pr__res_high_po w=0.69 l=98 $ same segment
XR5 R5 VSS VSS sky130_fd_pr__res_high_po w=0.69 l=98 $ same segment

* pmos mirror, 0.25 uA a unit
XM3 PGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ Vsg stays below 1.2 V at ss, 1.62 V, -40 C
XM4 NGATE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM3

* outputs
XO1A IB1 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IB1 is three units
XO1B IB1 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM3
XO1C IB1 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM3
XO2A IB2 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ IB2 is two units
XO2B IB2 PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM3

* start-up
* SENSE is cleared while EN is low and is charged by a mirror copy once the core conducts. The kick
* device stays on until then, and afterwards no start-up branch carries current.
XSX SENSE PGATE VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ unit of XM3, charges SENSE in about 1 us
XSR SENSE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, clears SENSE
XSC SENSE VSS sky130_fd_pr__cap_mim_m3_1 w=5 l=5 $ holds SENSE low against the kick gate coupling while VDD ramps
XSE FEED ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, cuts the kick while EN is low
XSK NGATE SENSE FEED VDD sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ long enough to hold the kick to 5 to 15 uA, short for a small gate load on SENSE

* power-down clamps
XDP PGATE EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns every pmos off
XDN NGATE ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, turns the core nmos off
XD1 IB1 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the OTA reference gate low
XD2 IB2 ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, holds the OTA reference gate low

* wire loads
Cw_IB1 IB1 VSS 20f
Cw_IB2 IB2 VSS 20f
Cw_PGATE PGATE VSS 10f
Cw_NGATE NGATE VSS 5f
.ends bias
