* ==============================================================================
* por.spice  Power-on reset with brown-out detection, top level
* ==============================================================================

.subckt por vdd vss por_n

* generator and delay core
xbias    vdd vss nbias              por_bias
xcore    vdd vss nbias dis vcap sch_n por_core

* detector and output
xbod     vdd vss bod_n              por_bod
xout     vdd vss nbias bod_n sch_n dis por_n por_out

* top-level wiring, from the drawn top's extraction
xwires   vss nbias bod_n sch_n dis por_n por_wires

.ends por
