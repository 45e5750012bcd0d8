* Common-mode divider
.subckt vcm VDD VSS VREFP VREFN VCM EN TAPP TAPN

* enable
XIN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XIP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.25 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ 0.25 um, a 0.15 um pfet leaks 0.1 uA per um at ff and 105 C

* divider, opened at both ends in power-down
* A 1.5 uA divider turns any difference between the two switches into a VCM error of half their drops.
XSP top ENB VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ lvt and wide, about 1 kOhm at sf -40 C, so both ends drop alike
XRP1 top upper1 VSS sky130_fd_pr__res_high_po w=0.35 l=100 $ 3 x 94 kOhm a side, so the reference loses 0.2% across its 1 kOhm source
XRP2 upper1 TAPP VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRP3 TAPP VCM VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRN3 VCM TAPN VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRN2 TAPN lower1 VSS sky130_fd_pr__res_high_po w=0.35 l=100
XRN1 lower1 bottom VSS sky130_fd_pr__res_high_po w=0.35 l=100
XSN bottom EN VREFN VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ Ron near the top switch's at every corner, VCM within 0.3 mV of the midpoint

* decoupling
XCD0 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ four units, 2 pF against the switched common-mode charge
XCD1 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCD2 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
XCD3 VCM VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
Cw_vcm VCM VSS 20f

* tap decoupling
* The comparator's dither pairs draw their gate charge from the taps when P2 rises. Without these
* units the taps collapsed during the decision and the dither unit fell from 9.4 to 1.4 mV at tt.
* Pairs of 2.4/7 um gave 11 mV for code 3 at ss with one unit a tap, and 27 mV with four units
* and the comparator's wider enables.
XCDP1 TAPP VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ four units a tap
XCDN1 TAPN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ matched to XCDP1
XCDP2 TAPP VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ unit
XCDN2 TAPN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ matched to XCDP2
XCDP3 TAPP VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ unit
XCDN3 TAPN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ matched to XCDP3
XCDP4 TAPP VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ unit
XCDN4 TAPN VSS sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7 $ matched to XCDP4
.ends vcm
