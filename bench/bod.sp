bod: brown-out thresholds of por_bod alone on slow supply ramps
* ==============================================================================
* bod.sp  Thresholds of por_bod alone on slow supply ramps
* ==============================================================================

* up to the top of the range, hold, down to 0.5 V
vsupply source 0 pwl(0 0 2m 1.32 2.2m 1.32 4.2m 0.5)
rsupply source vdd 10

xdut  vdd 0 bod_n por_bod

* latch and clear gates of por_out
xwire bod_n 0 cparasitic c=5f

.tran 1u 4.2m 0 2u

.control
run
let half = v(vdd) / 2
meas tran release_v find v(vdd) when v(bod_n)=half fall=last
meas tran falling_v find v(vdd) when v(bod_n)=half rise=last
let hysteresis_mv = 1000 * (release_v - falling_v)
print hysteresis_mv
.endc

.end
