* trim8_bias start-up bench

* Supply ramped up from zero in 10 us
* The DC value gives the operating point that the start-up is judged against.
VDD vdd 0 dc {vdd} pwl(0 0 10u {vdd})
XBIAS vb vcas vdd 0 trim8_bias

* Gate load of the 38 units of trim8 on VB and VCAS
* The units draw from a supply of their own, so VDD carries the bias alone.
VLOAD load 0 dc {vdd} pwl(0 0 10u {vdd})
XLOAD vb vcas load 0 load load 0 trim8_unit m=38

* Use gear integration, because the trapezoidal rule rings the capacitor
* currents by 0.5 nA from one point to the next after settling.
.option method=gear

.control
op
let vb_dc = v(vb)
let vcas_dc = v(vcas)
set vb_dc = "$&vb_dc"
set vcas_dc = "$&vcas_dc"

* Run well past the start-up bound, so a bias that never starts reads 300 us
tran 0.1u 300u
let last = length(time) - 1
let vb_v = v(vb)[last]
let vcas_v = v(vcas)[last]
let ibias_ua = -i(vdd)[last]*1e6

* Take the last time each node lay outside 1 % of its operating point
* A node under 0.1 V counts as outside, so a bias that is dead at its
* operating point too never reads as started.
let vb_outside = time*((abs(v(vb) - $vb_dc) gt 0.01*$vb_dc) or (v(vb) lt 0.1))
let vcas_outside = time*((abs(v(vcas) - $vcas_dc) gt 0.01*$vcas_dc) or (v(vcas) lt 0.1))
let start_us = vecmax(vb_outside)*1e6
let vcas_start_us = vecmax(vcas_outside)*1e6
let vb_op_v = $vb_dc
let vcas_op_v = $vcas_dc
print vcas_v vb_v ibias_ua start_us vcas_start_us vb_op_v vcas_op_v
.endc
.end
