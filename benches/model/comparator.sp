Model bench: comparator thresholds for every dither code
.param tclk=250u
.param vcm_in=0.8
.param vforce=-0.2 $ far beyond any threshold, forces a 0
.param vfall0=0 $ input of the decision after a 1, dither code 0
.param vfall1=0
.param vfall2=0
.param vfall3=0
.param vrise3=0 $ input of the decision after a 0, dither code 3
.csparam supply={vdd}
.csparam tclk_s={tclk}

* supplies and reference
VDD vdd 0 {vdd}
VREFP refp_src 0 1.25
VREFN refn_src 0 0.35
RREFP refp_src vrefp 1k
RREFN refn_src vrefn 1k

* clock, CLK low (P2) first, so that decision k starts at k tclk
VCLK clk_src 0 PULSE(0 {vdd} {tclk/2} 10n 10n {tclk/2-10n} {tclk})
RCLK clk_src clk 1k
VEN en_src 0 PWL(0 0 {tclk/5} 0 {tclk/5+10n} {vdd})
REN en_src en 1k

* decisions
* Decision c+1 takes code c after a 1, for c from 0 to 3. SET forces the decision before it to 1,
* from the start and in each P1 between. Decision 5 is forced to 0 with code 3, and decision 6
* takes code 3 after that 0, which gives the hysteresis.
VSET set_src 0 PWL(0 {vdd} {0.76*tclk} {vdd} {0.76*tclk+10n} 0
+ {1.6*tclk} 0 {1.6*tclk+10n} {vdd} {1.7*tclk} {vdd} {1.7*tclk+10n} 0
+ {2.6*tclk} 0 {2.6*tclk+10n} {vdd} {2.7*tclk} {vdd} {2.7*tclk+10n} 0
+ {3.6*tclk} 0 {3.6*tclk+10n} {vdd} {3.7*tclk} {vdd} {3.7*tclk+10n} 0)
RSET set_src set 1k

* dither code c from just after the rising edge before decision c+1
VD0 d0_src 0 PWL(0 0 {1.5*tclk+5n} 0 {1.5*tclk+6n} {vdd} {2.5*tclk+5n} {vdd} {2.5*tclk+6n} 0
+ {3.5*tclk+5n} 0 {3.5*tclk+6n} {vdd})
VD1 d1_src 0 PWL(0 0 {2.5*tclk+5n} 0 {2.5*tclk+6n} {vdd})
RD0 d0_src d0 1k
RD1 d1_src d1 1k

* differential input, each step in the middle of the P1 before its decision
VIN vin 0 PWL(0 {vfall0} {0.75*tclk} {vfall0} {0.75*tclk+10n} {vfall0} {1.75*tclk} {vfall0} {1.75*tclk+10n} {vfall1}
+ {2.75*tclk} {vfall1} {2.75*tclk+10n} {vfall2} {3.75*tclk} {vfall2} {3.75*tclk+10n} {vfall3}
+ {4.75*tclk} {vfall3} {4.75*tclk+10n} {vforce} {5.75*tclk} {vforce} {5.75*tclk+10n} {vrise3})
BINP inp_src 0 v={vcm_in}+v(vin)/2
BINN inn_src 0 v={vcm_in}-v(vin)/2
* I2's output at the time scale of the decision, its closed-loop output resistance and the node's
* own capacitance. With these the code 3 threshold comes within 0.7 mV of the one on the extracted
* core at tt, ss and ff.
RINP inp_src inp 100k
RINN inn_src inn 100k
CINP inp 0 0.5p
CINN inn 0 0.5p

* devices under test
XCLOCK vdd 0 clk en p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
XCOMP vdd 0 inp inn p2 p2eb q qb set d0 d1 tapp tapn comparator
XVCM vdd 0 vrefp vrefn vcm_out en tapp tapn vcm

* loads: switch gates and wiring on each phase, the DAC latch and the bit flip-flop's pin
CP1 p1 0 150f
CP1B p1b 0 150f
CP1E p1e 0 150f
CP1EB p1eb 0 150f
CP2 p2 0 150f
CP2B p2b 0 150f
CP2E p2e 0 150f
CP2EB p2eb 0 150f
XLATCH vdd 0 q qb p1 dp dn daclatch
CDP dp 0 30f
CDN dn 0 30f
CQ q 0 12f

* With the default reltol of 1e-3 the decisions near the threshold come out wrong. At 1e-4 the
* thresholds agree with a run at 1e-5 within 0.2 mV, at half its cost.
.option method=gear reltol=1e-4

.save v(q)

.control
set num_threads=1
let half = supply/2
let period = tclk_s

* search the five thresholds together, each in a window of +-16 mV around its code's level for a
* 9 mV unit, 0.5 mV apart at the end
let unit = 9m
let fall_low = (vector(4)*2 - 3)*unit - 16m
let fall_high = fall_low + 32m
let rise_low = 3*unit - 16m
let rise_high = rise_low + 32m
repeat 6
  let fall = (fall_low + fall_high)/2
  let rise = (rise_low + rise_high)/2
  foreach code 0 1 2 3
    let value = fall[$code]
    alterparam vfall$code=$&value
  end
  alterparam vrise3=$&rise
  reset
  let stop = 6.02*period
  let step = period/25
  tran $&step $&stop
  foreach code 0 1 2 3
    let at = ($code + 1.01)*period
    meas tran q_fall find v(q) at=$&at
    if q_fall gt half
      let fall_high[$code] = fall[$code]
    else
      let fall_low[$code] = fall[$code]
    end
  end
  let at = 6.01*period
  meas tran q_rise find v(q) at=$&at
  if q_rise gt half
    let rise_high = rise
  else
    let rise_low = rise
  end
  destroy all
end

* a threshold outside its window leaves the search at an edge
let edges = 0
foreach code 0 1 2 3
  let centre = (2*$code - 3)*unit
  let edges = edges + (abs((fall_low[$code] + fall_high[$code])/2 - centre) gt 15.4m)
end
let edges = edges + (abs((rise_low + rise_high)/2 - 3*unit) gt 15.4m)
echo "searches_at_edge = $&edges"

* report, taking code 3's hysteresis for every code
let hysteresis = (rise_low + rise_high)/2 - (fall_low[3] + fall_high[3])/2
foreach code 0 1 2 3
  let value = (fall_low[$code] + fall_high[$code] + hysteresis)*500
  echo "threshold_after0_code$code = $&value"
  let value = (fall_low[$code] + fall_high[$code])*500
  echo "threshold_after1_code$code = $&value"
end
.endc
.end
