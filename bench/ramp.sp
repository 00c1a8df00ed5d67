ramp: por_bod alone on fast supply ramps
* ==============================================================================
* ramp.sp  Brown-out output of por_bod on fast supply ramps
* ==============================================================================

.param ramp=2e-5 top={vdd} hold=5e-5
.param step={min(ramp / 500, 50n)}

* from 0 V to top in ramp, then held
vsupply source 0 pwl(0 0 {ramp} {top} {ramp + hold} {top})
rsupply source vdd 10

xdut  vdd 0 bod_n por_bod

* latch and clear gates of por_out
xwire bod_n 0 cparasitic c=5f

.tran 1n {ramp + hold} 0 {step}

.control
run
let half = v(vdd) / 2

* supply at which bod_n is first high above 0.3 V
* Below about 0.3 V the output chain is undefined. The supply never
* falls, so the lowest supply at which a state is seen marks its start.
let high = (v(bod_n) gt half) and (v(vdd) gt 0.3)
let asserted_v = vecmin(high * v(vdd) + (1 - high) * 100)

* first fall on the rising supply
* A bod_n that never falls, or never rises, reads 0 V, below any limit.
* One that never rises is low for the whole run.
let low = (v(bod_n) lt half) and (v(vdd) ge asserted_v)
let first_fall_v = vecmin(low * v(vdd) + (1 - low) * 100)
if first_fall_v > 50
  let first_fall_v = 0
end
print first_fall_v

* time bod_n spends low after it is first high
let stop_s = time[length(time) - 1]
meas tran low_s integ low from=0 to=$&stop_s
let low_ns = 1e9 * low_s
if asserted_v > 50
  let low_ns = 1e9 * stop_s
end
print low_ns
.endc

.end
