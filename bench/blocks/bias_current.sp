bias_current: generator current of por_bias with its mirror master
* ==============================================================================
* bias_current.sp  Generator current of por_bias at the corner supply
* ==============================================================================
* Run from a folder holding corner.inc and .spiceinit (make blocks).

.include corner.inc
.include por_bias.spice
.include por_core.spice

vsupply vdd 0 {vdd}

* generator through the ammeter, core loaded as in the reset
vmeter vdd supply 0
xbias supply 0 nbias por_bias
xcore vdd 0 nbias vdd vcap sch_n por_core

.tran 0.1u 100u

.control
run
meas tran igen find i(vmeter) at=100u
let bias_ua = igen * 1e6
print bias_ua
.endc

.end
