Clock generator, comparator and DAC latch

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../circuits/clockgen.spice
.include ../circuits/comparator.spice
.include ../circuits/daclatch.spice
.include ../circuits/switch.spice
.include /opt/pdk/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.param vdd=1.8

* supplies and references
VDD vdd 0 {vdd}
VREFP refp 0 1.25
VREFN refn 0 0.35

* clock, 4 kHz with CLK low (P2) first
VCLK clk_src 0 PULSE(0 {vdd} 125u 10n 10n 124.99u 250u)
RCLK clk_src clk 1k

* time grid after each CLK edge
* Force a time point every 0.5 ns for 200 ns after each CLK edge. With longer steps ngspice
* can settle a latch in its other state while the non-overlap delay switches.
VGRID grid 0 PWL(
+ 0n 0 0.5n 0 1n 0 1.5n 0 2n 0 2.5n 0 3n 0 3.5n 0 4n 0 4.5n 0 5n 0 5.5n 0
+ 6n 0 6.5n 0 7n 0 7.5n 0 8n 0 8.5n 0 9n 0 9.5n 0 10n 0 10.5n 0 11n 0 11.5n 0
+ 12n 0 12.5n 0 13n 0 13.5n 0 14n 0 14.5n 0 15n 0 15.5n 0 16n 0 16.5n 0 17n 0 17.5n 0
+ 18n 0 18.5n 0 19n 0 19.5n 0 20n 0 20.5n 0 21n 0 21.5n 0 22n 0 22.5n 0 23n 0 23.5n 0
+ 24n 0 24.5n 0 25n 0 25.5n 0 26n 0 26.5n 0 27n 0 27.5n 0 28n 0 28.5n 0 29n 0 29.5n 0
+ 30n 0 30.5n 0 31n 0 31.5n 0 32n 0 32.5n 0 33n 0 33.5n 0 34n 0 34.5n 0 35n 0 35.5n 0
+ 36n 0 36.5n 0 37n 0 37.5n 0 38n 0 38.5n 0 39n 0 39.5n 0 40n 0 40.5n 0 41n 0 41.5n 0
+ 42n 0 42.5n 0 43n 0 43.5n 0 44n 0 44.5n 0 45n 0 45.5n 0 46n 0 46.5n 0 47n 0 47.5n 0
+ 48n 0 48.5n 0 49n 0 49.5n 0 50n 0 50.5n 0 51n 0 51.5n 0 52n 0 52.5n 0 53n 0 53.5n 0
+ 54n 0 54.5n 0 55n 0 55.5n 0 56n 0 56.5n 0 57n 0 57.5n 0 58n 0 58.5n 0 59n 0 59.5n 0
+ 60n 0 60.5n 0 61n 0 61.5n 0 62n 0 62.5n 0 63n 0 63.5n 0 64n 0 64.5n 0 65n 0 65.5n 0
+ 66n 0 66.5n 0 67n 0 67.5n 0 68n 0 68.5n 0 69n 0 69.5n 0 70n 0 70.5n 0 71n 0 71.5n 0
+ 72n 0 72.5n 0 73n 0 73.5n 0 74n 0 74.5n 0 75n 0 75.5n 0 76n 0 76.5n 0 77n 0 77.5n 0
+ 78n 0 78.5n 0 79n 0 79.5n 0 80n 0 80.5n 0 81n 0 81.5n 0 82n 0 82.5n 0 83n 0 83.5n 0
+ 84n 0 84.5n 0 85n 0 85.5n 0 86n 0 86.5n 0 87n 0 87.5n 0 88n 0 88.5n 0 89n 0 89.5n 0
+ 90n 0 90.5n 0 91n 0 91.5n 0 92n 0 92.5n 0 93n 0 93.5n 0 94n 0 94.5n 0 95n 0 95.5n 0
+ 96n 0 96.5n 0 97n 0 97.5n 0 98n 0 98.5n 0 99n 0 99.5n 0 100n 0 100.5n 0 101n 0 101.5n 0
+ 102n 0 102.5n 0 103n 0 103.5n 0 104n 0 104.5n 0 105n 0 105.5n 0 106n 0 106.5n 0 107n 0 107.5n 0
+ 108n 0 108.5n 0 109n 0 109.5n 0 110n 0 110.5n 0 111n 0 111.5n 0 112n 0 112.5n 0 113n 0 113.5n 0
+ 114n 0 114.5n 0 115n 0 115.5n 0 116n 0 116.5n 0 117n 0 117.5n 0 118n 0 118.5n 0 119n 0 119.5n 0
+ 120n 0 120.5n 0 121n 0 121.5n 0 122n 0 122.5n 0 123n 0 123.5n 0 124n 0 124.5n 0 125n 0 125.5n 0
+ 126n 0 126.5n 0 127n 0 127.5n 0 128n 0 128.5n 0 129n 0 129.5n 0 130n 0 130.5n 0 131n 0 131.5n 0
+ 132n 0 132.5n 0 133n 0 133.5n 0 134n 0 134.5n 0 135n 0 135.5n 0 136n 0 136.5n 0 137n 0 137.5n 0
+ 138n 0 138.5n 0 139n 0 139.5n 0 140n 0 140.5n 0 141n 0 141.5n 0 142n 0 142.5n 0 143n 0 143.5n 0
+ 144n 0 144.5n 0 145n 0 145.5n 0 146n 0 146.5n 0 147n 0 147.5n 0 148n 0 148.5n 0 149n 0 149.5n 0
+ 150n 0 150.5n 0 151n 0 151.5n 0 152n 0 152.5n 0 153n 0 153.5n 0 154n 0 154.5n 0 155n 0 155.5n 0
+ 156n 0 156.5n 0 157n 0 157.5n 0 158n 0 158.5n 0 159n 0 159.5n 0 160n 0 160.5n 0 161n 0 161.5n 0
+ 162n 0 162.5n 0 163n 0 163.5n 0 164n 0 164.5n 0 165n 0 165.5n 0 166n 0 166.5n 0 167n 0 167.5n 0
+ 168n 0 168.5n 0 169n 0 169.5n 0 170n 0 170.5n 0 171n 0 171.5n 0 172n 0 172.5n 0 173n 0 173.5n 0
+ 174n 0 174.5n 0 175n 0 175.5n 0 176n 0 176.5n 0 177n 0 177.5n 0 178n 0 178.5n 0 179n 0 179.5n 0
+ 180n 0 180.5n 0 181n 0 181.5n 0 182n 0 182.5n 0 183n 0 183.5n 0 184n 0 184.5n 0 185n 0 185.5n 0
+ 186n 0 186.5n 0 187n 0 187.5n 0 188n 0 188.5n 0 189n 0 189.5n 0 190n 0 190.5n 0 191n 0 191.5n 0
+ 192n 0 192.5n 0 193n 0 193.5n 0 194n 0 194.5n 0 195n 0 195.5n 0 196n 0 196.5n 0 197n 0 197.5n 0
+ 198n 0 198.5n 0 199n 0 199.5n 0 200n 0
+ 125u 0) r=0 td=125u
RGRID grid 0 1k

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
RINP inp_src inp 10k
RINN inn_src inn 10k
CINP inp 0 1p
CINN inn 0 1p

* devices under test
XCLOCK vdd 0 clk en p1 p1b p1e p1eb p2 p2b p2e p2eb clockgen
XCOMP vdd 0 inp inn p2 p2eb q qb set comparator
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

* options
* Tighten the step control: with the default trtol the step can jump over a P2 edge, and the
* comparator then rests at its balance point instead of regenerating. The default reltol of 1e-3
* is as large as the 1 mV input, so the decisions need 1e-5.
.option method=gear trtol=1 reltol=1e-5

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
    let found = (t_off gt 0) * (t_offb gt 0) * (t_offe gt 0) * (t_offeb gt 0) * (t_on gt 0) * (t_onb gt 0) * (t_one gt 0) * (t_oneb gt 0)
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
