* Switched-capacitor common-mode feedback

.subckt cmfb VDD VSS OUTP OUTN CMC VCM VCMB P1 P1B P2 P2B

* sense capacitors, top plates on CMC
XCSP CMC OUTP sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ 250 fF, large against the 90 fF of sink gates on CMC
XCSN CMC OUTN sky130_fd_pr__cap_mim_m3_1 w=11.2 l=11.2 $ matched to XCSP

* refresh capacitors
XCRP RPT RPB sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9 $ 125 fF, a third of the error removed each cycle
XCRN RNT RNB sky130_fd_pr__cap_mim_m3_1 w=7.9 l=7.9 $ matched to XCRP

* charge to VCM and VCMB in P2
XCHPT RPT VCMB P2 P2B VDD VSS tgate
XCHPB RPB VCM P2 P2B VDD VSS tgate
XCHNT RNT VCMB P2 P2B VDD VSS tgate
XCHNB RNB VCM P2 P2B VDD VSS tgate

* share with the sense capacitors in P1
XSHPT RPT CMC P1 P1B VDD VSS tgate
XSHPB RPB OUTP P1 P1B VDD VSS tgate
XSHNT RNT CMC P1 P1B VDD VSS tgate
XSHNB RNB OUTN P1 P1B VDD VSS tgate

.ends cmfb
