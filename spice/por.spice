* ==============================================================================
* por.spice  Power-on reset with brown-out detection, top level
* ==============================================================================

.subckt por vdd vss por_n

* generator and divider
xbias    vdd vss nbias              por_bias
xmirror  vdd vss nbias vcap         por_mirror

* delay
xdelay   vdd vss vcap dis           por_delay
xschmitt vdd vss vcap sch_n         por_schmitt

* detector and output
xbod     vdd vss bod_n              por_bod
xout     vdd vss nbias bod_n sch_n dis por_n por_out

* estimated wiring, dropped once a block is drawn
xwires   vss nbias vcap bod_n sch_n dis por_n por_wires

.ends por
