delay_leak: discharge switch leakage against the charging current
* ==============================================================================
* delay_leak.sp  Switch leakage of por_core just below VSPH, switch off
* ==============================================================================
* Run from a folder holding corner.inc and .spiceinit (make blocks).

.include corner.inc
.include por_bias.spice
.include por_core.spice

.param level={vdd} rise=200u
vsupply vdd 0 {vdd}

* running core, switch off
xbias vdd 0 nbias por_bias
vcap  vcap 0 pwl(0 0 {rise} {level})
xdut  vdd 0 nbias 0 vcap sch_n por_core

* same core with its mirror off: what reaches vcap is the leakage of the
* switch, the idle output unit and the trigger's gates
vleak vleak 0 pwl(0 0 {rise} {level})
xoff  vdd 0 0 0 vleak sch_off por_core

.control
* find VSPH on a slow ramp to the supply
tran 0.2u 200u
let half = vdd / 2
meas tran vsph_v find v(vleak) when v(sch_off)=half fall=1

* hold vcap 20 mV below VSPH, reached from below as while it charges
* An operating point at a fixed 0.633 vdd is bistable in the trigger,
* and lay beyond VSPH at fast_hot, where it found the trigger flipped.
let hold = vsph_v - 0.02
set vsph = $&vsph_v
alterparam level = $&hold
alterparam rise = 20u
reset
tran 0.1u 40u
meas tran ileak find i(vleak) at=40u
meas tran icap  find i(vcap)  at=40u

* positive leak pulls vcap down, against the charging current
let leak = -ileak
let icharge = icap + leak
let leak_pa = leak * 1e12
let charge_na = icharge * 1e9
let leak_pct = 100 * abs(leak) / icharge
echo vsph_v = $vsph
print leak_pa charge_na leak_pct
.endc

.end
