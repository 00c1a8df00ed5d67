bias: generator current of por_bias at three supplies
* ==============================================================================
* bias.sp  Generator current against supply, core as its load
* ==============================================================================

.include SIGNOFF_HEADER
.include SIGNOFF_NETLIST

* 10 us ramp to 1.08 V, then 1 us steps to 1.2 and 1.32 V, 140 us a level
vsupply source 0 pwl(0 0 10u 1.08 150u 1.08 151u 1.2 290u 1.2 291u 1.32 430u 1.32)
rsupply source vdd 10

* generator through the ammeter, mirror masters of the core as its load
vmeter vdd supply 0
xbias  supply 0 nbias por_bias
xcore  vdd 0 nbias vdd vcap sch_n por_core

.tran 0.2u 430u

.control
set num_threads=1
run
meas tran i_low  find i(vmeter) at=149u
meas tran i_mid  find i(vmeter) at=289u
meas tran i_high find i(vmeter) at=429u
meas tran v_low  find v(vdd) at=149u
meas tran v_mid  find v(vdd) at=289u
meas tran v_high find v(vdd) at=429u
let gen_low_ua  = 1e6 * i_low
let gen_mid_ua  = 1e6 * i_mid
let gen_high_ua = 1e6 * i_high
echo "gen_low_v = $&v_low"
echo "gen_low_ua = $&gen_low_ua"
echo "gen_mid_v = $&v_mid"
echo "gen_mid_ua = $&gen_mid_ua"
echo "gen_high_v = $&v_high"
echo "gen_high_ua = $&gen_high_ua"
.endc

.end
