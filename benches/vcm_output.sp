* MARTEN common-mode output resistance
.param vdd=1.8
.param load=100n
.csparam load={load}

* supplies and reference
VDD vdd 0 {vdd}
VREFP refp_src 0 1.25
VREFN refn_src 0 0.35
RREFP refp_src vrefp 1k
RREFN refn_src vrefn 1k
VEN en 0 {vdd}

* device under test
XVCM vdd 0 vrefp vrefn vcm en tapp tapn vcm

* load drawn from VCM
ILOAD vcm 0 dc 0

.control
set num_threads=1

* compare the operating points without and with the load
op
alter ILOAD dc = $&load
op
let vcm_v = op1.v(vcm)
let rout_kohm = (op1.v(vcm) - op2.v(vcm))/$&load/1e3
print vcm_v
print rout_kohm
.endc
.end
