bod: thresholds and response of por_bod
* ==============================================================================
* bod.sp  Falling trip, release and response time of the detector
* ==============================================================================

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

.param low=0.70 edge=1u

* up to the corner supply, slow fall to 0.70 V and back, 1 ms each way,
* then a dip to 0.70 V with 1 us edges, 20 us at the bottom
vsupply source 0 pwl(0 0 10u {vdd} 200u {vdd} 1.2m {low} 2.2m {vdd} 2.4m {vdd}
+ {2.4m + edge} {low} {2.42m + edge} {low} {2.42m + 2 * edge} {vdd})
rsupply source vdd 10

xdut vdd 0 bod_n por_bod

* load of the output logic and its wiring
xwire bod_n 0 cparasitic c=20f

.tran 0.1u 2.5m 0 0.5u

.control
set num_threads=1
run
let half = v(vdd) / 2

* thresholds on the slow ramps
meas tran t_trip    when v(bod_n)=half rise=1 td=200u
meas tran t_release when v(bod_n)=half fall=1 td=1.2m
meas tran v_trip    find v(vdd) at=t_trip
meas tran v_release find v(vdd) at=t_release

* response in the dip, from the supply crossing the threshold
let trip_level    = v_trip
let release_level = v_release
meas tran t_down   when v(vdd)=trip_level fall=1 td=2.39m
meas tran t_assert when v(bod_n)=half rise=1 td=2.39m
meas tran t_up     when v(vdd)=release_level rise=1 td=2.41m
meas tran t_clear  when v(bod_n)=half fall=1 td=2.41m
let assert_us  = 1e6 * (t_assert - t_down)
let release_us = 1e6 * (t_clear - t_up)

echo "falling_v = $&v_trip"
echo "release_v = $&v_release"
echo "assert_us = $&assert_us"
echo "release_us = $&release_us"
.endc

.end
