Comparator offset and decision time

.include ../circuits/clockgen.spice
.include ../circuits/comparator.spice
.include ../circuits/daclatch.spice
.param vdd=1.8
.param tclk=250u
.param vcm=0.8
.param vfall=0 $ differential input of the decision after a 1
.param vrise=0 $ differential input of the decision after a 0
.csparam supply={vdd}

* supply
VDD vdd 0 {vdd}

* clock, 4 kHz with CLK low (P2) first
VCLK clk_src 0 PULSE(0 {vdd} {tclk/2} 10n 10n {tclk/2-10n} {tclk})
RCLK clk_src clk 1k

* enable during the first P2
VEN en_src 0 PWL(0 0 50u 0 50.01u {vdd})
REN en_src en 1k

* set for the first decision, released in the P1 after it
VSET set_src 0 PWL(0 {vdd} 190u {vdd} 190.01u 0)
RSET set_src set 1k

* comparator input, vfall for the decision at 250 us, -0.2 V at 500 us and vrise at 750 us
* Each step lands in the middle of P1. SET forces the decision before the one at 250 us to 1, and
* -0.2 V is far beyond any offset, so it sets the decision before the one at 750 us to 0.
VINP inp_src 0 PWL(0 {vcm+vfall/2} 437.5u {vcm+vfall/2} 437.51u {vcm-0.1} 687.5u {vcm-0.1}
+ 687.51u {vcm+vrise/2})
VINN inn_src 0 PWL(0 {vcm-vfall/2} 437.5u {vcm-vfall/2} 437.51u {vcm+0.1} 687.5u {vcm+0.1}
+ 687.51u {vcm-vrise/2})
RINP inp_src inp 10k
RINN inn_src inn 10k
CINP inp 0 1p
CINN inn 0 1p

* devices under test
XCLOCK vdd 0 clk en p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
XCOMP vdd 0 inp inn p2 p2eb q qb set comparator

* loads: switch gates and wiring on each phase
CP1 p1 0 150f
CP1B p1b 0 150f
CP1E p1e 0 150f
CP1EB p1eb 0 150f
CP2 p2 0 150f
CP2B p2b 0 150f
CP2E p2e 0 150f
CP2EB p2eb 0 150f

* loads: DAC latch with its switches and wiring, and the bit flip-flop
XLATCH vdd 0 q qb p1 dp dn daclatch
CDP dp 0 30f
CDN dn 0 30f
CQ q 0 10f
XBIT clk q 0 0 vdd vdd bit sky130_fd_sc_hd__dfxtp_1

* options
* The default reltol of 1e-3 leaves about 1 mV of error on the comparator's nodes, more than the
* search's resolution of 0.2 mV, so the bench needs 1e-5.
.option method=gear reltol=1e-5

.save v(clk) v(p2) v(q) v(qb)

.control
set num_threads=1
let value = supply/2
set half = $&value
set span = 0.05
set steps = 9

* search the threshold after a 1 and after a 0 together
set fall_low = -$span
set fall_high = $span
set rise_low = -$span
set rise_high = $span
repeat $steps
  let value = ($fall_low + $fall_high)/2
  set fall = $&value
  let value = ($rise_low + $rise_high)/2
  set rise = $&value
  alterparam vfall=$fall
  alterparam vrise=$rise
  reset
  tran 10u 755u
  meas tran q_fall find v(q) at=252u > /dev/null
  meas tran q_rise find v(q) at=752u > /dev/null
  if q_fall gt $half
    set fall_high = $fall
  else
    set fall_low = $fall
  end
  if q_rise gt $half
    set rise_high = $rise
  else
    set rise_low = $rise
  end
  let value = $fall*1e3
  let decision = q_fall gt $half
  echo "after a 1: $&value mV gives $&decision"
  let value = $rise*1e3
  let decision = q_rise gt $half
  echo "after a 0: $&value mV gives $&decision"
  destroy all
end
let value = ($fall_low + $fall_high + $rise_low + $rise_high)/4
set offset = $&value
let value = ($rise_low + $rise_high - $fall_low - $fall_high)/2
set hysteresis = $&value

* decide 1 mV beyond the offset, against the opposite decision before it
let value = $offset - 1m
alterparam vfall=$&value
let value = $offset + 1m
alterparam vrise=$&value
reset
tran 10u 755u
meas tran q_fall find v(q) at=252u > /dev/null
meas tran q_rise find v(q) at=752u > /dev/null
let errors = (q_fall gt $half) + (q_rise le $half)
let slowest = 0
if q_fall le $half
  meas tran t_fall trig v(p2) val=$half rise=1 td=249u targ v(q) val=$half fall=1 td=249u > /dev/null
  let value = t_fall*1e9
  echo "after a 1, 1 mV below the offset: 0 in $&value ns"
  let slowest = t_fall
end
if q_rise gt $half
  meas tran t_rise trig v(p2) val=$half rise=1 td=749u targ v(q) val=$half rise=1 td=749u > /dev/null
  let value = t_rise*1e9
  echo "after a 0, 1 mV above the offset: 1 in $&value ns"
  let slowest = slowest + (t_rise - slowest)*(t_rise gt slowest)
end

* report
let value = $offset*1e3
echo "offset_mv = $&value"
let value = $hysteresis*1e3
echo "hysteresis_mv = $&value"
echo "overdrive_errors = $&errors"
if errors = 0
  let value = slowest*1e9
  echo "overdrive_decision_ns = $&value"
end
.endc

.end
