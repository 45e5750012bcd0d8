Loop stability of the integrators and their common-mode loops
* Each loop is broken by Middlebrook's double injection: one copy of the
* network takes a series voltage and another a shunt current at the same point.
* Resistors of 1 GOhm and a behavioural copy of the CMFB's steady state only
* set the operating point of the floating summing and CMC nodes. Each copy has
* its own source resistors, bias and VCM divider, because the 1 A injections
* would otherwise couple the copies through the shared reference nodes. The
* network holds the devices of circuits/resonator.spice with the OTA outputs
* and CMC nodes split, and tests/test_loop_network.py fails when they differ.

.include ../circuits/switch.spice
.include ../circuits/capacitors.spice
.include ../circuits/ota.spice
.include ../circuits/cmfb.spice
.include ../circuits/vcm.spice
.include ../circuits/comparator.spice
.include ../circuits/bias.spice
.include ../circuits/wires.spice
.param vdd=1.8

* device under test: the resonator netlist with its OTA outputs and CMC nodes
* split for injection, loaded by the VCM divider and the comparator in reset
.subckt network VDD VSS VREFP_SRC VREFN_SRC INP_SRC INN_SRC P1 P1B P1E P1EB P2 P2B P2E P2EB DP DN HOLD
+ vs1=0 is1=0 vs2=0 is2=0 vc1=0 ic1=0 vc2=0 ic2=0

* source impedances, bias and loads, one set per copy so that the copies stay independent
RRP VREFP_SRC VREFP 1k
RRN VREFN_SRC VREFN 1k
RIP INP_SRC INP 10k
RIN INN_SRC INN 10k
XBIAS VDD VSS VDD IB1 IB2 bias
XVCM VDD VSS VREFP VREFN VCM VDD TAPP TAPN vcm
XCMP VDD VSS X2P X2N VSS VDD BIT BITB HOLD VSS VSS TAPP TAPN comparator
XWIRES VSS VCM sum1p sum1n sum2p sum2n x1p x1n X2P X2N top1p top1n top2p top2n in1p in1n fb1p fb1n in2p in2n dacp dacn cmc1 cmc2 resonator_wires

* integrator I1
XOTA1 VDD VSS sum1n sum1p O1P O1N CMC1O IB1 vcmb1 ota
XCMFB1 VDD VSS x1p x1n cmc1 VCM vcmb1 P1 P1B P2 P2B cmfb
XRST1P sum1p x1p VCM HOLD VDD VSS tswitch
XRST1N sum1n x1n VCM HOLD VDD VSS tswitch

* integrator I2
XOTA2 VDD VSS sum2n sum2p O2P O2N CMC2O IB2 vcmb2 ota
XCMFB2 VDD VSS X2P X2N cmc2 VCM vcmb2 P1 P1B P2 P2B cmfb
XRST2P sum2p X2P VCM HOLD VDD VSS tswitch
XRST2N sum2n X2N VCM HOLD VDD VSS tswitch

* capacitor groups
XCAP1 top1p in1p top1n in1n sum1p x1p sum1n x1n top1p fb1p top1n fb1n VSS capgroup1
XCAP2 top2p in2p top2n in2n sum2p X2P sum2n X2N VSS capgroup2

* input and DAC
XIN1P in1p INP P1 P1B VDD VSS tgate
XIN1N in1n INN P1 P1B VDD VSS tgate
XDAC1P in1p dacp P2 P2B VDD VSS tgate
XDAC1N in1n dacn P2 P2B VDD VSS tgate
XREFPL dacp VREFN DP DN VDD VSS tgate
XREFPH dacp VREFP DN DP VDD VSS tgate
XREFNL dacn VREFP DP DN VDD VSS tgate
XREFNH dacn VREFN DN DP VDD VSS tgate

* feedback from x2
XFB1P fb1p X2N P1 P1B VDD VSS tgate
XFB1N fb1n X2P P1 P1B VDD VSS tgate
XFBCMP fb1p VCM P2 P2B VDD VSS tgate
XFBCMN fb1n VCM P2 P2B VDD VSS tgate

* shared top plates of Cs1 and Cfb
XTOP1PC top1p VCM P1E P1EB VDD VSS tgate
XTOP1NC top1n VCM P1E P1EB VDD VSS tgate
XTOP1PS top1p sum1p P2 P2B VDD VSS tgate
XTOP1NS top1n sum1n P2 P2B VDD VSS tgate

* Cs2
XIN2P in2p x1p P2 P2B VDD VSS tgate
XIN2N in2n x1n P2 P2B VDD VSS tgate
XIN2PC in2p VCM P1 P1B VDD VSS tgate
XIN2NC in2n VCM P1 P1B VDD VSS tgate
XTOP2PC top2p VCM P2E P2EB VDD VSS tgate
XTOP2NC top2n VCM P2E P2EB VDD VSS tgate
XTOP2PS top2p sum2p P1 P1B VDD VSS tgate
XTOP2NS top2n sum2n P1 P1B VDD VSS tgate

* differential injection at the OTA outputs
VS1P x1p O1P dc 0 ac {vs1}
VS1N x1n O1N dc 0 ac {vs1} 180
IS1P VSS x1p dc 0 ac {is1}
IS1N VSS x1n dc 0 ac {is1} 180
VS2P X2P O2P dc 0 ac {vs2}
VS2N X2N O2N dc 0 ac {vs2} 180
IS2P VSS X2P dc 0 ac {is2}
IS2N VSS X2N dc 0 ac {is2} 180

* common-mode injection at CMC
VC1 CMC1O cmc1 dc 0 ac {vc1}
IC1 VSS CMC1O dc 0 ac {ic1}
VC2 CMC2O cmc2 dc 0 ac {vc2}
IC2 VSS CMC2O dc 0 ac {ic2}

* operating point of the floating nodes
R1P x1p sum1p 1g
R1N x1n sum1n 1g
R2P X2P sum2p 1g
R2N X2N sum2n 1g
BCM1 CMD1 VSS v=(v(x1p)+v(x1n))/2-v(VCM)+v(vcmb1)
RCM1 CMD1 cmc1 1g
BCM2 CMD2 VSS v=(v(X2P)+v(X2N))/2-v(VCM)+v(vcmb2)
RCM2 CMD2 cmc2 1g
.ends network

* sources
VDD vdd 0 {vdd}
VREFP vrefp 0 1.25
VREFN vrefn 0 0.35
VINP inp 0 0.8
VINN inn 0 0.8

* phase levels, set per run; the DAC bit is high and P1E, P2E follow P1, P2
VSEL1 sel1 0 dc 1
VSEL2 sel2 0 dc 0
VSELH selh 0 dc 0
BP1 p1 0 v=v(vdd)*v(sel1)
BP1B p1b 0 v=v(vdd)*(1-v(sel1))
BP2 p2 0 v=v(vdd)*v(sel2)
BP2B p2b 0 v=v(vdd)*(1-v(sel2))
BHOLD hold 0 v=v(vdd)*v(selh)
BDP dp 0 v=v(vdd)
VDN dn 0 0

* copies, one for each loop and injection
XS1V vdd 0 vrefp vrefn inp inn p1 p1b p1 p1b p2 p2b p2 p2b dp dn hold network vs1=1
XS1I vdd 0 vrefp vrefn inp inn p1 p1b p1 p1b p2 p2b p2 p2b dp dn hold network is1=1
XS2V vdd 0 vrefp vrefn inp inn p1 p1b p1 p1b p2 p2b p2 p2b dp dn hold network vs2=1
XS2I vdd 0 vrefp vrefn inp inn p1 p1b p1 p1b p2 p2b p2 p2b dp dn hold network is2=1
XC1V vdd 0 vrefp vrefn inp inn p1 p1b p1 p1b p2 p2b p2 p2b dp dn hold network vc1=1
XC1I vdd 0 vrefp vrefn inp inn p1 p1b p1 p1b p2 p2b p2 p2b dp dn hold network ic1=1
XC2V vdd 0 vrefp vrefn inp inn p1 p1b p1 p1b p2 p2b p2 p2b dp dn hold network vc2=1
XC2I vdd 0 vrefp vrefn inp inn p1 p1b p1 p1b p2 p2b p2 p2b dp dn hold network ic2=1

* analysis and measures
.control
set num_threads=1

* run the phases: P1, P2, HOLD in P1, HOLD in P2
compose phase1_levels values 1 0 1 0
compose phase2_levels values 0 1 0 1
compose hold_levels values 0 0 1 1
let margin = vector(16)
let run = 0
while run < 4
  let level = const.phase1_levels[run]
  alter vsel1 dc = $&level
  let level = const.phase2_levels[run]
  alter vsel2 dc = $&level
  let level = const.hold_levels[run]
  alter vselh dc = $&level
  ac dec 20 10 1g

  * integrator 1
  let tv = -(v(xs1v.o1p)-v(xs1v.o1n))/(v(xs1v.x1p)-v(xs1v.x1n))
  let iy = i(v.xs1i.vs1n)-i(v.xs1i.vs1p)
  let ti = -iy/(iy+2)
  let gain_s1 = db((tv*ti-1)/(tv+ti+2))
  let phase_s1 = 180/pi*cph((tv*ti-1)/(tv+ti+2))
  meas ac fc_s1 when gain_s1=0 fall=last
  meas ac ph_s1 find phase_s1 at=$&fc_s1

  * integrator 2
  let tv = -(v(xs2v.o2p)-v(xs2v.o2n))/(v(xs2v.x2p)-v(xs2v.x2n))
  let iy = i(v.xs2i.vs2n)-i(v.xs2i.vs2p)
  let ti = -iy/(iy+2)
  let gain_s2 = db((tv*ti-1)/(tv+ti+2))
  let phase_s2 = 180/pi*cph((tv*ti-1)/(tv+ti+2))
  meas ac fc_s2 when gain_s2=0 fall=last
  meas ac ph_s2 find phase_s2 at=$&fc_s2

  * common mode of integrator 1
  let tv = -v(xc1v.cmc1)/v(xc1v.cmc1o)
  let iy = -i(v.xc1i.vc1)
  let ti = -iy/(iy+1)
  let gain_c1 = db((tv*ti-1)/(tv+ti+2))
  let phase_c1 = 180/pi*cph((tv*ti-1)/(tv+ti+2))
  meas ac fc_c1 when gain_c1=0 fall=last
  meas ac ph_c1 find phase_c1 at=$&fc_c1

  * common mode of integrator 2
  let tv = -v(xc2v.cmc2)/v(xc2v.cmc2o)
  let iy = -i(v.xc2i.vc2)
  let ti = -iy/(iy+1)
  let gain_c2 = db((tv*ti-1)/(tv+ti+2))
  let phase_c2 = 180/pi*cph((tv*ti-1)/(tv+ti+2))
  meas ac fc_c2 when gain_c2=0 fall=last
  meas ac ph_c2 find phase_c2 at=$&fc_c2

  let margin[4*run] = 180+ph_s1
  let margin[4*run+1] = 180+ph_s2
  let margin[4*run+2] = 180+ph_c1
  let margin[4*run+3] = 180+ph_c2
  let run = run+1
end

* report HOLD as the worse of its two phases
let margins = const.margin
let hold_s1 = margins[8]
if margins[12] < hold_s1
  let hold_s1 = margins[12]
end
let hold_s2 = margins[9]
if margins[13] < hold_s2
  let hold_s2 = margins[13]
end
let hold_c1 = margins[10]
if margins[14] < hold_c1
  let hold_c1 = margins[14]
end
let hold_c2 = margins[11]
if margins[15] < hold_c2
  let hold_c2 = margins[15]
end
let p1_s1 = margins[0]
let p2_s1 = margins[4]
let p1_s2 = margins[1]
let p2_s2 = margins[5]
let p1_c1 = margins[2]
let p2_c1 = margins[6]
let p1_c2 = margins[3]
let p2_c2 = margins[7]

echo integrator 1 in P1, P2, HOLD
echo signal_pm_deg = $&p1_s1
echo signal_pm_deg = $&p2_s1
echo signal_pm_deg = $&hold_s1
echo integrator 2 in P1, P2, HOLD
echo signal_pm_deg = $&p1_s2
echo signal_pm_deg = $&p2_s2
echo signal_pm_deg = $&hold_s2
echo common mode of integrator 1 in P1, P2, HOLD
echo cmfb_pm_deg = $&p1_c1
echo cmfb_pm_deg = $&p2_c1
echo cmfb_pm_deg = $&hold_c1
echo common mode of integrator 2 in P1, P2, HOLD
echo cmfb_pm_deg = $&p1_c2
echo cmfb_pm_deg = $&p2_c2
echo cmfb_pm_deg = $&hold_c2
.endc

.end
