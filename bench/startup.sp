startup: current generator start-up on a supply ramp
* ==============================================================================
* startup.sp  Current generator start-up on a supply ramp
* ==============================================================================

.include spice/por.spice
.param ramp=1e-5

vsupply source 0 pwl(0 0 {ramp} {vdd})
rsupply source vdd 10

* generator branch through the ammeter; the core holds its master
* diode, with the delay capacitor kept empty by the switch
vmeter vdd supply 0
xbias  supply 0 nbias                 por_bias
xcore  vdd    0 nbias vdd vcap sch_n  por_core

* ramp time for the measurement, not connected to the circuit
vramp ramp 0 {ramp}

.tran 0.1u {ramp + 300u} 0 {ramp / 200}

.control
set wr_singlescale
set wr_vecnames
run
wrdata startup.txt v(ramp) i(vmeter)
.endc

.end
