OTA open-loop gain over the output swing and input noise
* A slow servo holds the differential output at each point of the swing and a
* behavioural level shifter stands for the switched-capacitor CMFB in its
* steady state (CMC = output common mode - VCM + VCMB). Both are open at 1 Hz,
* where the gain is read.

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/ota.spice
.param vdd=1.8

* device under test with its servo and common-mode loop
.subckt openloop VDD VSS VCM OUTP OUTN TARGET ibias=0.75u
IIB VDD IB {ibias}
XOTA VDD VSS INP INN OUTP OUTN CMC IB ota
BERR ERR VSS v=-(v(OUTP)-v(OUTN)-v(TARGET))
RSERVO ERR SERVO 1g
CSERVO SERVO VSS 1
VAC DRIVE SERVO dc 0 ac 1
BINP INPS VSS v=v(VCM)+v(DRIVE)/2
BINN INNS VSS v=v(VCM)-v(DRIVE)/2
RINP INPS INP 1k
RINN INNS INN 1k
BCMC CMCS VSS v=(v(OUTP)+v(OUTN))/2-v(VCM)+v(IB)
RCMC CMCS CMC 1k
.ends openloop

* sources
VDD vdd 0 {vdd}
VCM vcm 0 0.8
VT1 target1 0 0
VT2 target2 0 0

* amplifiers of integrators 1 and 2
X1 vdd 0 vcm out1p out1n target1 openloop ibias=0.75u
X2 vdd 0 vcm out2p out2n target2 openloop ibias=0.5u

* analysis and measures
.control
set num_threads=1

* sweep the differential output over each swing: +-0.38 V and +-0.23 V per side
let lowest1 = 1000
let lowest2 = 1000
let point = 0
while point < 9
  let level1 = -0.76+0.19*point
  let level2 = -0.46+0.115*point
  alter vt1 dc = $&level1
  alter vt2 dc = $&level2
  op
  let miss1 = abs(v(out1p)-v(out1n)-level1)
  let miss2 = abs(v(out2p)-v(out2n)-level2)
  if miss1 > 1e-3
    echo Error: integrator 1 amplifier missed its output level by $&miss1 V
  end
  if miss2 > 1e-3
    echo Error: integrator 2 amplifier missed its output level by $&miss2 V
  end
  ac lin 1 1 1
  let gain1 = db(v(out1p)-v(out1n))
  let gain2 = db(v(out2p)-v(out2n))
  echo output $&level1 V: $&gain1 dB, output $&level2 V: $&gain2 dB
  if gain1 < const.lowest1
    let lowest1 = gain1
  end
  if gain2 < const.lowest2
    let lowest2 = gain2
  end
  let point = point+1
end
echo gain_db = $&const.lowest1
echo gain_db = $&const.lowest2

* estimate the input noise of integrator 1 from .noise, at the centre of its swing
alter vt1 dc = 0
noise v(out1p,out1n) v.x1.vac lin 1 1k 1k
let noise_1k_uv = inoise_spectrum*1e6
echo noise_1k_uv = $&noise_1k_uv
.endc

.end
