Bias start-up after the supply ramp and after a power-down pulse
.param vdd=1.8

* supply
VSUPPLY SUPPLY 0 PWL(0 0 10u {vdd})
RSUPPLY SUPPLY VDD 10

* enable
* EN stays low during the ramp, as BIAS_EN does while PD is high, then drops for 40 us from 400 us.
VENABLE ENSOURCE 0 PWL(0 0 10u 0 10.01u {vdd} 400u {vdd} 400.01u 0 440u 0 440.01u {vdd})
RENABLE ENSOURCE EN 1k

* device under test
.include ../circuits/bias.spice
.include ../circuits/ota.spice
XBIAS VDD 0 EN IB1 IB2 bias

* loads, the two OTAs that the bias feeds, with their outputs and CMC held at the common mode
VSENSE1 IB1 REF1 0
XOTA1 VDD 0 VCM VCM OUT1P OUT1N CMC1 REF1 VCMB1 ota
VSENSE2 IB2 REF2 0
XOTA2 VDD 0 VCM VCM OUT2P OUT2N CMC2 REF2 VCMB2 ota
VCM VCM 0 0.8
ROUT1P OUT1P VCM 100k
ROUT1N OUT1N VCM 100k
ROUT2P OUT2P VCM 100k
ROUT2N OUT2N VCM 100k
RCMC1 CMC1 VCMB1 1k
RCMC2 CMC2 VCMB2 1k

* saves
.save i(VSENSE1) i(VSENSE2) i(VSUPPLY)

* analysis
.control
set num_threads=1
* Use gear integration because trapezoidal ringing on the sense sources reaches 1% of IB1.
option method=gear
tran 20n 830u

* measures
* A settle time is the last exit of IB1 from a 2% band around its value at the end of a 390 us window,
* which is longer than the 250 us that the row allows.
meas tran ib1_first avg i(VSENSE1) from=390u to=400u
meas tran ib1_second avg i(VSENSE1) from=820u to=830u
meas tran ib2_second avg i(VSENSE2) from=820u to=830u
let exit_first = -1
let exit_second = -1
let error_first = abs(i(VSENSE1)/ib1_first - 1)
let error_second = abs(i(VSENSE1)/ib1_second - 1)
meas tran exit_first when error_first=0.02 cross=last from=10u to=400u
meas tran exit_second when error_second=0.02 cross=last from=440u to=830u

* report
* A core that never started ends near zero current, and one that never settled leaves the measure at -1.
* Either reads as the whole window, a lower bound of its settling time that fails the row.
let settle_first = 390
if ( exit_first > 0 & ib1_first > 0.1u )
  let settle_first = (exit_first - 10u)*1e6
else
  echo "note: IB1 did not settle within 390 us of the supply ramp"
end
echo "settle_us = $&settle_first"
let settle_second = 390
if ( exit_second > 0 & ib1_second > 0.1u )
  let settle_second = (exit_second - 440u)*1e6
else
  echo "note: IB1 did not settle within 390 us of the enable pulse"
end
echo "settle_us = $&settle_second"
let ib1_ua = ib1_second*1e6
let ib2_ua = ib2_second*1e6
echo "ib1_ua = $&ib1_ua"
echo "ib2_ua = $&ib2_ua"
.endc

.end
