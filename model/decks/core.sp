core: charging current, capacitance, trigger and switch of por_core
* ==============================================================================
* core.sp  Charging current, capacitance, trigger thresholds, switch
* ==============================================================================

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* 10 us ramp to the corner supply
vsupply source 0 pwl(0 0 10u {vdd})
rsupply source vdd 10

* charging current into a source at 0.3 vdd, about half of VSPH
xbias_held vdd 0 nbias_held por_bias
xcore_held vdd 0 nbias_held 0 held sch_held por_core
vheld      held 0 pwl(0 0 10u {0.3 * vdd})

* free core: switch released at 50 us, set again at 3.5 ms
xbias_free vdd 0 nbias_free por_bias
xcore_free vdd 0 nbias_free dis vcap sch_free por_core
vdis       dis 0 pwl(0 0 10u {vdd} 50u {vdd} 50.1u 0 3.5m 0 3.5001m {vdd})

* trigger swept by a source, 0 to vdd and back, 1.5 ms each way
xbias_trig vdd 0 nbias_trig por_bias
xcore_trig vdd 0 nbias_trig 0 sweep sch_trig por_core
vsweep     sweep 0 pwl(0 0 100u 0 1.6m {vdd} 3.1m 0)

.tran 1u 3.6m 0 2u

.control
set num_threads=1
run
let half = v(vdd) / 2
let low_level  = 0.2 * v(vdd)
let high_level = 0.4 * v(vdd)
let top_level  = 0.6 * v(vdd)
let end_level  = 0.15 * v(vdd)

* charging current at 0.3 vdd, after the generator has settled
meas tran i_held find i(vheld) at=3m
let charge_na = 1e9 * i_held

* charge rate between 0.2 and 0.4 vdd
meas tran t_low  when v(vcap)=low_level  rise=1 td=50u
meas tran t_high when v(vcap)=high_level rise=1 td=50u
meas tran v_low  find v(vcap) at=t_low
meas tran v_high find v(vcap) at=t_high
let slope = (v_high - v_low) / (t_high - t_low)
let cap_pf = 1e12 * i_held / slope

* delay of the free core, from the switch release to the trigger
meas tran t_trip when v(sch_free)=half fall=1 td=50u
let core_ms = 1e3 * (t_trip - 50.05u)

* trigger thresholds as shares of the supply
meas tran t_fall when v(sch_trig)=half fall=1 td=150u
meas tran t_rise when v(sch_trig)=half rise=1 td=1.7m
meas tran sweep_fall find v(sweep) at=t_fall
meas tran sweep_rise find v(sweep) at=t_rise
meas tran supply_fall find v(vdd) at=t_fall
meas tran supply_rise find v(vdd) at=t_rise
let share_high = sweep_fall / supply_fall
let share_low  = sweep_rise / supply_rise

* switch: vcap from 0.6 to 0.15 vdd once dis is set again
meas tran t_top when v(vcap)=top_level fall=1 td=3.5m
meas tran t_end when v(vcap)=end_level fall=1 td=3.5m
let switch_us = 1e6 * (t_end - t_top)

echo "charge_na = $&charge_na"
echo "cap_pf = $&cap_pf"
echo "core_ms = $&core_ms"
echo "share_high = $&share_high"
echo "share_low = $&share_low"
echo "switch_us = $&switch_us"
.endc

.end
