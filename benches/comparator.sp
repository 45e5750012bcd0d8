Comparator offset, dither levels and decision time

.include ../circuits/clockgen.spice
.include ../circuits/comparator.spice
.include ../circuits/daclatch.spice
.include ../circuits/vcm.spice
.param vdd=1.8
.param tclk=250u
.param vcm_in=0.8
.param vforce=-0.2 $ far beyond any threshold, forces a 0
.param vfall1=0 $ differential input of the decision after a 1, dither code 1
.param vfall2=0
.param vrise1=0 $ differential input of the decision after a 0, dither code 1
.param vrise2=0
.csparam supply={vdd}

* supplies and reference
VDD vdd 0 {vdd}
VREFP refp_src 0 1.25
VREFN refn_src 0 0.35
RREFP refp_src vrefp 1k
RREFN refn_src vrefn 1k

* clock, 4 kHz with CLK low (P2) first
VCLK clk_src 0 PULSE(0 {vdd} {tclk/2} 10n 10n {tclk/2-10n} {tclk})
RCLK clk_src clk 1k

* enable during the first P2
VEN en_src 0 PWL(0 0 50u 0 50.01u {vdd})
REN en_src en 1k

* decisions
* Codes 1 and 2 each take three decisions from 250 us on: one after a 1, one forced to 0, and one
* after that 0, with SET in the following P1 so that code 2 starts after a 1. Both bits change
* together at one edge, and the overdrive run stops after code 1.

* set for the first decision, then in the P1 after each decision after a 0
VSET set_src 0 PWL(0 {vdd} 190u {vdd} 190.01u 0 900u 0 900.01u {vdd} 925u {vdd} 925.01u 0)
RSET set_src set 1k

* dither bits, changing just after the rising CLK edge before each code's first decision
VD0 d0_src 0 PWL(0 {vdd} 875.005u {vdd} 875.006u 0)
VD1 d1_src 0 PWL(0 0 875.005u 0 875.006u {vdd})
RD0 d0_src d0 1k
RD1 d1_src d1 1k

* comparator input, each step in the middle of the P1 before its decision
VIN vin 0 PWL(0 {vfall1} 437.5u {vfall1} 437.51u {vforce} 687.5u {vforce} 687.51u {vrise1}
+ 937.5u {vrise1} 937.51u {vfall2} 1187.5u {vfall2} 1187.51u {vforce} 1437.5u {vforce} 1437.51u {vrise2})
BINP inp_src 0 v={vcm_in}+v(vin)/2
BINN inn_src 0 v={vcm_in}-v(vin)/2
* I2's output at the time scale of the decision, as in the model's comparator deck
RINP inp_src inp 100k
RINN inn_src inn 100k
CINP inp 0 0.5p
CINN inn 0 0.5p

* devices under test
XCLOCK vdd 0 clk en p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
XCOMP vdd 0 inp inn p2 p2eb q qb set d0 d1 tapp tapn comparator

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

* dither taps
* The divider comes last, so that the clock generator and the comparator's input and latch devices
* keep the mismatch draws that they had in this bench before the dither.
XVCM vdd 0 vrefp vrefn vcm_out en tapp tapn vcm

* options
* With the default reltol of 1e-3 the decisions near the threshold come out wrong. At 1e-4 the
* thresholds agree with a run at 1e-5 within 0.2 mV, the search's resolution, at half its cost.
.option method=gear reltol=1e-4

.save v(clk) v(p2) v(q) v(qb) v(tapp) v(tapn)

.control
set num_threads=1
let half = supply/2
let period = 250u

* slots of the searched decisions, indexed by code
let fall_at = vector(4)
let fall_at[1] = 250u
let fall_at[2] = 1000u
let rise_at = fall_at + 2*period

* search windows around -3, -1, +1 and +3 units of 9 mV
* Each window holds its level for a unit from 6.2 to 11.8 mV with 4.5 mV of offset, and 7 steps
* resolve 0.2 mV in it, where 9 steps over +-50 mV did. A threshold that ends at an edge of its
* window is reported as an error in place of the figures.
let level = vector(4)*2 - 3
let window_low = level*9m - 12.8m
let window_high = level*9m + 12.8m
set steps = 7

* search codes 1 and 2 together, after a 1 and after a 0
* Code 1 enables bit 0's raising pair and bit 1's lowering pair, code 2 the other two, so their mean
* threshold holds every dither pair once and equals the mean over all four codes as long as the
* pairs' shifts add. The model bench measures all four codes' levels.
let fall_low = window_low
let fall_high = window_high
let rise_low = window_low
let rise_high = window_high
let settle = 0
repeat $steps
  let fall = (fall_low + fall_high)/2
  let rise = (rise_low + rise_high)/2
  foreach code 1 2
    let value = fall[$code]
    alterparam vfall$code=$&value
    let value = rise[$code]
    alterparam vrise$code=$&value
  end
  reset
  tran 10u 1505u

  * record each decision and narrow its interval
  foreach code 1 2
    let at = fall_at[$code] + 2u
    meas tran q_fall find v(q) at=$&at > /dev/null
    let at = rise_at[$code] + 2u
    meas tran q_rise find v(q) at=$&at > /dev/null
    if q_fall gt half
      let fall_high[$code] = fall[$code]
    else
      let fall_low[$code] = fall[$code]
    end
    if q_rise gt half
      let rise_high[$code] = rise[$code]
    else
      let rise_low[$code] = rise[$code]
    end
    let value = fall[$code]*1e3
    let decision = q_fall gt half
    echo "code $code after a 1: $&value mV gives $&decision"
    let value = rise[$code]*1e3
    let decision = q_rise gt half
    echo "code $code after a 0: $&value mV gives $&decision"
  end

  * compare each tap 12.5 us into every phase, where a 40 kHz clock ends it, with its level at the
  * end of the 4 kHz P1
  let k = 1
  while k < 6
    let late = k*period + period - 1u
    foreach tap tapp tapn
      meas tran v_late find v($tap) at=$&late > /dev/null
      foreach phase 0 1
        let early = k*period + $phase*period/2 + 12.5u
        meas tran v_early find v($tap) at=$&early > /dev/null
        let error = abs(v_early - v_late)
        let settle = settle + (error - settle)*(error gt settle)
      end
    end
    let k = k + 1
  end
  destroy all
end

* thresholds, the mean of after a 1 and after a 0 for each code
let threshold = (fall_low + fall_high + rise_low + rise_high)/4
let offset = (threshold[1] + threshold[2])/2
let hysteresis = (rise_low[1] + rise_high[1] - fall_low[1] - fall_high[1] + rise_low[2] + rise_high[2] - fall_low[2] - fall_high[2])/4
let unit = (threshold[2] - threshold[1])/2
let outside = (fall_low eq window_low) + (fall_high eq window_high) + (rise_low eq window_low) + (rise_high eq window_high)
let outside = outside[1] + outside[2]

* decide 1 mV beyond the threshold of code 1, against the opposite decision before it
* Code 1 comes first, so the run stops after its decisions.
let value = threshold[1] - 1m
alterparam vfall1=$&value
let value = threshold[1] + 1m
alterparam vrise1=$&value
reset
tran 10u 755u
let at = fall_at[1] + 2u
meas tran q_fall find v(q) at=$&at > /dev/null
let at = rise_at[1] + 2u
meas tran q_rise find v(q) at=$&at > /dev/null
let errors = (q_fall gt half) + (q_rise le half)
let slowest = 0
if q_fall le half
  let from = fall_at[1] - 1u
  meas tran t_fall trig v(p2) val=$&half rise=1 td=$&from targ v(q) val=$&half fall=1 td=$&from > /dev/null
  let value = t_fall*1e9
  echo "code 1 after a 1, 1 mV below its threshold: 0 in $&value ns"
  let slowest = t_fall
end
if q_rise gt half
  let from = rise_at[1] - 1u
  meas tran t_rise trig v(p2) val=$&half rise=1 td=$&from targ v(q) val=$&half rise=1 td=$&from > /dev/null
  let value = t_rise*1e9
  echo "code 1 after a 0, 1 mV above its threshold: 1 in $&value ns"
  let slowest = slowest + (t_rise - slowest)*(t_rise gt slowest)
end

* report
if outside = 0
  let value = offset*1e3
  echo "offset_mv = $&value"
  let value = hysteresis*1e3
  echo "hysteresis_mv = $&value"
  foreach code 1 2
    let value = threshold[$code]*1e3
    echo "threshold_code{$code}_mv = $&value"
  end
  let value = unit*1e3
  echo "dither_unit_mv = $&value"
  echo "overdrive_errors = $&errors"
  if errors = 0
    let value = slowest*1e9
    echo "overdrive_decision_ns = $&value"
  end
else
  echo "error: a threshold lies at an edge of its search window"
end
let value = settle*1e3
echo "tap_settle_mv = $&value"
.endc

.end
