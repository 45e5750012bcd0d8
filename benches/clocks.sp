Clock generator, comparator and DAC latch

.include ../circuits/clockgen.spice
.include ../circuits/comparator.spice
.include ../circuits/daclatch.spice
.include ../circuits/switch.spice
.include ../circuits/vcm.spice
.param vdd=1.8

* supplies and references
VDD vdd 0 {vdd}
VREFP refp 0 1.25
VREFN refn 0 0.35

* clock, 4 kHz with CLK low (P2) first
VCLK clk_src 0 PULSE(0 {vdd} 125u 10n 10n 124.99u 250u)
RCLK clk_src clk 1k

* enable from 200 us to 2200 us
VEN en_src 0 PWL(0 0 200u 0 200.01u {vdd} 2200u {vdd} 2200.01u 0)
REN en_src en 1k

* set held through the first two decisions, released in P1
VSET set_src 0 PWL(0 {vdd} 690u {vdd} 690.01u 0)
RSET set_src set 1k

* comparator input, -1 mV for the decisions at 250, 500 and 750 us, then alternating each cycle
* Each step lands in the middle of P1.
VINP inp_src 0 PWL(0 0.7995 935u 0.7995 935.01u 0.8005 1185u 0.8005 1185.01u 0.7995
+ 1435u 0.7995 1435.01u 0.8005 1685u 0.8005 1685.01u 0.7995 1935u 0.7995 1935.01u 0.8005)
VINN inn_src 0 PWL(0 0.8005 935u 0.8005 935.01u 0.7995 1185u 0.7995 1185.01u 0.8005
+ 1435u 0.8005 1435.01u 0.7995 1685u 0.7995 1685.01u 0.8005 1935u 0.8005 1935.01u 0.7995)
* I2's output at the time scale of the decision, as in the model's comparator deck
RINP inp_src inp 100k
RINN inn_src inn 100k
CINP inp 0 0.5p
CINN inn 0 0.5p

* devices under test
XCLOCK vdd 0 clk en p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
XCOMP vdd 0 inp inn p2 p2eb q qb set vdd 0 vcm vcm comparator
XLATCH vdd 0 q qb p1 dp dn daclatch

* loads: switch gates and wiring on each phase
CP1 p1 0 150f
CP1B p1b 0 150f
CP1E p1e 0 150f
CP1EB p1eb 0 150f
CP2 p2 0 150f
CP2B p2b 0 150f
CP2E p2e 0 150f
CP2EB p2eb 0 150f

* loads: DAC switches of both halves and the bit flip-flop
XDACPP refp dacp dp dn vdd 0 tgate
XDACPN refn dacp dn dp vdd 0 tgate
XDACNN refn dacn dp dn vdd 0 tgate
XDACNP refp dacn dn dp vdd 0 tgate
CDACP dacp 0 500f
CDACN dacn 0 500f
XBIT clk q 0 0 vdd vdd bit sky130_fd_sc_hd__dfxtp_1

* common mode for the dither pairs
* Both taps of the comparator come from VCM, so that the dither shifts nothing and each 1 mV input
* stays 1 mV from the threshold. benches/comparator.sp measures the dither levels from the taps.
XVCM vdd 0 refp refn vcm en tapp tapn vcm

* options
* The default reltol of 1e-3 is as large as the 1 mV input, so the decisions need 1e-5.
.option method=gear reltol=1e-5

* saves
.save v(vdd) v(clk) v(p1) v(p1b) v(p1e) v(p1eb) v(p2) v(p2b) v(p2e) v(p2eb) v(q) v(qb) v(dp) v(dn)

* analysis and measures
.control
set num_threads=1
tran 1n 2700u 0 1u

let half = v(vdd)[0]/2
let period = 250u
let missing = 0
let errors = 0

* count phase edges while EN is low, before the enable and after it falls
let n = length(time)
let low = (time[1,n-1] lt 199u) + (time[1,n-1] gt 2201u)
let toggles = 0
foreach phase p1 p1b p1e p1eb p2 p2b p2e p2eb
  let level = v($phase) gt half
  let change = abs(level[1,n-1] - level[0,n-2])
  let toggles = toggles + mean(change*low)*length(change)
end

* measure the gaps and early leads at each phase change
* Each edge is timed from the CLK edge, so the 7 digits that meas keeps resolve picoseconds.
* Each measure is preset to -1, so a failed one is seen.
let gap = 1
let early1 = 1
let early2 = 1
let k = 0
while k < 8
  foreach order 12 21
    if $order = 12
      let from = 250u + k*period - 1u
      set clk_edge = fall
      set off = p1
      set offb = p1b
      set offe = p1e
      set offeb = p1eb
      set on = p2
      set onb = p2b
      set one = p2e
      set oneb = p2eb
    else
      let from = 375u + k*period - 1u
      set clk_edge = rise
      set off = p2
      set offb = p2b
      set offe = p2e
      set offeb = p2eb
      set on = p1
      set onb = p1b
      set one = p1e
      set oneb = p1eb
    end
    let t_off = -1
    let t_offb = -1
    let t_offe = -1
    let t_offeb = -1
    let t_on = -1
    let t_onb = -1
    let t_one = -1
    let t_oneb = -1
    meas tran t_off trig v(clk) val=$&half $clk_edge=1 td=$&from targ v($off) val=$&half fall=1 td=$&from > /dev/null
    meas tran t_offb trig v(clk) val=$&half $clk_edge=1 td=$&from targ v($offb) val=$&half rise=1 td=$&from > /dev/null
    meas tran t_offe trig v(clk) val=$&half $clk_edge=1 td=$&from targ v($offe) val=$&half fall=1 td=$&from > /dev/null
    meas tran t_offeb trig v(clk) val=$&half $clk_edge=1 td=$&from targ v($offeb) val=$&half rise=1 td=$&from > /dev/null
    meas tran t_on trig v(clk) val=$&half $clk_edge=1 td=$&from targ v($on) val=$&half rise=1 td=$&from > /dev/null
    meas tran t_onb trig v(clk) val=$&half $clk_edge=1 td=$&from targ v($onb) val=$&half fall=1 td=$&from > /dev/null
    meas tran t_one trig v(clk) val=$&half $clk_edge=1 td=$&from targ v($one) val=$&half rise=1 td=$&from > /dev/null
    meas tran t_oneb trig v(clk) val=$&half $clk_edge=1 td=$&from targ v($oneb) val=$&half fall=1 td=$&from > /dev/null
    * An early phase can fall a little before CLK crosses mid-supply, because the clock generator's
    * input gate switches below it at sf and 1.98 V, so only a preset of -1 s marks a failed measure.
    let found = (t_off gt -1u) * (t_offb gt -1u) * (t_offe gt -1u) * (t_offeb gt -1u) * (t_on gt -1u) * (t_onb gt -1u) * (t_one gt -1u) * (t_oneb gt -1u)
    let found = found * (t_off lt 1u) * (t_offb lt 1u) * (t_offe lt 1u) * (t_offeb lt 1u) * (t_on lt 1u) * (t_onb lt 1u) * (t_one lt 1u) * (t_oneb lt 1u)
    if found = 0
      let missing = missing + 1
    end
    let last_off = t_off + (t_offb - t_off)*(t_offb gt t_off)
    let last_off = last_off + (t_offe - last_off)*(t_offe gt last_off)
    let last_off = last_off + (t_offeb - last_off)*(t_offeb gt last_off)
    let first_on = t_on + (t_onb - t_on)*(t_onb lt t_on)
    let first_on = first_on + (t_one - first_on)*(t_one lt first_on)
    let first_on = first_on + (t_oneb - first_on)*(t_oneb lt first_on)
    let lead = t_off - t_offe
    let leadb = t_offb - t_offeb
    let lead = lead + (leadb - lead)*(leadb lt lead)
    let gap = gap + (first_on - last_off - gap)*((first_on - last_off) lt gap)
    if $order = 12
      let early1 = early1 + (lead - early1)*(lead lt early1)
    else
      let early2 = early2 + (lead - early2)*(lead lt early2)
    end
    let gap_here = (first_on - last_off)*1e9
    let lead_here = lead*1e9
    echo "$off to $on near $&from s: gap $&gap_here ns, lead $&lead_here ns"
  end
  let k = k + 1
end

* check each decision, its hold through P1, and the DAC latch
* SET forces the first two decisions to 1, then the input alternates from -1 mV.
let decision = 0
let previous = 1
let k = 0
while k < 8
  let from = 249u + k*period
  let to = from + 2u
  let rise = -1
  meas tran rise when v(p2)=$&half rise=1 from=$&from to=$&to > /dev/null
  if rise lt 0
    let missing = missing + 1
  end
  if k lt 2
    let expected = 1
  else
    let expected = 1 - previous
  end
  let after = rise + 1u
  let late = rise + 120u
  let next = rise + 245u
  meas tran q_after find v(q) at=$&after > /dev/null
  meas tran qb_after find v(qb) at=$&after > /dev/null
  meas tran q_next find v(q) at=$&next > /dev/null
  meas tran qb_next find v(qb) at=$&next > /dev/null
  meas tran dp_after find v(dp) at=$&after > /dev/null
  meas tran dn_after find v(dn) at=$&after > /dev/null
  meas tran dp_late find v(dp) at=$&late > /dev/null
  meas tran dn_late find v(dn) at=$&late > /dev/null
  let wrong = ((q_after gt half) ne expected) + ((qb_after gt half) eq expected)
  let wrong = wrong + ((q_next gt half) ne expected) + ((qb_next gt half) eq expected)
  let wrong = wrong + ((dp_after gt half) ne previous) + ((dn_after gt half) eq previous)
  let wrong = wrong + ((dp_late gt half) ne previous) + ((dn_late gt half) eq previous)
  if k ge 2
    let t_q = -1
    let t_qb = -1
    if expected = 1
      set q_edge = rise
      set qb_edge = fall
    else
      set q_edge = fall
      set qb_edge = rise
    end
    meas tran t_q trig v(p2) val=$&half rise=1 td=$&from targ v(q) val=$&half $q_edge=1 td=$&from > /dev/null
    meas tran t_qb trig v(p2) val=$&half rise=1 td=$&from targ v(qb) val=$&half $qb_edge=1 td=$&from > /dev/null
    if (t_q lt 0) | (t_qb lt 0) | (t_q gt 1u) | (t_qb gt 1u)
      let wrong = wrong + 1
    else
      let valid = t_q + (t_qb - t_q)*(t_qb gt t_q)
      let decision = decision + (valid - decision)*(valid gt decision)
    end
  end
  let errors = errors + wrong
  echo "decision $&k near $&from s: expected $&expected, $&wrong wrong"
  let previous = expected
  let k = k + 1
end

* report
let gap_ns = gap*1e9
let early1_ns = early1*1e9
let early2_ns = early2*1e9
let decision_ns = decision*1e9
if missing = 0
  echo "gap_ns = $&gap_ns"
  echo "early_ns = $&early1_ns"
  echo "early_ns = $&early2_ns"
  echo "decision_ns = $&decision_ns"
else
  echo "$&missing phase edges were not found"
end
echo "errors = $&errors"
echo "enable_low_toggles = $&toggles"
.endc

.end
