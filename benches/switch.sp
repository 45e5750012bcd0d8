Switch on-resistance

.include ../circuits/switch.spice
.param vdd=1.8

* sources
* VD holds 1 mV across each switch and carries its current
VDD vdd 0 {vdd}
VA a 0 0.8
VD b a 1m
VDT bt a 1m
VREF ref 0 0.8

* devices under test
XTG a b vdd 0 vdd 0 tgate
XTS a bt ref vdd vdd 0 tswitch

* analysis and measures
.control
set num_threads=1
dc VA 0.35 1.25 0.005
let ron = 1e-3/abs(i(vd))/1e3
let ron_tswitch = 1e-3/abs(i(vdt))/1e3
let ron_max = vecmax(ron)
let ron_tswitch_max = vecmax(ron_tswitch)
echo "ron_max_kohm = $&ron_max"
echo "tswitch_ron_max_kohm = $&ron_tswitch_max"
.endc

.end
