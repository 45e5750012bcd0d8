* LDI resonator core
.subckt resonator VDD VSS INP INN VREFP VREFN VCM P1 P1B P1E P1EB P2 P2B P2E P2EB DP DN HOLD IB1 IB2 X2P X2N

* integrator I1, delaying
XOTA1 VDD VSS sum1n sum1p x1p x1n cmc1 IB1 vcmb1 ota
XCMFB1 VDD VSS x1p x1n cmc1 VCM vcmb1 P1 P1B P2 P2B cmfb
XRST1P sum1p x1p VCM HOLD VDD VSS tswitch
XRST1N sum1n x1n VCM HOLD VDD VSS tswitch

* integrator I2, non-delaying
XOTA2 VDD VSS sum2n sum2p X2P X2N cmc2 IB2 vcmb2 ota
XCMFB2 VDD VSS X2P X2N cmc2 VCM vcmb2 P1 P1B P2 P2B cmfb
XRST2P sum2p X2P VCM HOLD VDD VSS tswitch
XRST2N sum2n X2N VCM HOLD VDD VSS tswitch

* capacitor groups
XCAP1 top1p in1p top1n in1n sum1p x1p sum1n x1n top1p fb1p top1n fb1n VSS capgroup1
XCAP2 top2p in2p top2n in2n sum2p X2P sum2n X2N VSS capgroup2

* input and DAC, sampled on P1 and returned on P2
XIN1P in1p INP P1 P1B VDD VSS tgate
XIN1N in1n INN P1 P1B VDD VSS tgate
XDAC1P in1p dacp P2 P2B VDD VSS tgate
XDAC1N in1n dacn P2 P2B VDD VSS tgate

* DAC levels, crossed so that y = +1 adds VREF to x1
XREFPL dacp VREFN DP DN VDD VSS tgate
XREFPH dacp VREFP DN DP VDD VSS tgate
XREFNL dacn VREFP DP DN VDD VSS tgate
XREFNH dacn VREFN DN DP VDD VSS tgate

* feedback from x2, crossed for -c x2
XFB1P fb1p X2N P1 P1B VDD VSS tgate
XFB1N fb1n X2P P1 P1B VDD VSS tgate
XFBCMP fb1p VCM P2 P2B VDD VSS tgate
XFBCMN fb1n VCM P2 P2B VDD VSS tgate

* shared top plates of Cs1 and Cfb
XTOP1PC top1p VCM P1E P1EB VDD VSS tgate $ opens first, bottom-plate sampling
XTOP1NC top1n VCM P1E P1EB VDD VSS tgate
XTOP1PS top1p sum1p P2 P2B VDD VSS tgate
XTOP1NS top1n sum1n P2 P2B VDD VSS tgate

* Cs2 samples x1 on P2 and is read on P1
XIN2P in2p x1p P2 P2B VDD VSS tgate
XIN2N in2n x1n P2 P2B VDD VSS tgate
XIN2PC in2p VCM P1 P1B VDD VSS tgate
XIN2NC in2n VCM P1 P1B VDD VSS tgate
XTOP2PC top2p VCM P2E P2EB VDD VSS tgate $ opens first, bottom-plate sampling
XTOP2NC top2n VCM P2E P2EB VDD VSS tgate
XTOP2PS top2p sum2p P1 P1B VDD VSS tgate
XTOP2NS top2n sum2n P1 P1B VDD VSS tgate

.ends resonator
