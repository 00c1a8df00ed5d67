window: fast ramps that stop between the falling trip and the release
* ==============================================================================
* window.sp  Reset held on fast ramps that stop in the hysteresis window
* ==============================================================================

.include spice/por.spice
.include sg13g2_stdcell.spice

.param ramp=1e-5 hold=4m

* The levels are shares of the corner's own window. A second detector on a
* supply of its own finds the falling trip and the release first, at
* 0.1 mV/us, with the reset unpowered. The run is then reset with the
* levels and the second detector unpowered.
.param trip=0 release=0 probe=1
.param top={trip + 0.9 * (release - trip)}
.param middle={trip + 0.5 * (release - trip)}
.param bottom={trip + 0.1 * (release - trip)}

* thresholds: 0.75 V in 0.5 ms, then up to 1.05 V and back at 0.1 mV/us
vprobe psource 0 pwl(0 0 0.5m {0.75 * probe} 3.5m {1.05 * probe} 6.5m {0.75 * probe})
rprobe psource pvdd 10
xprobe pvdd 0 probe_n por_bod
xpwire probe_n 0 cparasitic c=15f

* From 0 V to the top share, then after a 100 ns fall and 10 us at 0 V to
* the middle, and after 1 ms at 0 V to the bottom share, each held for hold
.param t1={ramp + hold}
.param t2={t1 + 100n + 10u + ramp + hold}
.param t3={t2 + 100n + 1m + ramp + hold}
vsupply source 0 pwl(0 0 {ramp} {top} {t1} {top} {t1 + 100n} 0 {t1 + 100n + 10u} 0
+ {t1 + 100n + 10u + ramp} {middle} {t2} {middle} {t2 + 100n} 0 {t2 + 100n + 1m} 0
+ {t2 + 100n + 1m + ramp} {bottom} {t3} {bottom})
rsupply source vdd 10

xdut  vdd 0 por_n por

xload buffered por_n vdd 0 sg13g2_buf_1
xwire por_n 0 cparasitic c=100f

* for the measurement, not connected to the circuit
vtrip    trip    0 {trip}
vrelease release 0 {release}

.tran 1u 6.5m 0 5u

* The second run stops at 13.05 ms, which holds the last level for 4 ms
* on ramps up to 10 us.
.control
set wr_singlescale
set wr_vecnames
run
let half = v(pvdd) / 2
meas tran release_v find v(pvdd) when v(probe_n)=half fall=last
meas tran trip_v find v(pvdd) when v(probe_n)=half rise=last
alterparam trip = $&trip_v
alterparam release = $&release_v
alterparam probe = 0
reset
tran 1u 13.05m 0 10u
wrdata window.txt v(vdd) v(xdut.bod_n) v(por_n) v(trip) v(release)
.endc

.end
