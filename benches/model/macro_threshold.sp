Model bench: code 3 threshold of the comparator on the resonator core's output
* The DAC is held at y = +1 and the integrators are released from HOLD for one cycle at a time.
* The first transfer after a release gives x2 = (u + VREF)/4, and the comparator decides on it
* after a decision on x2 = 0, which is a 0. The input steps up between releases so that the
* decisions sweep centre - span/2 to centre + span/2. A ramp without the resets was tried and
* kept an oscillation at fs/4 of about 1 mV from the charge of the T-switches' release, which left
* gaps wider than a step between the swept values.
.param tclk=250u
.param settle=12 $ cycles of HOLD for the common-mode loops, within 2.3 mV of their settled level at the first release
.param centre=29.5m $ expected threshold, the comparator deck's code 3 after a 0
.param step=0.45m $ below the 0.5 mV resolution with the ratios' and the reference's errors
.param steps=9 $ a window of +-2 mV
.param vref=0.897 $ reference across the DAC, after the divider's drop across the source resistors
.param span={steps*step}
.param groups={steps+1}
.param release={settle*tclk}
.param tstop={release+2*groups*tclk}
.param lowest={4*(centre-span/2)-vref}
.param rise={4*step}
.param first_step={release+tclk+tclk/4}
.param top={groups-1}
.param pair={2*tclk}
.csparam supply_v={vdd}
.csparam tclk_s={tclk}
.csparam release_s={release}
.csparam groups_n={groups}

* supply, ramped, then the bias and clocks enabled
VDD vdd 0 PWL(0 0 10u {vdd})
VSS vss 0 0
VEN en_src 0 PWL(0 0 20u 0 20.01u {vdd})
REN en_src en 1k

* clock
VCLK clk_src 0 PULSE(0 {vdd} {tclk/2} 1n 1n {tclk/2-1n} {tclk})
RCLK clk_src clk 1k

* HOLD, released at the start of every other P2 and set again 5 us after the next decision
VHOLD hold_src 0 PULSE({vdd} 0 {release} 10n 10n {tclk+5u} {pair})
RHOLD hold_src hold 1k

* DAC level held at y = +1, and dither code 3
VDP dp_src 0 PWL(0 0 10u {vdd})
VDN dn_src 0 0
RDP dp_src dp 1k
RDN dn_src dn 1k
VDITHER dither_src 0 PWL(0 0 10u {vdd})
RD0 dither_src d0 1k
RD1 dither_src d1 1k

* reference
VREFP refp_src 0 1.25
VREFN refn_src 0 0.35
RREFP refp_src vrefp 1k
RREFN refn_src vrefn 1k

* input, one step of 4 step a group in the P2 after each measured decision, with 1 us edges
BINP inp_src 0 v=0.8+({lowest}+{rise}*min({top}, u(time-{first_step})*(floor((time-{first_step})/{pair})
+ + min(1, (time-{first_step}-{pair}*floor((time-{first_step})/{pair}))/1e-6))))/2
BINN inn_src 0 v=0.8-({lowest}+{rise}*min({top}, u(time-{first_step})*(floor((time-{first_step})/{pair})
+ + min(1, (time-{first_step}-{pair}*floor((time-{first_step})/{pair}))/1e-6))))/2
RINP inp_src inp 10k
RINN inn_src inn 10k

* bias, common mode and clocks
XBIAS vdd vss en ib1 ib2 bias
XVCM vdd vss vrefp vrefn vcm en tapp tapn vcm
XCLK vdd vss clk en p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
CVCM vcm vss 1p

* devices under test
XRES vdd vss inp inn vrefp vrefn vcm p1 p1b p1e p1eb p2 p2b p2e p2eb dp dn hold ib1 ib2 x2p x2n resonator
XCMP vdd vss x2p x2n p2 p2eb q qb hold d0 d1 tapp tapn comparator

* loads: the DAC latch, its wiring and the bit flip-flop's pin
XLATCH vdd vss q qb p1 dpl dnl daclatch
CDPL dpl vss 30f
CDNL dnl vss 30f
CQ q vss 12f

.save v(p2) v(q) v(x2p) v(x2n) v(vcm)
* Decisions near the threshold need a reltol of 1e-4, as in the comparator deck. The control
* section sets it from 0.5 us before each CLK edge that starts a P2 to 1 us after it and leaves the
* default elsewhere, which halves the cost of the run and moved no threshold by more than 0.01 mV
* at ss. Keep the maximum step at tclk/50: the sources of the disabled dither pairs float between
* decisions, and with tclk/10 the taps dipped differently and the threshold moved by 2 mV.
.option method=gear vntol=1e-7
.tran {tclk/250} {tstop} 0 {tclk/50}

.control
set num_threads=1

* run with reltol 1e-4 around each decision from the first release on
let k = 0
let edges = 2*groups_n
while k < edges
  let edge = release_s + k*tclk_s
  let until = edge - 0.5u
  stop when time > $&until
  if k = 0
    run
  else
    resume
  end
  delete all
  option reltol=1e-4
  let until = edge + 1u
  stop when time > $&until
  resume
  delete all
  option reltol=1e-3
  let k = k + 1
end
resume

let half = supply_v/2
let x2 = v(x2p) - v(x2n)
let cm = (v(x2p) + v(x2n))/2
let held = vector(groups_n)
let decided = vector(groups_n)
let kick = 0
let drift = 0
let missing = 0

* for each release, the decision on x2 = 0 and the measured one in the next cycle
let g = 0
while g < groups_n
  let from = release_s + 2*g*tclk_s
  let to = from + 1u
  let first = -1
  meas tran first when v(p2)=$&half rise=1 from=$&from to=$&to > /dev/null
  let from = from + tclk_s
  let to = from + 1u
  let rise = -1
  meas tran rise when v(p2)=$&half rise=1 from=$&from to=$&to > /dev/null
  if (first lt 0) | (rise lt 0)
    let missing = missing + 1
    let first = release_s + 2*g*tclk_s
    let rise = first + tclk_s
  end
  let after = first + 2u
  meas tran q_first find v(q) at=$&after > /dev/null
  let before = rise - 2n
  let after = rise + 2u
  let window = rise + 100n
  meas tran x2_before find x2 at=$&before > /dev/null
  meas tran cm_before find cm at=$&before > /dev/null
  meas tran vcm_before find v(vcm) at=$&before > /dev/null
  meas tran cm_low min cm from=$&rise to=$&window > /dev/null
  meas tran q_after find v(q) at=$&after > /dev/null
  let held[g] = x2_before
  let decided[g] = (q_after gt half) + 2*(q_first gt half)
  let dip = cm_before - cm_low
  let kick = kick + (dip - kick)*(dip gt kick)
  let error = abs(cm_before - vcm_before)
  let drift = drift + (error - drift)*(error gt drift)
  let value = x2_before*1e3
  let bit = q_after gt half
  let previous = q_first gt half
  let error_mv = (cm_before - vcm_before)*1e3
  let dip_mv = dip*1e3
  echo "release $&g: $&previous, then x2 $&value mV gives $&bit, common mode $&error_mv mV from VCM, dip $&dip_mv mV"
  let g = g + 1
end

* bracket the threshold with the decisions that follow a 0
let highest0 = -1
let lowest1 = 1
let g = 0
while g < groups_n
  if decided[g] = 0
    let highest0 = highest0 + (held[g] - highest0)*(held[g] gt highest0)
  end
  if decided[g] = 1
    let lowest1 = lowest1 + (held[g] - lowest1)*(held[g] lt lowest1)
  end
  let g = g + 1
end

* report
let gap = lowest1 - highest0
if (missing = 0) & (highest0 gt -1) & (lowest1 lt 1) & (gap ge 0) & (gap le 0.5m)
  let value = (highest0 + lowest1)*500
  echo "macro_threshold_mv = $&value"
  let value = gap*1e3
  echo "macro_threshold_gap_mv = $&value"
else
  let low = highest0*1e3
  let high = lowest1*1e3
  echo "error: no threshold from the decisions after a 0 (highest 0 at $&low mV, lowest 1 at $&high mV, $&missing edges missing)"
end
let value = kick*1e3
echo "kick_mv = $&value"
let value = drift*1e3
echo "common_mode_error_mv = $&value"
.endc
.end
