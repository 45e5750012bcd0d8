Model bench: input-referred noise of each OTA
* ngspice has no periodic noise analysis, so each OTA is run open loop at its operating point and
* the model treats the result as an estimate. A DC source on CMC, searched until the outputs sit at
* VCM, stands in for the switched-capacitor common-mode loop, which has no DC operating point.
.include {root}/circuits/ota.spice
.param vcm=0.8
.csparam supply_v={vdd}

* supply and bias
VDD vdd 0 {vdd}
VSS vss 0 0
VEN en 0 {vdd}
XBIAS vdd vss en ib1 ib2 bias

* inputs at VCM, each OTA's noise referred to its own source
VCM vcm 0 {vcm}
VIN1 in1p vcm 0 ac 1
VIN2 in2p vcm 0 ac 1

* common-mode controls
VC1 cmc1 0 0.6
VC2 cmc2 0 0.6

* devices under test, I1's OTA on IB1 and I2's on IB2
XOTA1 vdd vss in1p vcm o1p o1n cmc1 ib1 vcmb1 ota
XOTA2 vdd vss in2p vcm o2p o2n cmc2 ib2 vcmb2 ota

* loads in each integrating phase: the next sampling capacitor, CMFB sense and the feedback network
XL1P o1p vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36 $ 2.6 pF
XL1N o1n vss sky130_fd_pr__cap_mim_m3_1 w=36 l=36
XL2P o2p vss sky130_fd_pr__cap_mim_m3_1 w=49 l=49 $ 4.8 pF, Cfb samples x2
XL2N o2n vss sky130_fd_pr__cap_mim_m3_1 w=49 l=49

* ngspice in batch mode needs an analysis card, and .op would print every device
.noise v(o1p, o1n) vin1 dec 5 10 100meg

.control
set num_threads=1

* search each CMC for an output common mode of VCM
let low1 = 0.2
let high1 = 1.2
let low2 = 0.2
let high2 = 1.2
repeat 30
  let mid1 = (low1 + high1)/2
  let mid2 = (low2 + high2)/2
  alter vc1 dc = mid1
  alter vc2 dc = mid2
  op
  let cm1 = (v(o1p) + v(o1n))/2
  let cm2 = (v(o2p) + v(o2n))/2
  if cm1 > vcm
    let low1 = mid1
  else
    let high1 = mid1
  end
  if cm2 > vcm
    let low2 = mid2
  else
    let high2 = mid2
  end
  destroy all
end
op
print (v(o1p) + v(o1n))/2 (v(o2p) + v(o2n))/2 v(o1p) - v(o1n) v(o2p) - v(o2n)
destroy all

* noise of each OTA at its outputs, referred to its input
set wr_singlescale
set wr_vecnames
option numdgt=7
* Each noise analysis makes a spectrum plot and a totals plot.
noise v(o1p, o1n) vin1 dec 20 10 100meg
setplot noise1
wrdata noise1.dat inoise_spectrum onoise_spectrum
noise v(o2p, o2n) vin2 dec 20 10 100meg
setplot noise3
wrdata noise2.dat inoise_spectrum onoise_spectrum
print supply_v
.endc
.end
