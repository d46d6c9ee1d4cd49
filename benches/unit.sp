* trim8_unit bench
.param vcas=0.8 iref=20n

* Lower gmin because the default 1e-12 S across every junction would cap the
* output resistance near 1 TOhm, well under what the cell reaches.
.option gmin=1e-18 reltol=1e-6

* Supply and bias
VDD vdd 0 {vdd}
VCAS vcas 0 {vcas}

* Reference that gives way above the supply. A plain ideal source can settle
* at a false solution with VB in the kilovolts.
BREF vdd vb I={iref}*0.5*(1-tanh((v(vb)-{vdd})/0.05))

* Replica with OUT tied to VB
XREF vb vcas vdd 0 vb vdd 0 trim8_unit

* Unit switched on, OUT swept over its swing
XON vb vcas vdd 0 out vdd 0 trim8_unit
VOUT out 0 1.5

* Unit switched off
XOFF vb vcas 0 vdd off vdd 0 trim8_unit
VOFF off 0 1.5

.control
dc vout 1.2 1.8 0.3

* Take figures at 1.5 V and the chord over 1.2 V to 1.8 V
let iout = -i(vout)
let iu_na = iout[1]*1e9
let rout_gohm = 0.6/(iout[2]-iout[0])/1e9
let ioff_pa = -i(voff)[1]*1e12
let vsrc_mv = v(xon.src)[1]*1e3
let vb_mv = v(vb)[1]*1e3
let headroom_mv = (v(xref.cas)[1]-v(xref.src)[1])*1e3
print iu_na rout_gohm ioff_pa vsrc_mv vb_mv headroom_mv
.endc
.end
