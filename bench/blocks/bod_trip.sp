bod_trip: detector thresholds of por_bod alone, no mismatch
* ==============================================================================
* bod_trip.sp  Thresholds and supply current of por_bod on slow ramps
* ==============================================================================
* Run from a folder holding corner.inc and .spiceinit (make blocks).

.include corner.inc
.include por_bod.spice

* 0 to 1.32 V and back to 0.5 V, 2 ms each way; an ideal supply.
* Supply current is taken at 1.2 V on the rising ramp.
vsupply vdd 0 pwl(0 0 2m 1.32 4m 0.5)
xdut vdd 0 bod_n por_bod

.tran 1u 4m 0 2u

.control
run
let half = v(vdd) / 2
meas tran release_v find v(vdd) when v(bod_n)=half fall=last
meas tran falling_v find v(vdd) when v(bod_n)=half rise=last
meas tran idd find i(vsupply) at=1.82m
let hysteresis_mv = 1000 * (release_v - falling_v)
let supply_ua = -1e6 * idd
print hysteresis_mv supply_ua
.endc

.end
