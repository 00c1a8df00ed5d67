delay_leak: discharge switch leakage against the charging current
* ==============================================================================
* delay_leak.sp  Switch leakage of por_delay at VSPH, switch off
* ==============================================================================
* Run from a folder holding corner.inc and .spiceinit (make blocks).

.include corner.inc
.include por_bias.spice
.include por_mirror.spice
.include por_delay.spice

vsupply vdd 0 {vdd}

* delay block alone, vcap held at the typical VSPH of 0.633 vdd
vcap  vcap 0 {0.633 * vdd}
xdut  vdd 0 vcap 0 por_delay

* charging current of the mirror at the same level
xbias   vdd 0 nbias por_bias
xmirror vdd 0 nbias charge por_mirror
vcharge charge 0 {0.633 * vdd}

.op

.control
run
* current out of the vcap source is the switch's pull-down (positive = leak)
let leak = -i(vcap)
let icharge = i(vcharge)
let leak_pa = leak * 1e12
let charge_na = icharge * 1e9
let leak_pct = 100 * leak / icharge
print leak_pa charge_na leak_pct
.endc

.end
